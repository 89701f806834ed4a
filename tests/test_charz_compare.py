"""Comparison report tests."""
import copy
import json
import os
import shutil
from pathlib import Path

import pytest

from rekeep.charz import compare
from rekeep.charz.compare import CompareError
from rekeep.charz.libread import LibertyError

# The inputs are hand-written with made-up numbers: the characteriser's JSON (7 slew rows,
# each cell its own 3 loads) and the kit's Liberty on small grids.
CASES = Path(__file__).parent / "cases" / "charz"
RDFXTP = CASES / "compare_rdfxtp_1.json"
DFXTP = CASES / "compare_dfxtp_1.json"
KIT = CASES / "compare_kit.lib"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
C1, C2 = compare.CONSTRAINT_POINTS      # (0.01, 0.01) and (0.5, 0.5) ns

# Hand values, ns and pF. rdfxtp_1: loads 0.0005, 0.005, 0.05 pF; row 2 rise 0.30, 0.39, 0.60,
# fall 0.40, 0.31, 0.20 ns. At 0.0034 pF: 0.30 + 2.9/4.5 * 0.09 = 0.358 and 0.40 - 2.9/4.5 *
# 0.09 = 0.342; at 0.0236 pF: 0.39 + 18.6/45 * 0.21 = 0.4768 and 0.31 - 18.6/45 * 0.11.
RDFXTP_HAND = {("delay", "rise", 0.0005): 0.300, ("delay", "rise", 0.0034): 0.358,
               ("delay", "rise", 0.0236): 0.4768,
               ("delay", "fall", 0.0005): 0.400, ("delay", "fall", 0.0034): 0.342,
               ("delay", "fall", 0.0236): 0.31 - 18.6 / 45 * 0.11,
               ("setup", "rise", *C1): 0.050, ("setup", "rise", *C2): 0.090,
               ("setup", "fall", *C1): 0.100, ("setup", "fall", *C2): 0.200,
               ("hold", "rise", *C1): -0.030, ("hold", "rise", *C2): -0.060,
               ("hold", "fall", *C1): -0.045, ("hold", "fall", *C2): -0.140,
               ("max_capacitance",): 0.140}
# dfxtp_1 on the bench: loads 0.0005, 0.0025, 0.1 pF; row 2 rise 0.25, 0.27, 0.40, fall 0.20,
# 0.22, 0.50 ns: at 0.0034 pF 0.27 + 0.9/97.5 * 0.13 and 0.22 + 0.9/97.5 * 0.28.
DFXTP_HAND = {("delay", "rise", 0.0005): 0.250, ("delay", "rise", 0.0034): 0.27 + 0.9 / 97.5 * 0.13,
              ("delay", "rise", 0.0236): 0.27 + 21.1 / 97.5 * 0.13,
              ("delay", "fall", 0.0005): 0.200, ("delay", "fall", 0.0034): 0.22 + 0.9 / 97.5 * 0.28,
              ("delay", "fall", 0.0236): 0.22 + 21.1 / 97.5 * 0.28,
              ("setup", "rise", *C1): 0.040, ("setup", "rise", *C2): 0.080,
              ("setup", "fall", *C1): 0.125, ("setup", "fall", *C2): 0.160,
              ("hold", "rise", *C1): -0.024, ("hold", "rise", *C2): -0.048,
              ("hold", "fall", *C1): -0.090, ("hold", "fall", *C2): -0.175,
              ("max_capacitance",): 0.175}
# The kit's Liberty (compare_kit.lib): row 1 (0.0531329 ns), loads as rdfxtp_1's; rise 0.280,
# 0.316, 0.640, fall 0.290, 0.335, 0.560 ns.
KIT_HAND = {("delay", "rise", 0.0005): 0.280, ("delay", "rise", 0.0034): 0.3032,
            ("delay", "rise", 0.0236): 0.316 + 18.6 / 45 * 0.324,
            ("delay", "fall", 0.0005): 0.290, ("delay", "fall", 0.0034): 0.319,
            ("delay", "fall", 0.0236): 0.335 + 18.6 / 45 * 0.225,
            ("setup", "rise", *C1): 0.051, ("setup", "rise", *C2): 0.084,
            ("setup", "fall", *C1): 0.103, ("setup", "fall", *C2): 0.200,
            ("hold", "rise", *C1): -0.029, ("hold", "rise", *C2): -0.060,
            ("hold", "fall", *C1): -0.047, ("hold", "fall", *C2): -0.141,
            ("max_capacitance",): 0.162}


