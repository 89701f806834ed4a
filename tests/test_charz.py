"""Characteriser tests."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import require

from rekeep.charz import __main__ as charz, decks, liberty, models, run
from rekeep.charz.recipe import Arc, Cell, RecipeError, steps

CASES = Path(__file__).parent / "cases" / "charz"
TT = decks.CORNERS["tt_025C_1v80"]

# hand-written buffer, 50 fF on its inner node
NETLIST = CASES / "rkt_buf.spice"
C_MID = 50e-15

BUF = Cell(name="rkt_buf", inputs={"A": "VPWR"}, outputs={"X": "VPWR"},
           supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
           arcs=[Arc("A", "X", "combinational", "positive_unate", "A=0; *A=1; *A=0", probe=True)],
           quiet=[], leakage={"A": "A=0; A=1", "!A": "A=1; A=0"}).check()


def ngspice():
    require("ngspice")


# bisection ends

def bisect_values(lo, hi, ref=5e-10):
    return {"lo_0": lo, "hi_0": hi, "ref_0": ref}


def test_bisection_returns_its_passing_end():
    step = 3e-9 / 2 ** decks.BISECT_STEPS
    assert decks.bisection(bisect_values(0.1e-9, 0.1e-9 + step), 0, (-1e-9, 2e-9), "x") == pytest.approx(0.1e-9 + step)


def test_bisection_whose_answer_lies_just_past_its_last_step_fails():
    # hi never moved from the interval's end
    step = 3e-9 / 2 ** decks.BISECT_STEPS
    with pytest.raises(decks.DeckError, match="past the last step"):
        decks.bisection(bisect_values(2e-9 - step, 2e-9), 0, (-1e-9, 2e-9), "x")


def test_bisection_whose_answer_lies_before_its_first_step_fails():
    step = 3e-9 / 2 ** decks.BISECT_STEPS
    with pytest.raises(decks.DeckError, match="before the first step"):
        decks.bisection(bisect_values(-1e-9, -1e-9 + step), 0, (-1e-9, 2e-9), "x")


def test_bisection_that_did_not_close_fails():
    with pytest.raises(decks.DeckError, match="did not close"):
        decks.bisection(bisect_values(0.1e-9, 0.5e-9), 0, (-1e-9, 2e-9), "x")


def test_bisection_without_a_reference_delay_fails():
    with pytest.raises(decks.DeckError, match="reference"):
        decks.bisection(bisect_values(0.1e-9, 0.1e-9 + 1e-12, ref=-1), 0, (-1e-9, 2e-9), "x")


def test_aborted_runs_fail_the_deck():
    decks.finished({"aborted": 0}, "x")
    with pytest.raises(decks.DeckError, match="stopped short"):
        decks.finished({"aborted": 1}, "x")
    with pytest.raises(decks.DeckError, match="no line"):
        decks.finished({}, "x")


# meas and echo lines

def test_meas_lines_are_read():
    text = ("d0_0_0              =  1.234500e-10\n"
            "e0_0_qvpwr_0        =  -2.77937e-14 from=  1.37000e-08 to=  2.49000e-08\n"
            "max_capacitance = 1.40637E-13\n"
            " meas tran t0 when v(q)=0.9 rise=1 failed!\n")
    found = run.values(text)
    assert found == {"d0_0_0": 1.2345e-10, "e0_0_qvpwr_0": -2.77937e-14, "max_capacitance": 1.40637e-13}


@pytest.mark.parametrize("line", ["d0_0_0 = 1.2.3e-9", "d0_0_0 = nan", "d0_0_0 = inf", "d0_0_0 = 12ns"])
def test_a_garbled_meas_line_fails(line):
    with pytest.raises(run.RunError):
        run.values(line + "\n")


def test_a_missing_meas_line_fails():
    with pytest.raises(decks.DeckError, match="no line 'd0_0_0"):
        decks.value(run.values("d0_0_1 = 1e-10\n"), "d0_0_0")


# progress lines

def test_progress_line_of_each_finished_deck(tmp_path, monkeypatch, capsys):
    """Two decks on a fake ngspice: the delay deck is reported as it ends, and the leakage
    transient waits for its operating point."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'x = 1'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    stage = [(BUF, TT, NETLIST, decks.DelayDeck(BUF, TT, NETLIST, BUF.arcs[0])),
             (BUF, TT, NETLIST, decks.LeakageDeck(BUF, TT, NETLIST))]
    progress = run.Progress(len(stage))

    # run both decks, one at a time
    results = charz.execute(stage, tmp_path / "work", 1, progress)
    assert [result.values for result in results] == [{"x": 1.0}, {"x": 1.0}]
    assert (tmp_path / "work" / "tt_025C_1v80" / "rkt_buf" / "leakage_leakage" / "deck.sp").is_file()

    # read the one line
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1, lines
    line = re.fullmatch(r"charz: tt_025C_1v80 rkt_buf delay_A_X (\d+\.\d) CPU-s, 1 left", lines[0])
    assert line, lines[0]
    assert float(line[1]) < 5
    progress.done("tt_025C_1v80", "rkt_buf", "leakage_leakage", 12.34)
    assert capsys.readouterr().out == "charz: tt_025C_1v80 rkt_buf leakage_leakage 12.3 CPU-s, 0 left\n"


