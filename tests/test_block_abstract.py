"""Slice LEF tests."""
import re
from pathlib import Path

import pytest

from rekeep.block.abstract import AbstractError, plain

CASE = Path(__file__).parent / "cases" / "block" / "abstract.lef"


def test_inside_pin_and_via_rules_go_and_the_rest_stays():
    text = plain(CASE.read_text(), ["VPWR"])
    assert "  PIN VPWR\n" not in text and not re.search(r"^\s*VIA\b", text, re.M)
    for kept in ("  PIN a\n", "  PIN KAPWR\n", "RECT  0 6 10 7.6 ;", "  OBS\n", "END blk\n"):
        assert kept in text


def test_no_such_pin_fails():
    with pytest.raises(AbstractError, match="no PIN VDDX"):
        plain(CASE.read_text(), ["VDDX"])


def test_a_via_in_a_kept_pin_fails():
    text = CASE.read_text().replace("        RECT  0 6 10 7.6 ;\n",
                                    "        RECT  0 6 10 7.6 ;\n      VIA 5 6.8 other_via ;\n")
    with pytest.raises(AbstractError, match="a VIA is left: VIA 5 6.8 other_via"):
        plain(text, ["VPWR"])


def test_no_macro_fails():
    with pytest.raises(AbstractError, match="no MACRO"):
        plain("VERSION 5.8 ;\nEND LIBRARY\n", ["VPWR"])
