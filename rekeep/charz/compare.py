"""rdfxtp_1 beside the kit's dfxtp_1."""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import decks, libread
from .libread import Group, LibertyError
from .recipe import CONSTRAINT_SLEWS, SLEWS
from .specify import SpecifyError, units

CORNERS = tuple(decks.CORNERS)
REKEEP_CELL = "sky130_rk_sc_hd__rdfxtp_1"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"      # under $PDK_ROOT

# points of the figures, ns and pF
SLEW_NS = SLEWS[2] * 1e9                                # CLK slew of the delays
LOADS_PF = (0.0005, 0.0034, 0.0236)                     # Q loads of the delays
CONSTRAINT_POINTS = tuple((s * 1e9, s * 1e9) for s in CONSTRAINT_SLEWS[:2])   # (CLK slew, D slew)
EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")

# rows: ("delay", edge, load pF), (check, edge, CLK ns, D ns) or ("max_capacitance",)
ROWS = [(("delay", edge, load), f"CLK to Q {edge} delay, ns (CLK {SLEW_NS:.3g} ns, Q {load:g} pF)")
        for edge in EDGES for load in LOADS_PF]
ROWS += [((check, edge, clk, d), f"{check} of D {edge}, ns (CLK {clk:.3g} ns, D {d:.3g} ns)")
         for check in CHECKS for edge in EDGES for clk, d in CONSTRAINT_POINTS]
ROWS += [(("max_capacitance",), "Q max_capacitance, pF")]


class CompareError(ValueError):
    pass


# interpolation

def on_grid(axis: list[float], x: float) -> int | None:
    """The position of x in axis (to a part in 1e9 of the axis's span), or None."""
    tol = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
    return next((i for i, a in enumerate(axis) if abs(x - a) <= tol), None)


def interpolate(axis: list[float], values: list[float], x: float, what: str) -> float:
    """values at x, linear between two points of a rising axis and never extrapolated."""
    if len(axis) < 2 or len(axis) != len(values):
        raise CompareError(f"{what}: {len(axis)} points and {len(values)} values; need two or more of each, as many")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise CompareError(f"{what}: its points do not rise: {axis}")
    at = on_grid(axis, x)
    if at is not None:
        return values[at]
    if not axis[0] < x < axis[-1]:
        raise CompareError(f"{what}: {x:g} lies outside the table's {axis[0]:g} ... {axis[-1]:g}; "
                           f"the report does not extrapolate")
    i = next(k for k in range(1, len(axis)) if axis[k] > x)
    w = (x - axis[i - 1]) / (axis[i] - axis[i - 1])
    return values[i - 1] + w * (values[i] - values[i - 1])


def bilinear(index_1, index_2, table, x: float, y: float, what: str, names=("index_1", "index_2")) -> float:
    """table[i][j] at index_1 = x and index_2 = y, linear in each (interpolate)."""
    column = [interpolate(index_2, row, y, f"{what}: {names[1]}") for row in table]
    return interpolate(index_1, column, x, f"{what}: {names[0]}")


def ratio(numerator: float, denominator: float, what: str) -> float:
    if denominator == 0:
        raise CompareError(f"{what}: the denominator is 0, no ratio")
    return numerator / denominator


# the characteriser's JSON

def load_json(path: Path, made_by: str) -> dict:
    if not path.is_file():
        raise CompareError(f"{path}: no such file (made by `{made_by}`)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CompareError(f"{path}:{exc.lineno}: not JSON ({exc.msg})") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise CompareError(f"{path}: cannot read ({exc})") from None
    if not isinstance(data, dict):
        raise CompareError(f"{path}: expected a JSON object at the top, found {type(data).__name__}")
    return data


def get(node, key: str, where: str):
    if not isinstance(node, dict):
        raise CompareError(f"{where}: expected an object, found {type(node).__name__}")
    if key not in node:
        raise CompareError(f"{where}: no {key!r}")
    return node[key]


def number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where}: {value!r} is not a number")
    return float(value)


