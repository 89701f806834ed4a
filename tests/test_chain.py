"""Device chain and rdfxtp_1 band spacing tests."""
import importlib.util
from pathlib import Path

import pytest

from rekeep.layout.devices import chain
from rekeep.layout.mag import LayoutError, Mag, to_units

ROOT = Path(__file__).resolve().parents[1]


def um(*values):
    return tuple(to_units(v) for v in values)


def fresh():
    return Mag("chain_case", 4.6, 2.72)


def test_contacted_ends_and_shared_contact():
    mag = fresh()
    items = [("c", "a", 0.2), ("g", "G1", 0.425, 0.42), ("c", "m", 0.63),
             ("g", "G2", 0.855, 0.42), ("c", "z", 1.06)]
    ch = chain(mag, "n", 0.235, items, cwin=(0.335, 0.56))
    assert ch.gates == {"G1": (0.425, 0.575), "G2": (0.855, 1.005)}
    assert ch.contacts == {"a": 0.2, "m": 0.63, "z": 1.06}
    diff = sorted(mag.rects["ndiff"])
    # check the end regions 0.04 um past the licons (licon.5a) and the middle gate to gate
    assert diff[0] == um(0.16, 0.235, 0.425, 0.655)
    assert um(0.575, 0.235, 0.855, 0.655) in diff
    assert diff[-1] == um(1.005, 0.235, 1.27, 0.655)
    assert sorted(mag.rects["nmos"]) == [um(0.425, 0.235, 0.575, 0.655), um(0.855, 0.235, 1.005, 0.655)]


def test_pfets_hang_from_yref_and_break_splits_the_strip():
    mag = fresh()
    items = [("c", "a", 0.2), ("g", "G1", 0.425, 0.42), ("c", "b", 0.63), ("|",),
             ("c", "d", 1.1), ("g", "G2", 1.325, 0.42), ("c", "e", 1.53)]
    chain(mag, "p", 2.485, items, cwin=(2.165, 2.39))
    diff = sorted(mag.rects["pdiff"])
    assert all(r[1] == to_units(2.065) and r[3] == to_units(2.485) for r in diff)
    # check that nothing is drawn between the two strips' contacts (0.84 to 1.06 um)
    assert not [r for r in diff if r[0] < to_units(1.06) and r[2] > to_units(0.84)]


def test_unequal_gates_step_at_the_contact():
    mag = fresh()
    items = [("c", "a", 0.2), ("g", "G1", 0.425, 0.42), ("c", "m", 0.69),
             ("g", "G2", 0.915, 1.0), ("c", "z", 1.12)]
    chain(mag, "p", 2.485, items, cwin=(2.165, 2.39))
    diff = mag.rects["pdiff"]
    # narrow part gate to gate, wide part from 0.04 um before the licon
    assert um(0.575, 2.065, 0.915, 2.485) in diff
    assert um(0.65, 1.485, 0.915, 2.485) in diff


def test_unknown_item_fails():
    with pytest.raises(LayoutError, match="unknown chain item"):
        chain(fresh(), "n", 0.235, [("c", "a", 0.2), ("g", "G", 0.425, 0.42), ("x",),
                                   ("c", "b", 0.9)])


def flop():
    spec = importlib.util.spec_from_file_location(
        "rdfxtp_layout", ROOT / "cells/sky130_rk_sc_hd__rdfxtp_1/layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_pads_keep_li_spacing_from_drain_strips():
    """Gate contacts keep li.3 from the drain strips beside them in the band.

    That is 0.34 um centre to centre with the strip moved by OUT, and 0.315 um from the
    strip's own contact column for a stub up to the HH track."""
    mod = flop()
    pos, items, _ = mod.place()
    order = [i for i in items if i[0] in "cg"]
    checked = 0
    for k, it in enumerate(order):
        if it[0] != "c" or it[1] not in mod.STRIPS:
            continue
        xc = pos[it[1]] + 0.085
        xband = xc + mod.OUT.get(it[1], 0.0)
        for nb in (order[k - 1] if k else None, order[k + 1] if k + 1 < len(order) else None):
            if nb and nb[0] == "g" and mod.PADS.get(nb[1]):
                xg = pos[nb[1]] + 0.075
                assert abs(xg - xband) >= 0.34 - 1e-9, (it[1], nb[1])
                if mod.STUBS.get(nb[1], (0, 0))[1] > 1.94:
                    assert abs(xg - xc) >= 0.315 - 1e-9, (it[1], nb[1])
                checked += 1
    assert checked >= 20


def test_out_moves_strips_away_from_their_gate():
    """OUT moves a strip only outward into a break, by at most 0.09 um."""
    mod = flop()
    pos, items, _ = mod.place()
    order = [i for i in items if i[0] in "cg|"]
    for k, it in enumerate(order):
        if it[0] == "c" and it[1] in mod.OUT:
            dx = mod.OUT[it[1]]
            assert abs(dx) <= 0.09
            outer = order[k + 1] if dx > 0 else order[k - 1]
            assert outer[0] == "|", it[1]


def test_gate_pitch_just_past_poly_spacing():
    mod = flop()
    # two M contacts side by side, poly pads 0.27 wide and 0.21 apart (poly.2)
    mod.PADS["GA"] = [("s", "M")]
    mod.PADS["GB"] = [("s", "M")]
    assert mod.gate_pitch("GA", "GB") == pytest.approx(0.48)
    # an M contact beside an H contact, their poly 0.03 um apart in height
    mod.PADS["GB"] = [("s", "H")]
    assert mod.gate_pitch("GA", "GB") == pytest.approx(0.48)
    # an nfet L contact beside a pfet H contact, which only the diffusion rules space
    mod.PADS["GA"] = [("n", "L")]
    mod.PADS["GB"] = [("p", "H")]
    assert mod.gate_pitch("GA", "GB") == 0.0
    # an L contact beside a shared gate's full-height poly, 0.135 + 0.075 + 0.21
    mod.PADS["GB"] = [("s", "H")]
    assert mod.gate_pitch("GA", "GB") == pytest.approx(0.42)


def test_unknown_seq_item_fails():
    mod = flop()
    mod.SEQ = mod.SEQ.replace("c:bl_k", "k:bl_k")
    with pytest.raises(mod.LayoutError, match="unknown item 'k:bl_k'"):
        mod.place()