def same(found: dict, hand: dict):
    assert set(found) == set(hand) == {key for key, _ in compare.ROWS}
    for key, value in hand.items():
        assert found[key] == pytest.approx(value, abs=1e-12), key


def layout(tmp_path, rdfxtp=RDFXTP, dfxtp=DFXTP, libs=None) -> dict:
    """The files as the report finds them, for both corners; libs: corner -> Liberty text."""
    charz, kit, lib = tmp_path / "charz", tmp_path / "charz" / "kit", tmp_path / "lib"
    lib.mkdir(parents=True)
    for corner in compare.CORNERS:
        for folder, name, src in ((charz, compare.REKEEP_CELL, rdfxtp), (kit, compare.KIT_CELL, dfxtp)):
            (folder / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(src, folder / corner / f"{name}.json")
        text = (libs or {}).get(corner, KIT.read_text())
        (lib / f"sky130_fd_sc_hd__{corner}.lib").write_text(text)
    return {"charz": charz, "kit": kit, "lib": lib, "out": tmp_path / "doc" / "compare.md"}


def run_main(paths: dict, run="2026-12-21, 1234abc") -> int:
    return compare.main(["--out", str(paths["out"]), "--run", run, "--charz", str(paths["charz"]),
                         "--kit", str(paths["kit"]), "--kit-lib", str(paths["lib"])])


def row(text: str, label: str) -> list[str]:
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert found, f"no row {label!r}"
    return [cell.strip() for cell in found[0].strip("|").split("|")][1:]


def label_of(key) -> str:
    return dict(compare.ROWS)[key]


# interpolation

def test_interpolation_between_two_loads_hand_value():
    # 0.0034 pF lies 2.9/4.5 of the way from 0.0005 to 0.005 pF
    assert compare.interpolate([0.0005, 0.005, 0.05], [0.30, 0.39, 0.60], 0.0034, "t") == pytest.approx(0.358)
    # falling values: a swap of the two weights gives 0.348, not 0.342
    assert compare.interpolate([0.0005, 0.005, 0.05], [0.40, 0.31, 0.20], 0.0034, "t") == pytest.approx(0.342)
    # both orders of unequal neighbours, a quarter of the way
    assert compare.interpolate([1.0, 5.0], [10.0, 30.0], 2.0, "t") == pytest.approx(15.0)
    assert compare.interpolate([1.0, 5.0], [30.0, 10.0], 2.0, "t") == pytest.approx(25.0)


def test_interpolation_on_points_and_ends():
    axis, values = [0.0005, 0.005, 0.05], [0.30, 0.39, 0.60]
    assert [compare.interpolate(axis, values, x, "t") for x in axis] == values
    assert compare.interpolate(axis, values, 0.0005 * (1 + 1e-12), "t") == 0.30    # a rounding off the end


@pytest.mark.parametrize("x", [0.0004, 0.0501, 1.0, -0.0034])
def test_load_outside_the_table_fails(x):
    with pytest.raises(CompareError, match=r"load: .* lies outside the table's 0\.0005 \.\.\. 0\.05; "
                                           "the report does not extrapolate"):
        compare.interpolate([0.0005, 0.005, 0.05], [0.30, 0.39, 0.60], x, "load")


def test_bench_load_outside_its_grid_fails(tmp_path):
    data = json.loads(RDFXTP.read_text())
    data["arcs"][1]["loads"][2] = 2e-14           # the grid now ends at 0.02 pF, below 0.0236 pF
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CompareError, match=r"arc CLK to Q: rise: delay: load, pF: 0\.0236 lies outside"):
        compare.bench_figures(path, "test")


