"""Header switch generator tests."""
import collections
import re
from pathlib import Path

import pytest

from rekeep.layout import header, row
from rekeep.layout.mag import LayoutError
from rekeep.layout.magic import run
from conftest import drc_and_extract
from test_layout_buffer import generator

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"sky130_rk_sc_hd__hdrsw_1": (8, 39), "sky130_rk_sc_hd__hdrsw_4": (32, 50)}
PORTS = header.PORTS.split()


def devices(text):
    """(model, w, l, gate, drain and source, body) of each transistor line, counted, with
    every internal net named 'int'."""
    found = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:1].upper() != "X" or "sky130_fd_pr__" not in line:
            continue
        d, g, s, b, model = words[1:6]
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        d, g, s, b = (net if net in PORTS else "int" for net in (d, g, s, b))
        found[(model, round(float(params["w"]), 3), round(float(params["l"]), 3),
               g, frozenset((d, s)), b)] += 1
    return found


def switch_width(found):
    """Total width in um of the pfets from KAPWR to VIRTPWR."""
    return round(sum(key[1] * n for key, n in found.items()
                     if key[4] == frozenset(("KAPWR", "VIRTPWR")) and "pfet" in key[0]), 3)


def test_refuses_a_switch_without_fingers():
    with pytest.raises(LayoutError, match="0 fingers"):
        header.header("rk_header_case", 0)


def test_takes_a_single_finger():
    mag = header.header("rk_header_case", 1)
    assert mag.width == pytest.approx(39 * row.SITE)


@pytest.mark.parametrize("name,size", CELLS.items())
def test_cell_width_in_sites(name, size):
    fingers, sites = size
    print(f"header: {name}, {fingers} fingers", flush=True)
    mag = generator(name).build()
    assert mag.width == pytest.approx(sites * row.SITE)
    assert f"string FIXED_BBOX 0 0 {sites * 92} 544" in mag.text().splitlines()


def test_a_wider_switch_takes_more_sites():
    # Up to 20 fingers fit over the nfet row, which sets hdrsw_1's width.
    widths = [header.header("rk_header_case", n).width for n in (8, 24, 32)]
    assert widths == sorted(widths) and widths[0] < widths[1] < widths[2]


@pytest.mark.parametrize("name", CELLS)
def test_pins_and_their_tracks(name):
    mag = generator(name).build()
    ports = {p.name: p for p in mag.ports}
    assert (ports["SLEEP"].layer, ports["SLEEP"].direction) == ("locali", "input")
    assert (ports["SLEEPOUT"].layer, ports["SLEEPOUT"].direction) == ("locali", "output")

    # check KAPWR on the first met2 track and VIRTPWR on the last
    for net, track in (("KAPWR", 0), ("VIRTPWR", -1)):
        x0, y0, x1, y1 = ports[net].box
        assert ports[net].layer == "metal2"
        assert (round((x0 + x1) / 2, 3), y0, y1) == (row.m2_track(track, mag.width), 0.55, 2.17)
    assert len(mag.rects["metal2"]) == 2
    assert ports["VPWR"].layer == "metal1" and ports["VPWR"].abutment


# finger counts whose switch stops short of the bleeder's drain, ends on it, and runs past it
@pytest.mark.parametrize("fingers", [8, 14, 15, 32])
def test_magic_drc_and_extraction(fingers, tmp_path):
    name = f"rk_header_{fingers}"
    mag = tmp_path / f"{name}.mag"
    header.header(name, fingers).write(mag)
    count = run(mag, tmp_path / "gds", tmp_path / "lef")

    # run DRC and extraction, then compare the transistors with hdrsw_1's schematic, switch widened
    print(f"header: magic on {fingers} fingers", flush=True)
    drawn = devices(drc_and_extract(tmp_path, name, count))
    x1 = ROOT / "cells" / "sky130_rk_sc_hd__hdrsw_1" / "sky130_rk_sc_hd__hdrsw_1.spice"
    wanted = devices(x1.read_text())
    finger = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, "int", frozenset(("KAPWR", "VIRTPWR")), "VPB")
    wanted[finger] = fingers
    assert drawn == wanted
    assert switch_width(drawn) == fingers


@pytest.mark.parametrize("name", CELLS)
def test_schematic_switch_width(name):
    fingers, _ = CELLS[name]
    text = (ROOT / "cells" / name / f"{name}.spice").read_text()
    assert switch_width(devices(text)) == fingers
    assert re.search(rf"^\.subckt {name} {' '.join(PORTS)}$", text, re.M)


def test_devices_reader_fails_on_a_garbled_line():
    with pytest.raises(ValueError):
        devices("X0 VIRTPWR gate KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=wide l=0.15\n")