def grid(value, rows: int, cols: int, where: str, scale: float) -> list[list[float]]:
    """A rows x cols table of numbers, each times scale."""
    if (not isinstance(value, list) or len(value) != rows
            or any(not isinstance(row, list) or len(row) != cols for row in value)):
        shape = ([len(r) if isinstance(r, list) else type(r).__name__ for r in value]
                 if isinstance(value, list) else type(value).__name__)
        raise CompareError(f"{where}: expected {rows} rows of {cols} numbers, found {shape}")
    return [[number(v, f"{where}[{i}][{j}]") * scale for j, v in enumerate(row)] for i, row in enumerate(value)]


def bench_figures(path: Path, made_by: str) -> dict:
    """The report's figures (ns, pF) of one cell at one corner from the characteriser's JSON."""
    data = load_json(path, made_by)

    # find the one CLK to Q arc
    arcs = get(data, "arcs", str(path))
    if not isinstance(arcs, list) or not all(isinstance(a, dict) for a in arcs):
        raise CompareError(f"{path}: arcs: expected a list of objects")
    found = [a for a in arcs if (a.get("related"), a.get("pin"), a.get("kind")) == ("CLK", "Q", "rising_edge")]
    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} arcs CLK to Q (rising_edge), expected one")
    arc, where = found[0], f"{path}: arc CLK to Q"
    loads_f = get(arc, "loads", where)
    if not isinstance(loads_f, list):
        raise CompareError(f"{where}: loads: expected a list, found {type(loads_f).__name__}")
    loads = [number(v, f"{where}: loads[{i}]") * 1e12 for i, v in enumerate(loads_f)]

    # read its delays at each load
    slews = [s * 1e9 for s in SLEWS]
    figures = {}
    for edge in EDGES:
        at = f"{where}: {edge}: delay"
        table = grid(get(get(arc, edge, where), "delay", f"{where}: {edge}"), len(slews), len(loads), at, 1e9)
        for load in LOADS_PF:
            figures[("delay", edge, load)] = bilinear(slews, loads, table, SLEW_NS, load, at,
                                                      ("input slew, ns", "load, pF"))

    # read setup and hold at each point
    cons = get(data, "constraints", str(path))
    cslews = [s * 1e9 for s in CONSTRAINT_SLEWS]
    for check in CHECKS:
        for edge in EDGES:
            key = f"{check}|D|{edge}"
            at = f"{path}: constraints: {key}"
            table = grid(get(cons, key, f"{path}: constraints"), len(cslews), len(cslews), at, 1e9)
            for clk, d in CONSTRAINT_POINTS:
                figures[(check, edge, clk, d)] = bilinear(cslews, cslews, table, clk, d, at,
                                                          ("CLK slew, ns", "D slew, ns"))

    # read Q's max_capacitance
    cap = number(get(get(data, "max_capacitance", str(path)), "Q", f"{path}: max_capacitance"),
                 f"{path}: max_capacitance: Q") * 1e12
    if cap <= 0:
        raise CompareError(f"{path}: max_capacitance: Q is {cap:g} pF, not above 0")
    figures[("max_capacitance",)] = cap
    return figures


# the kit's Liberty

def one_timing(pin: Group, timing_type: str, where: str) -> Group:
    found = [t for t in pin.findall("timing")
             if t.attrs.get("related_pin") == "CLK" and t.attrs.get("timing_type") == timing_type]
    if len(found) != 1:
        raise CompareError(f"{where}: {len(found)} timing groups {timing_type} related to CLK, expected one")
    return found[0]


def lib_table(lib: Group, timing: Group, kind: str, variables: tuple[str, str], scales, where: str):
    """(index_1, index_2, values) of one table, scaled, after checking its template's variables."""
    found = timing.findall(kind)
    if len(found) != 1:
        raise CompareError(f"{timing.where}: {where}: {len(found)} {kind} tables, expected one")
    group = found[0]
    tmpl = libread.template(group, lib)
    got = (tmpl.attrs.get("variable_1"), tmpl.attrs.get("variable_2")) if tmpl is not None else None
    if got != variables:
        raise CompareError(f"{group.where}: {where}: {kind}'s template variables are {got}, expected {variables}")
    index_1, index_2, values = libread.table(group, lib)
    s1, s2, sv = scales
    return [v * s1 for v in index_1], [v * s2 for v in index_2], [[v * sv for v in row] for row in values]