def test_interpolation_axis_that_does_not_rise_fails():
    with pytest.raises(CompareError, match="do not rise"):
        compare.interpolate([0.005, 0.0005, 0.05], [1, 2, 3], 0.001, "t")
    with pytest.raises(CompareError, match="2 points and 3 values"):
        compare.interpolate([0.0005, 0.05], [1, 2, 3], 0.001, "t")


def test_bilinear_rows_are_index_1():
    # the report's constraint points lie on the diagonal, where a transposed table reads the
    # same; off it, row and column must not be swapped
    table = [[1.0, 2.0], [3.0, 4.0]]
    assert compare.bilinear([0.01, 0.5], [0.01, 0.5], table, 0.01, 0.5, "t") == 2.0
    assert compare.bilinear([0.01, 0.5], [0.01, 0.5], table, 0.5, 0.01, "t") == 3.0
    assert compare.bilinear([0.0, 1.0], [0.0, 1.0], table, 0.5, 0.25, "t") == pytest.approx(2.25)


# the ratio

def test_ratio_both_orders():
    assert compare.ratio(0.3, 0.25, "t") == pytest.approx(1.2)
    assert compare.ratio(0.25, 0.3, "t") == pytest.approx(0.25 / 0.3)
    with pytest.raises(CompareError, match="the denominator is 0"):
        compare.ratio(0.3, 0.0, "t")


def test_report_ratio_is_rdfxtp_over_dfxtp_on_the_bench(tmp_path):
    paths = layout(tmp_path / "a")
    assert run_main(paths) == 0
    text = paths["out"].read_text()
    # rdfxtp_1 0.300, dfxtp_1 0.250 ns: 1.20 and +0.050; setup 0.050 against 0.040: 1.25, +0.010
    assert row(text, label_of(("delay", "rise", 0.0005))) == ["0.300", "0.250", "0.280", "1.20", "0.050"]
    assert row(text, label_of(("setup", "rise", *C1))) == ["0.050", "0.040", "0.051", "1.25", "0.010"]
    # the two bench files swapped: the reciprocal and the difference negated
    swapped = layout(tmp_path / "b", rdfxtp=DFXTP, dfxtp=RDFXTP)
    assert run_main(swapped) == 0
    text = swapped["out"].read_text()
    assert row(text, label_of(("delay", "rise", 0.0005))) == ["0.250", "0.300", "0.280", "0.83", "-0.050"]
    assert row(text, label_of(("setup", "rise", *C1))) == ["0.040", "0.050", "0.051", "0.80", "-0.010"]


# the figures

def test_bench_figures_hand_values():
    # the RESTORE to Q arc (0.9 ns everywhere) comes first in the file and is not taken
    same(compare.bench_figures(RDFXTP, "test"), RDFXTP_HAND)
    same(compare.bench_figures(DFXTP, "test"), DFXTP_HAND)


def test_kit_figures_hand_values():
    figures, notes = compare.kit_figures(KIT)
    same(figures, KIT_HAND)
    assert notes == []


def test_kit_slew_off_its_grid_is_interpolated_and_said(tmp_path):
    text = KIT.read_text().replace('index_1 ("0.01, 0.0531329, 0.5")', 'index_1 ("0.01, 0.1, 0.5")', 1)
    path = tmp_path / "kit.lib"
    path.write_text(text)
    figures, notes = compare.kit_figures(path)
    # cell_rise at 0.0005 pF: 0.200 at 0.01 ns, 0.280 at 0.1 ns
    assert figures[("delay", "rise", 0.0005)] == pytest.approx(0.2 + (0.0531329 - 0.01) / 0.09 * 0.08)
    assert figures[("delay", "fall", 0.0005)] == pytest.approx(0.290)
    assert notes == ["The kit's Liberty has no input slew point at 0.0531 ns (its points: 0.01, 0.1, 0.5 ns): "
                     "its figures there are interpolated linearly."]


