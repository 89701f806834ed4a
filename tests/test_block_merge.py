"""GDS merge tests."""
import os
from pathlib import Path

import pytest

import klayout.db as db

from rekeep.block.merge import main

CASES = Path(__file__).parent / "cases" / "block"
TECH = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"


def cell_gds(path, name="cellA"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(50, 900, 410, 1400))
    layout.write(str(path))
    return path


def run(tmp_path, gds, def_=CASES / "merge.def"):
    out = tmp_path / "out.gds"
    main([str(def_), str(out), "--lef", str(TECH / "lef" / "sky130_fd_sc_hd.tlef"),
          str(CASES / "merge_cell.lef"), "--gds", str(gds), "--lyt", str(TECH / "sky130hd.lyt")])
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_cell_comes_from_its_gds_and_the_pin_is_drawn_and_labelled(tmp_path):
    layout = run(tmp_path, cell_gds(tmp_path / "cellA.gds"))
    top = layout.top_cell()
    assert top.name == "top"
    cell = layout.cell("cellA")
    met1 = [s.box for s in cell.shapes(layout.layer(68, 20)).each()]
    assert met1 == [db.Box(50, 900, 410, 1400)]          # the GDS's shape, not the LEF's li1
    assert cell.shapes(layout.layer(67, 20)).is_empty()
    inst = next(top.each_inst())
    assert inst.cell.name == "cellA" and inst.trans.disp == db.Vector(1000, 1000)
    assert [s.box for s in top.shapes(layout.layer(70, 20)).each()] == [db.Box(4700, 2350, 5000, 2650)]
    labels = [s.text.string for s in top.shapes(layout.layer(70, 5)).each() if s.is_text()]
    assert labels == ["a"]


def test_a_cell_that_no_gds_holds_fails(tmp_path):
    with pytest.raises(SystemExit, match="no GDS holds cellA"):
        run(tmp_path, cell_gds(tmp_path / "other.gds", name="cellB"))


def test_a_missing_input_fails(tmp_path):
    with pytest.raises(SystemExit, match="no file"):
        run(tmp_path, cell_gds(tmp_path / "cellA.gds"), def_=tmp_path / "absent.def")