def kit_figures(path: Path) -> tuple[dict, list[str]]:
    """The kit's dfxtp_1 figures (ns, pF), and a note for each slew off the kit's grid."""
    # find the cell and its pins
    lib = libread.read(path)
    try:
        u = units(lib)
    except SpecifyError as exc:
        raise CompareError(str(exc)) from None
    cell = lib.find("cell", KIT_CELL)
    if cell is None:
        raise CompareError(f"{path}: no cell {KIT_CELL}")
    pins = {}
    for name in ("Q", "D"):
        pins[name] = cell.find("pin", name)
        if pins[name] is None:
            raise CompareError(f"{cell.where}: {KIT_CELL} has no pin {name}")

    # read the delays, noting a slew off the grid
    figures, off = {}, {}
    timing = one_timing(pins["Q"], "rising_edge", f"{KIT_CELL} pin Q")
    for edge in EDGES:
        kind = f"cell_{edge}"
        i1, i2, values = lib_table(lib, timing, kind, ("input_net_transition", "total_output_net_capacitance"),
                                   (u.ns, u.pf, u.ns), f"{KIT_CELL} CLK to Q")
        if on_grid(i1, SLEW_NS) is None:
            off.setdefault(("input slew", SLEW_NS), i1)
        for load in LOADS_PF:
            figures[("delay", edge, load)] = bilinear(i1, i2, values, SLEW_NS, load, f"{path}: {KIT_CELL} {kind}",
                                                      ("input slew, ns", "load, pF"))

    # read setup and hold, noting slews off the grid
    for check in CHECKS:
        timing = one_timing(pins["D"], f"{check}_rising", f"{KIT_CELL} pin D")
        for edge in EDGES:
            kind = f"{edge}_constraint"
            i1, i2, values = lib_table(lib, timing, kind, ("related_pin_transition", "constrained_pin_transition"),
                                       (u.ns, u.ns, u.ns), f"{KIT_CELL} {check}_rising of D")
            for clk, d in CONSTRAINT_POINTS:
                for name, axis, x in (("CLK slew", i1, clk), ("D slew", i2, d)):
                    if on_grid(axis, x) is None:
                        off.setdefault((name, x), axis)
                figures[(check, edge, clk, d)] = bilinear(i1, i2, values, clk, d,
                                                          f"{path}: {KIT_CELL} {check}_rising {kind}",
                                                          ("CLK slew, ns", "D slew, ns"))

    # read Q's max_capacitance
    cap = pins["Q"].attrs.get("max_capacitance")
    try:
        figures[("max_capacitance",)] = float(cap) * u.pf
    except (TypeError, ValueError):
        raise CompareError(f"{pins['Q'].where}: {KIT_CELL} pin Q: max_capacitance {cap!r} is missing or not a number") from None
    notes = [f"The kit's Liberty has no {name} point at {x:.3g} ns (its points: "
             f"{', '.join(f'{a:.3g}' for a in axis)} ns): its figures there are interpolated linearly."
             for (name, x), axis in off.items()]
    return figures, notes


# the report

def fixed(value: float, places: int) -> str:
    text = f"{value:.{places}f}"
    return text.lstrip("-") if float(text) == 0 else text


