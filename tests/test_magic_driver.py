"""Magic batch driver tests."""
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from rekeep.layout.magic import MagicError, run
from conftest import magic_rc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def failure(mag: Path) -> str:
    """The MagicError message of run(mag); an AssertionError when run lets it through."""
    try:
        count = run(mag)
    except MagicError as exc:
        return str(exc)
    raise AssertionError(f"{mag.name}: run() accepted it (DRC count {count})")


def case(name, tmp_path):
    return Path(shutil.copy(CASES / name, tmp_path / name))


def test_missing_mag(tmp_path):
    msg = failure(tmp_path / "absent_cell.mag")
    assert "absent_cell" in msg and "no layout" in msg


def test_bad_header(tmp_path):
    msg = failure(case("garbled.mag", tmp_path))
    assert "garbled" in msg and "not a sky130A .mag" in msg


def test_wrong_kit(tmp_path):
    msg = failure(case("nokit.mag", tmp_path))
    assert "nokit" in msg and "not a sky130A .mag" in msg


def test_garbled_body(tmp_path):
    magic_rc()
    msg = failure(case("garbled_body.mag", tmp_path))
    assert "garbled_body" in msg and re.search(r"(?i)format error|three", msg), msg


def test_unknown_layer(tmp_path):
    magic_rc()
    msg = failure(case("unknown_layer.mag", tmp_path))
    assert "unknown_layer" in msg and "nolayer" in msg, msg


def test_good_cell_aotap_1(tmp_path):
    # load the tap's generator and build it
    magic_rc()
    path = ROOT / "cells/sky130_rk_sc_hd__aotap_1/layout.py"
    spec = importlib.util.spec_from_file_location("aotap_1_layout", path)
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    mag = tmp_path / f"{layout.NAME}.mag"
    layout.build().write(mag)
    assert run(mag, tmp_path / "gds", tmp_path / "lef") == 0
    for f in (tmp_path / "gds" / f"{layout.NAME}.gds", tmp_path / "lef" / f"{layout.NAME}.lef"):
        assert f.is_file() and f.stat().st_size > 0, f
