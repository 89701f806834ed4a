"""LEF met1 pin tests."""
from pathlib import Path

import pytest

from rekeep.layout.lefpins import LefError, met1_pins

CASE = Path(__file__).parent / "cases" / "lefpins_cell.lef"


def section(text, start, end):
    lines = text.splitlines()
    a = lines.index(start)
    return lines[a:lines.index(end, a) + 1]


def test_signal_pin_with_met1_loses_its_li1_to_obs():
    text = met1_pins(CASE.read_text())
    pin_a = section(text, "  PIN A", "  END A")
    assert not any("li1" in l for l in pin_a)
    assert "        RECT 0.050 1.100 0.340 1.240 ;" in pin_a
    obs = section(text, "  OBS", "  END")
    assert obs[1:3] == ["      LAYER li1 ;", "        RECT 0.100 1.000 0.270 1.300 ;"]
    assert "        RECT 0.500 0.400 0.800 0.700 ;" in obs


def test_clock_pin_with_met1_loses_its_li1_too():
    text = CASE.read_text()
    start = text.index("  PIN A")
    text = text[:start] + text[start:].replace("    USE SIGNAL ;", "    USE CLOCK ;", 1)
    pin_a = section(met1_pins(text), "  PIN A", "  END A")
    assert "    USE CLOCK ;" in pin_a
    assert not any("li1" in l for l in pin_a)


def test_li1_only_pin_and_supply_pin_are_kept():
    before, after = CASE.read_text(), met1_pins(CASE.read_text())
    for start, end in (("  PIN B", "  END B"), ("  PIN KAPWR", "  END KAPWR")):
        assert section(after, start, end) == section(before, start, end)


def test_nothing_to_move_returns_the_text_unchanged():
    text = CASE.read_text().replace("      LAYER met1 ;\n        RECT 0.050 1.100 0.340 1.240 ;\n", "")
    assert met1_pins(text) == text


def test_pin_without_end_fails():
    with pytest.raises(LefError, match="PIN A has no END"):
        met1_pins(CASE.read_text().replace("  END A\n", ""))


def test_no_obs_to_take_the_li1_fails():
    text = CASE.read_text()
    text = text.replace("  OBS\n      LAYER met1 ;\n        RECT 0.500 0.400 0.800 0.700 ;\n  END\n", "")
    with pytest.raises(LefError, match="no OBS"):
        met1_pins(text)


def test_garbled_port_line_fails():
    with pytest.raises(LefError, match="unexpected line"):
        met1_pins(CASE.read_text().replace("        RECT 0.050 1.100 0.340 1.240 ;", "        RECTANGLE 0.05 ;"))