# the report

def test_report_lines(tmp_path):
    ss_text = KIT.read_text().replace("0.01, 0.5", "0.01, 0.7")     # every constraint grid
    paths = layout(tmp_path, libs={"ss_100C_1v60": ss_text})
    assert run_main(paths) == 0
    lines = paths["out"].read_text().splitlines()
    files = [f"{paths[folder]}/{corner}/{cell}.json" for corner in compare.CORNERS
             for folder, cell in (("charz", compare.REKEEP_CELL), ("kit", compare.KIT_CELL))]
    assert lines[0].startswith("Generated by `python -m rekeep.charz.compare` from ")
    for name in files + [f"{paths['lib']}/sky130_fd_sc_hd__{c}.lib" for c in compare.CORNERS]:
        assert name in lines[0]
    assert lines[1] == "Run: 2026-12-21, 1234abc."
    assert lines.count("## tt_025C_1v80") == lines.count("## ss_100C_1v60") == 1
    tt, ss = lines.index("## tt_025C_1v80"), lines.index("## ss_100C_1v60")
    assert sum(line.startswith("| ") and "---" not in line for line in lines[tt:ss]) == 1 + len(compare.ROWS)
    assert row("\n".join(lines[tt:ss]), label_of(("delay", "fall", 0.0034))) == ["0.342", "0.223", "0.319", "1.54", "0.119"]
    assert row("\n".join(lines[tt:ss]), label_of(("max_capacitance",))) == ["0.140", "0.175", "0.162", "0.80", "-0.035"]
    assert row("\n".join(lines[tt:ss]), label_of(("hold", "fall", *C2))) == ["-0.140", "-0.175", "-0.141", "0.80", "0.035"]
    # at ss the kit's constraint grid is 0.01, 0.7 ns: 0.5 ns is interpolated, and said so
    w = 0.49 / 0.69                      # 0.5 ns between 0.01 and 0.7 ns, in each index
    top, bottom = 0.103 + w * (0.319 - 0.103), -0.011 + w * (0.200 + 0.011)
    assert f"{top + w * (bottom - top):.3f}" == "0.173"
    assert row("\n".join(lines[ss:]), label_of(("setup", "fall", *C2))) == ["0.200", "0.160", "0.173", "1.25", "0.040"]
    notes = [line for line in lines if "Liberty has no" in line]
    assert [lines.index(n) > ss for n in notes] == [True, True]
    assert [n.split(" point")[0] for n in notes] == ["- The kit's Liberty has no CLK slew", "- The kit's Liberty has no D slew"]


def test_no_minus_zero():
    assert compare.fixed(-0.0001, 3) == "0.000"
    assert compare.fixed(-0.0006, 3) == "-0.001"


@pytest.mark.parametrize("run", ["", "  ", "2026-12-21\n1234abc"])
def test_run_not_stated_fails(tmp_path, capsys, run):
    paths = layout(tmp_path)
    assert run_main(paths, run=run) == 1
    assert "state the run on one line" in capsys.readouterr().err
    assert not paths["out"].exists()