def corner_table(corner: str, rdfxtp: dict, dfxtp: dict, kit: dict, notes: list[str]) -> list[str]:
    lines = [f"## {corner}", "",
             "| figure | rdfxtp_1, rekeep bench | dfxtp_1, rekeep bench | dfxtp_1, kit Liberty "
             "| rdfxtp_1 / dfxtp_1, bench | rdfxtp_1 - dfxtp_1, bench |",
             "|---|--:|--:|--:|--:|--:|"]
    for key, label in ROWS:
        for name, figures in (("rdfxtp_1, rekeep bench", rdfxtp), ("dfxtp_1, rekeep bench", dfxtp),
                              ("dfxtp_1, kit Liberty", kit)):
            if key not in figures:
                raise CompareError(f"{corner}: {name}: no figure for {label}")
        r, d, k = rdfxtp[key], dfxtp[key], kit[key]
        q = ratio(r, d, f"{corner}: {label}: rdfxtp_1 / dfxtp_1 on the rekeep bench")
        lines.append(f"| {label} | {fixed(r, 3)} | {fixed(d, 3)} | {fixed(k, 3)} | {fixed(q, 2)} | {fixed(r - d, 3)} |")
    if notes:
        lines += [""] + [f"- {note}" for note in notes]
    return lines


def render(run: str, sources: list[str], corners: list[tuple[str, dict, dict, dict, list[str]]]) -> str:
    lines = [f"Generated by `python -m rekeep.charz.compare` from {', '.join(sources)}; do not edit.",
             f"Run: {run}.",
             "",
             "# rdfxtp_1 beside the kit's dfxtp_1",
             "",
             "Each table gives rdfxtp_1 and dfxtp_1 on rekeep's delay and constraint benches, both "
             "extracted, and dfxtp_1 in the kit's own Liberty, all at the same corner. Each delay is "
             "interpolated linearly in load between its table's points, because every cell has its own "
             "loads. Setup and hold are read at the CLK and D slews of each row. The ratio and the "
             "difference compare rdfxtp_1 with dfxtp_1 on the same bench.",
             ""]
    for at, (corner, rdfxtp, dfxtp, kit, notes) in enumerate(corners):
        lines += ([""] if at else []) + corner_table(corner, rdfxtp, dfxtp, kit, notes)
    return "\n".join(lines) + "\n"


def report(run: str, charz: Path, kit: Path, kit_lib: Path, kit_lib_shown: str) -> str:
    if not run.strip() or "\n" in run:
        raise CompareError(f"--run {run!r}: state the run on one line (its date and `git rev-parse --short HEAD`)")
    sources, corners = [], []
    for corner in CORNERS:
        paths = (charz / corner / f"{REKEEP_CELL}.json", kit / corner / f"{KIT_CELL}.json")
        lib = kit_lib / f"sky130_fd_sc_hd__{corner}.lib"
        rdfxtp = bench_figures(paths[0], "python -m rekeep.charz lib")
        dfxtp = bench_figures(paths[1], f"python -m rekeep.charz kit {KIT_CELL}")
        kit_found, notes = kit_figures(lib)
        sources += [str(p) for p in paths] + [f"{kit_lib_shown}/{lib.name}"]
        corners.append((corner, rdfxtp, dfxtp, kit_found, notes))
    return render(run.strip(), sources, corners)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m rekeep.charz.compare", description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, type=Path, help="the Markdown report to write")
    ap.add_argument("--run", required=True, help="the run: its date and `git rev-parse --short HEAD`")
    ap.add_argument("--charz", type=Path, default=Path("build/charz"), help="rekeep's JSON tables, by corner")
    ap.add_argument("--kit", type=Path, default=Path("build/charz/kit"), help="the kit cell's JSON tables, by corner")
    ap.add_argument("--kit-lib", type=Path, help=f"the kit's Liberty folder (default $PDK_ROOT/{KIT_LIB})")
    args = ap.parse_args(argv)
    try:
        if args.kit_lib is not None:
            kit_lib, shown = args.kit_lib, str(args.kit_lib)
        elif os.environ.get("PDK_ROOT"):
            kit_lib, shown = Path(os.environ["PDK_ROOT"]) / KIT_LIB, f"$PDK_ROOT/{KIT_LIB}"
        else:
            raise CompareError(f"PDK_ROOT is not set and no --kit-lib given: cannot find $PDK_ROOT/{KIT_LIB}")
        text = report(args.run, args.charz, args.kit, kit_lib, shown)
    except (CompareError, LibertyError) as exc:
        print(f"compare: error: {exc}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"compare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