# slowest side state

def side(delay, slew):
    return {"delay": [[delay]], "slew": [[slew]], "energy": [[delay * 1e-4]]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_side_state_is_kept_in_either_order(order):
    slow, quick = side(3e-10, 9e-11), side(2e-10, 5e-11)
    pair = [(slow, quick)[i] for i in order]
    chosen = decks.worst(pair)
    assert chosen["delay"][0][0] == 3e-10 and chosen["slew"][0][0] == 9e-11


def test_no_side_state_fails():
    with pytest.raises(decks.DeckError):
        decks.worst([])


@pytest.mark.parametrize("answers", [[2.6e-10, 2.4e-10], [2.4e-10, 2.6e-10]])
def test_a_pulse_width_is_the_longest_of_its_cases_in_either_order(answers):
    assert decks.longest(answers) == 2.6e-10


def test_a_pulse_width_with_no_case_fails():
    with pytest.raises(decks.DeckError):
        decks.longest([])


# missing or wrong inputs

def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="signoff extract"):
        decks.DelayDeck(BUF, TT, tmp_path / "rkt_buf.spice", BUF.arcs[0])


def test_a_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit_buf A X VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(decks.DeckError, match="no .subckt rkt_buf"):
        decks.DelayDeck(BUF, TT, other, BUF.arcs[0])