def test_no_pdk_root_and_no_kit_lib_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "compare.md"
    assert compare.main(["--out", str(out), "--run", "x", "--charz", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set and no --kit-lib given" in capsys.readouterr().err
    assert not out.exists()


# missing input

def test_missing_json_fails(tmp_path):
    with pytest.raises(CompareError, match=r"absent\.json: no such file \(made by `python -m rekeep.charz lib`\)"):
        compare.bench_figures(tmp_path / "absent.json", "python -m rekeep.charz lib")


def test_missing_kit_json_fails_and_writes_nothing(tmp_path, capsys):
    paths = layout(tmp_path)
    (paths["kit"] / "ss_100C_1v60" / f"{compare.KIT_CELL}.json").unlink()
    assert run_main(paths) == 1
    err = capsys.readouterr().err
    assert f"ss_100C_1v60/{compare.KIT_CELL}.json: no such file" in err
    assert f"python -m rekeep.charz kit {compare.KIT_CELL}" in err
    assert not paths["out"].exists()


def test_missing_liberty_fails(tmp_path, capsys):
    paths = layout(tmp_path)
    (paths["lib"] / "sky130_fd_sc_hd__tt_025C_1v80.lib").unlink()
    assert run_main(paths) == 1
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib: no such Liberty file" in capsys.readouterr().err
    assert not paths["out"].exists()


def drop(data, *keys):
    node = data
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]


@pytest.mark.parametrize("edit, message", [
    (lambda d: drop(d, "arcs"), "no 'arcs'"),
    (lambda d: drop(d, "constraints"), "no 'constraints'"),
    (lambda d: drop(d, "constraints", "hold|D|fall"), "constraints: no 'hold|D|fall'"),
    (lambda d: drop(d, "max_capacitance", "Q"), "max_capacitance: no 'Q'"),
    (lambda d: drop(d, "arcs", 1, "fall"), "arc CLK to Q: no 'fall'"),
    (lambda d: drop(d, "arcs", 1, "rise", "delay"), "arc CLK to Q: rise: no 'delay'"),
    (lambda d: drop(d, "arcs", 1, "loads"), "arc CLK to Q: no 'loads'"),
    (lambda d: drop(d, "arcs", 1), "0 arcs CLK to Q \\(rising_edge\\), expected one"),
    (lambda d: d["arcs"][1].update(kind="falling_edge"), "0 arcs CLK to Q"),
    (lambda d: d["arcs"].append(copy.deepcopy(d["arcs"][1])), "2 arcs CLK to Q \\(rising_edge\\), expected one"),
])
def test_missing_key_fails(tmp_path, edit, message):
    fails_after(tmp_path, edit, message)


def fails_after(tmp_path, edit, message):
    """The rdfxtp_1 case, edited, must fail with the message."""
    data = json.loads(RDFXTP.read_text())
    edit(data)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CompareError, match=message):
        compare.bench_figures(path, "test")


# garbled input

