""".mag writer tests."""
import re
import subprocess

import pytest

from rekeep.layout import row
from rekeep.layout.mag import LayoutError, Mag
from conftest import magic_rc


def small_cell(name="rt_cell"):
    mag = row.new_cell(name, 2, "A VGND VPWR")
    mag.rect("locali", 0.145, 0.9, 0.315, 1.4)
    mag.port("A", "locali", (0.145, 0.9, 0.315, 1.4), "signal", "input")
    return mag


def test_off_grid_coordinate_raises():
    with pytest.raises(LayoutError, match="grid"):
        Mag("t", 0.46, 2.72).rect("metal1", 0, 0, 0.0025, 1.0)


def test_empty_rectangle_raises():
    with pytest.raises(LayoutError, match="empty"):
        Mag("t", 0.46, 2.72).rect("metal1", 0.1, 0.2, 0.1, 1.0)


def test_port_not_in_order_raises():
    with pytest.raises(LayoutError, match="B"):
        Mag("t", 0.46, 2.72, order=["A"]).port("B", "locali", (0, 0, 0.17, 0.17))


def test_missing_port_label_raises():
    mag = row.new_cell("t", 1, "A VGND VPWR")
    with pytest.raises(LayoutError, match="A"):
        mag.text()


def test_header_and_lef_properties():
    lines = small_cell().text().splitlines()
    assert lines[:3] == ["magic", "tech sky130A", "magscale 1 2"]
    for line in ["string FIXED_BBOX 0 0 184 544", "string LEFclass CORE",
                 "string LEFsite unithd", "string LEFsymmetry X Y"]:
        assert line in lines


# Magic Tcl that prints the cell's box, ports and LEF properties
TCL = """load {name} -silent
select top cell
puts "RK_BBOX [box values]"
for {{set p [port first]}} {{$p >= 0}} {{set p [port $p next]}} {{
  set n [port $p name]
  puts "RK_PORT $n [port $n index] [port $n class] [port $n use]"
}}
puts "RK_FIXED_BBOX [property FIXED_BBOX]"
puts "RK_LEFsite [property LEFsite]"
puts "RK_LEFsymmetry [property LEFsymmetry]"
puts RK_DONE
quit -noprompt
"""


def test_round_trip_through_magic(tmp_path):
    # write the cell and read it back in Magic
    rc = magic_rc()
    mag = small_cell()
    mag.write(tmp_path / "rt_cell.mag")
    (tmp_path / "script.tcl").write_text(TCL.format(name="rt_cell"))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "script.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    assert "RK_DONE" in out, out[-800:]

    def one(key):
        found = re.findall(rf"^RK_{key} (.*)$", out, re.M)
        assert len(found) == 1, f"{key}: {found}\n{out[-800:]}"
        return found[0].strip()

    # compare Magic's view with the writer's
    boxes = [b for rects in mag.rects.values() for b in rects]
    extent = (min(b[0] for b in boxes), min(b[1] for b in boxes),
              max(b[2] for b in boxes), max(b[3] for b in boxes))
    assert tuple(int(v) for v in one("BBOX").split()) == extent
    ports = {m[0]: m[1:] for m in re.findall(r"^RK_PORT (\S+) (\d+) (\S+) (\S+)$", out, re.M)}
    assert ports == {"A": ("1", "input", "signal"),
                     "VGND": ("2", "bidirectional", "ground"),
                     "VPWR": ("3", "bidirectional", "power")}
    assert one("FIXED_BBOX") == "0 0 184 544"
    assert one("LEFsite") == "unithd"
    assert one("LEFsymmetry") == "X Y"