def test_a_netlist_whose_ports_differ_from_the_recipe_fails(tmp_path):
    other = tmp_path / "rkt_buf.spice"
    other.write_text(".subckt rkt_buf A X Y VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(decks.DeckError, match="disagree on ports"):
        decks.DelayDeck(BUF, TT, other, BUF.arcs[0])


@pytest.mark.parametrize("text", ["A=0; *A=2", "A=1; *B=0", "A=0; A=0", "*A=0; A=1", "A=0; ~A=1; ~A=0; *A=1"])
def test_a_garbled_sequence_fails(text):
    with pytest.raises(RecipeError):
        steps(text, ["A"])


# second methods, one point each

@pytest.fixture(scope="module")
def delay(tmp_path_factory):
    ngspice()
    deck = decks.DelayDeck(BUF, TT, NETLIST, BUF.arcs[0])
    result = run.run(deck.text(), tmp_path_factory.mktemp("delay"))
    return deck.tables(result.values)


def test_internal_energy_is_c_v2_of_the_switched_node(delay):
    """X falls as the 50 fF inner node charges, so fall_power is about C V^2 of that node
    and rise_power far less."""
    cv2 = C_MID * TT.vdd ** 2                                      # 162 fJ
    fall = delay["fall"]["energy"][0][0] + 0.5 * delay["loads"][0] * TT.vdd ** 2
    rise = delay["rise"]["energy"][0][0] + 0.5 * delay["loads"][0] * TT.vdd ** 2
    assert 1.0 * cv2 < fall < 1.25 * cv2
    assert 0 < rise < 0.25 * cv2


def test_max_capacitance_gives_max_transition_in_a_second_simulation(delay, tmp_path):
    """The worse edge's slew at max_capacitance and the fastest input slew is MAX_TRANSITION."""
    cmax = delay["max_capacitance"]
    text = f"""* rkt_buf at max_capacitance: the second simulation of tests/test_charz.py
.lib "{decks.models()}" tt
.include "{NETLIST.resolve()}"
.temp 25
vp vpwr 0 1.8
va a 0 pwl(0 0 2n 0 2.0167n 1.8 12n 1.8 12.0167n 0)
x1 a x 0 0 vpwr vpwr rkt_buf
cl x 0 {cmax:.6g}
.option method=gear reltol=1e-4
.control
tran 5p 22n 0 20p
meas tran rl when v(x)=0.36 rise=1
meas tran rh when v(x)=1.44 rise=1
meas tran fh when v(x)=1.44 fall=1
meas tran fl when v(x)=0.36 fall=1
quit
.endc
.end
"""
    found = run.run(text, tmp_path).values
    worse = max(found["rh"] - found["rl"], found["fl"] - found["fh"])
    assert worse == pytest.approx(1.5e-9, rel=0.03)
    assert delay["loads"][-1] == pytest.approx(cmax, rel=1e-5)


def test_leakage_matches_a_single_op(tmp_path):
    """Each state's leakage against one hand-written operating point of that state."""
    ngspice()
    deck = decks.LeakageDeck(BUF, TT, NETLIST)
    first = run.run(deck.text(), tmp_path / "leak")
    leak = deck.tables(run.run(deck.followup(first.folder), tmp_path / "leak" / "op").values, first.values)["leakage"]
    ops = {}
    for when, volts in (("A", 1.8), ("!A", 0.0)):
        text = f"""* rkt_buf leakage at {when} by one operating point: the second method of tests/test_charz.py
.lib "{decks.models()}" tt
.include "{NETLIST.resolve()}"
.temp 25
vp vpwr 0 1.8
vb vpb 0 1.8
va a 0 {volts}
x1 a x 0 0 vpb vpwr rkt_buf
.option gmin=1e-15 abstol=1e-15
.control
op
let p = -1.8 * (i(vp) + i(vb)) - {volts} * i(va)
print p
quit
.endc
.end
"""
        ops[when] = run.run(text, tmp_path / when.replace("!", "n")).values["p"]
    assert all(watts > 0 for watts in ops.values())
    for when, watts in ops.items():
        assert leak[when] == pytest.approx(watts, rel=0.02, abs=0)
    # A swap of the states would show, because they differ by more than the tolerance.
    assert abs(ops["A"] - ops["!A"]) > 0.05 * max(ops.values()), ops


def test_the_liberty_writer_is_read_by_opensta_with_no_warning(delay, tmp_path):
    sta = require("sta", " (OpenSTA)")
    model = models.Model(name="rkt_buf", pg_pins=[("VGND", "primary_ground"), ("VPWR", "primary_power")],
                         pins={"A": ['direction : "input";'], "X": ['direction : "output";', 'function : "A";']})
    tables = {"arcs": [{"related": "A", "pin": "X", "kind": "combinational", "sense": "positive_unate",
                        "loads": delay["loads"], "rise": delay["rise"], "fall": delay["fall"]}],
              "max_capacitance": {"X": delay["max_capacitance"]},
              "capacitance": {("A", "rise"): [1e-15] * 7, ("A", "fall"): [1e-15] * 7}, "leakage": {"A": 1e-11, "!A": 2e-11}}
    path = tmp_path / "rkt.lib"
    liberty.write(path, "rkt_tt", TT, [(model, tables, 1.0)], "tests/test_charz.py")
    assert path.read_text().startswith("/* Generated by tests/test_charz.py")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    out = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    said = out.stdout + out.stderr
    assert "CELLS 1" in said, said
    assert not re.search(r"(?i)warning|error", said), said