def test_garbled_json_fails(tmp_path):
    text = RDFXTP.read_text()
    path = tmp_path / "cut.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(CompareError, match=r"cut\.json:\d+: not JSON"):
        compare.bench_figures(path, "test")
    path.write_text("")
    with pytest.raises(CompareError, match=r"cut\.json:1: not JSON"):
        compare.bench_figures(path, "test")
    path.write_text("[1, 2]\n")
    with pytest.raises(CompareError, match="expected a JSON object at the top, found list"):
        compare.bench_figures(path, "test")


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["arcs"][1]["rise"]["delay"][2].__setitem__(1, "0.39e-9"), r"rise: delay\[2\]\[1\]: '0.39e-9' is not a number"),
    (lambda d: d["arcs"][1]["rise"]["delay"][2].__setitem__(1, None), r"delay\[2\]\[1\]: None is not a number"),
    (lambda d: d["arcs"][1]["fall"]["delay"][0].__setitem__(0, True), r"fall: delay\[0\]\[0\]: True is not a number"),
    (lambda d: d["arcs"][1]["rise"]["delay"][3].__setitem__(0, float("nan")), r"delay\[3\]\[0\]: nan is not a number"),
    (lambda d: d["arcs"][1]["rise"]["delay"].pop(), r"rise: delay: expected 7 rows of 3 numbers, found \[3, 3, 3, 3, 3, 3\]"),
    (lambda d: d["arcs"][1]["rise"]["delay"][4].pop(), r"expected 7 rows of 3 numbers, found \[3, 3, 3, 3, 2, 3, 3\]"),
    (lambda d: d["arcs"][1]["loads"].reverse(), "do not rise"),
    (lambda d: d["arcs"][1].__setitem__("loads", 5e-16), "loads: expected a list, found float"),
    (lambda d: d["constraints"]["setup|D|fall"].pop(), r"setup\|D\|fall: expected 3 rows of 3 numbers"),
    (lambda d: d["constraints"].__setitem__("hold|D|rise", [1e-11] * 3), r"hold\|D\|rise: expected 3 rows of 3 numbers, found \['float'"),
    (lambda d: d["max_capacitance"].__setitem__("Q", 0), "max_capacitance: Q is 0 pF, not above 0"),
    (lambda d: d["max_capacitance"].__setitem__("Q", "1.4e-13"), "max_capacitance: Q: '1.4e-13' is not a number"),
    (lambda d: d.__setitem__("arcs", {"CLK": 1}), "arcs: expected a list of objects"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    fails_after(tmp_path, edit, message)


@pytest.mark.parametrize("old, new, message", [
    ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("sky130_fd_sc_hd__dfxtp_2")', "no cell sky130_fd_sc_hd__dfxtp_1"),
    ('pin ("D")', 'pin ("DE")', "has no pin D"),
    ('timing_type : "rising_edge";', 'timing_type : "falling_edge";', "0 timing groups rising_edge related to CLK"),
    ('timing_type : "hold_rising";', 'timing_type : "setup_rising";', "2 timing groups setup_rising related to CLK"),
    ("cell_fall (", "cell_fall_x (", "0 cell_fall tables, expected one"),
    ("variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
     "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
     r"template variables are \('constrained_pin_transition', 'related_pin_transition'\)"),
    ("max_capacitance : 0.162;", "", "max_capacitance None is missing or not a number"),
    ("max_capacitance : 0.162;", "max_capacitance : big;", "max_capacitance 'big' is missing or not a number"),
    ('time_unit : "1ns";', "", "time_unit None is missing"),
])
def test_kit_liberty_missing_or_wrong_fails(tmp_path, old, new, message):
    text = KIT.read_text()
    assert old in text
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises((CompareError, LibertyError), match=message):
        compare.kit_figures(path)


def test_kit_liberty_garbled_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT.read_text().replace('values ("0.200, 0.240, 0.500",', 'values ("0.200, 0.240, x",', 1))
    with pytest.raises(LibertyError, match="not a list of numbers"):
        compare.kit_figures(path)
    path.write_text(KIT.read_text().rstrip()[:-1])
    with pytest.raises(LibertyError, match="is never closed"):
        compare.kit_figures(path)


# the kit's own libraries, read in place

def kit_lib(corner: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / KIT_LIB / f"sky130_fd_sc_hd__{corner}.lib"
    if not root or not path.is_file():
        pytest.fail(f"the kit's library $PDK_ROOT/{KIT_LIB}/{path.name} is not there (PDK_ROOT={root!r})")
    return path


def test_kit_tt_library():
    figures, notes = compare.kit_figures(kit_lib("tt_025C_1v80"))
    # cell_rise at 0.0531329 ns: 0.2917141 at 0.00131045 pF, 0.3070411 at 0.00343455 pF
    assert figures[("delay", "rise", 0.0034)] == pytest.approx(
        0.2917141 + (0.0034 - 0.00131045) / (0.00343455 - 0.00131045) * (0.3070411 - 0.2917141))
    assert figures[("delay", "rise", 0.0005)] == 0.2850037
    assert figures[("setup", "rise", *C1)] == 0.0508281
    assert figures[("hold", "fall", *C2)] == -0.1408223
    assert figures[("max_capacitance",)] == 0.162058
    assert notes == []


def test_kit_ss_library_grid_is_not_tt():
    figures, notes = compare.kit_figures(kit_lib("ss_100C_1v60"))
    # cell_rise at 0.0005 pF: 0.5743459 at 0.0281727 ns, 0.5977723 at 0.0793701 ns
    assert figures[("delay", "rise", 0.0005)] == pytest.approx(
        0.5743459 + (0.0531329 - 0.0281727) / (0.0793701 - 0.0281727) * (0.5977723 - 0.5743459))
    assert figures[("setup", "rise", *C1)] == 0.1228496
    assert [n.split(" point")[0] for n in notes] == ["The kit's Liberty has no input slew",
                                                     "The kit's Liberty has no CLK slew",
                                                     "The kit's Liberty has no D slew"]
