"""Verilog specify writer."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .libread import Group, LibertyError, read, table, template

# Table points, 0-based. Both lie off the diagonal, so that a table read transposed gives
# another entry. The constraint point takes a 0.01 ns clock slew, because at 0.5 ns the kit's
# pulse width is the ramp itself.
DELAY_POINT = (2, 3)        # (input slew, output load)
CONSTRAINT_POINT = (0, 1)   # (related pin slew, constrained pin slew)

# Write paths without polarity (+=>, -=>, +:), because Yosys 0.69's read_verilog -lib stops
# at one in the block's synthesis.
SENSE = {"positive_unate": "=>", "negative_unate": "=>", "non_unate": "=>"}
EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECK = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge"),
         "setup_falling": ("setup", "negedge"), "hold_falling": ("hold", "negedge")}
TAKEN = ["combinational", *EDGE, *CHECK, "min_pulse_width"]
# template variable -> (point, coordinate, "related" or "pin", what)
VARIABLE = {
    "input_net_transition": ("delay", 0, "related", "slew"),
    "total_output_net_capacitance": ("delay", 1, "pin", "load"),
    "related_pin_transition": ("constraint", 0, "related", "slew"),
    "constrained_pin_transition": ("constraint", 1, "pin", "slew"),
}
POINT = {"delay": DELAY_POINT, "constraint": CONSTRAINT_POINT}
TIME = {"ps": 1e-3, "ns": 1.0, "us": 1e3}        # Liberty time_unit -> ns
CAP = {"ff": 1e-3, "pf": 1.0}                    # capacitive_load_unit -> pF


class SpecifyError(RuntimeError):
    pass


@dataclass
class Units:
    ns: float     # one Liberty time unit in ns
    pf: float     # one Liberty capacitance unit in pF


@dataclass
class Entry:
    value: float  # ns
    source: str   # rising_edge cell_rise
    at: str       # CLK slew 0.05313 ns, Q load 0.009002 pF


def ns(value: float) -> str:
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def units(lib: Group) -> Units:
    where = lib.where
    unit = lib.attrs.get("time_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", unit or "")
    if not match:
        raise SpecifyError(f"{where}: library {lib.name}: time_unit {unit!r} is missing or not N ps|ns|us")
    cap = lib.values("capacitive_load_unit")
    if not cap or len(cap) != 2 or cap[1].lower() not in CAP:
        raise SpecifyError(f"{where}: library {lib.name}: capacitive_load_unit {cap!r} is missing or not (N, pf|ff)")
    try:
        scale = float(cap[0])
    except ValueError:
        raise SpecifyError(f"{where}: library {lib.name}: capacitive_load_unit {cap!r}: {cap[0]!r} is not a number") from None
    return Units(float(match[1]) * TIME[match[2]], scale * CAP[cap[1].lower()])


def entry(lib: Group, u: Units, timing: Group, kind: str, arc: tuple[str, str, str]) -> Entry:
    """The entry at the library's point of table `kind` of one timing group."""
    ttype, related, pin = arc
    name = f"{ttype} {kind} of {related}->{pin}"
    found = timing.findall(kind)
    if not found:
        raise SpecifyError(f"{timing.where}: {ttype} {related}->{pin} has no {kind} table")
    if len(found) > 1:
        raise SpecifyError(f"{timing.where}: {ttype} {related}->{pin} has {len(found)} {kind} tables")
    group = found[0]
    try:
        index_1, index_2, values = table(group, lib)
        tmpl = template(group, lib)
    except LibertyError as exc:
        raise SpecifyError(f"{exc} ({name})") from None
    if not index_1:
        return Entry(values[0][0] * u.ns, f"{ttype} {kind}", "its one entry (scalar)")
    pos, at, used = [], [], set()
    for axis, index in enumerate((index_1, index_2)):
        if not index:
            continue
        var = tmpl.attrs.get(f"variable_{axis + 1}") if tmpl else None
        if var not in VARIABLE or VARIABLE[var][0] != ("delay" if kind.startswith("cell_") else "constraint"):
            raise SpecifyError(f"{group.where}: {name}: variable_{axis + 1} of template {group.name!r} is "
                               f"{var!r}, which is no index of a {kind} table that specify takes")
        point, coord, who, what = VARIABLE[var]
        if coord in used:
            raise SpecifyError(f"{group.where}: {name}: template {group.name!r} gives {var} twice")
        used.add(coord)
        k = POINT[point][coord]
        if k >= len(index):
            raise SpecifyError(f"{group.where}: {name}: index_{axis + 1} ({var}) has {len(index)} points; "
                               f"the {point} point takes position {k} (0-based)")
        pos.append(k)
        if what == "slew":
            at.append((coord, f"{related if who == 'related' else pin} slew {index[k] * u.ns:.4g} ns"))
        else:
            at.append((coord, f"{pin} load {index[k] * u.pf:.4g} pF"))
    value = values[pos[0]][pos[1] if len(pos) > 1 else 0]
    return Entry(value * u.ns, f"{ttype} {kind}", ", ".join(text for _, text in sorted(at)))


# Verilog source

def strip_comments(text: str) -> str:
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m[0]), text, flags=re.S)


def ports(code: str) -> dict[str, str]:
    """Port -> direction, from the declarations of a module's text without comments."""
    found = {}
    for m in re.finditer(r"\b(input|output|inout)\b(.*?)(?=;|\)|\binput\b|\boutput\b|\binout\b)", code, re.S):
        decl = re.sub(r"\[[^\]]*\]|\b(?:wire|reg|logic|signed|tri)\b", " ", m[2])
        for part in decl.split(","):
            words = part.split()
            if words:
                found[words[-1]] = m[1]
    return found


def module(src: Path, cell: str) -> tuple[list[str], int, dict[str, str]]:
    """SRC.v's lines, the position of its endmodule line and its ports."""
    if not src.is_file():
        raise SpecifyError(f"{src}: no such Verilog file")
    text = src.read_text()
    code = strip_comments(text)
    names = re.findall(r"^\s*module\s+(\w+)", code, re.M)
    if names != [cell]:
        raise SpecifyError(f"{src}: expected one module, {cell}, found {names or 'none'}")
    if re.search(r"\bspecify\b", code):
        raise SpecifyError(f"{src}: already has a specify block")
    if not re.search(r"^\s*`timescale\s+1\s*ns\s*/\s*1\s*ps\b", code, re.M):
        raise SpecifyError(f"{src}: no `timescale 1ns / 1ps, which the specify values (ns) need")
    lines = text.splitlines(keepends=True)
    ends = [k for k, line in enumerate(strip_comments(text).splitlines()) if re.match(r"\s*endmodule\b", line)]
    if len(ends) != 1:
        raise SpecifyError(f"{src}: expected one endmodule line, found {len(ends)}")
    return lines, ends[0], ports(code)


# specify block

def arcs(cell: Group) -> list[tuple[str, str, str, Group]]:
    """(timing_type, related pin, pin, timing group) of each timing group of the cell, in order."""
    for kind in ("bus", "bundle"):
        if cell.find(kind) is not None:
            raise SpecifyError(f"{cell.find(kind).where}: cell {cell.name}: {kind} groups are not taken")
    out, seen = [], set()
    for pin_group in cell.findall("pin"):
        for timing in pin_group.findall("timing"):
            ttype = timing.attrs.get("timing_type", "combinational")
            related = timing.attrs.get("related_pin", "").split()
            if not related:
                raise SpecifyError(f"{timing.where}: cell {cell.name}: a timing group of pin "
                                   f"{pin_group.name} has no related_pin")
            if ttype not in TAKEN:
                raise SpecifyError(f"{timing.where}: cell {cell.name}: timing_type {ttype} is not taken "
                                   f"(taken: {', '.join(TAKEN)})")
            for cond in ("when", "sdf_cond"):
                if cond in timing.attrs:
                    raise SpecifyError(f"{timing.where}: cell {cell.name}: {ttype} of pin {pin_group.name} "
                                       f"has {cond} {timing.attrs[cond]!r}; conditional arcs are not taken")
            for pin in pin_group.names:
                for r in related:
                    if (ttype, r, pin) in seen:
                        raise SpecifyError(f"{timing.where}: cell {cell.name}: {ttype} {r}->{pin} is given twice")
                    seen.add((ttype, r, pin))
                    out.append((ttype, r, pin, timing))
    return out


def data_source(cell: Group, related: str, edge: str, checked: list[str]) -> tuple[str, str]:
    """(data pin, polarity '+', '-' or '') of an edge arc from `related`."""
    clock = related if edge == "posedge" else f"!{related}"
    for ff in cell.findall("ff"):
        if ff.attrs.get("clocked_on", "").replace(" ", "").strip("()") == clock:
            m = re.fullmatch(r"\s*(!?)\s*\(?\s*(\w+)\s*\)?\s*", ff.attrs.get("next_state", ""))
            if m and cell.find("pin", m[2]) is not None:
                return m[2], ""   # no polarity: see SENSE
    if len(checked) == 1:
        return checked[0], ""
    if "D" in checked:
        return "D", ""
    if not checked:
        return related, ""
    raise SpecifyError(f"{cell.where}: cell {cell.name}: pins {', '.join(checked)} are all checked against "
                       f"{edge} {related}; which is the data source of its edge arcs is not clear")


def specify_lines(lib: Group, u: Units, cell: Group, dirs: dict[str, str], src: Path) -> list[str]:
    found = arcs(cell)

    def port(pin: str, want: tuple[str, ...], role: str, where: str):
        if dirs.get(pin) not in want:
            raise SpecifyError(f"{where}: cell {cell.name}: {role} {pin} is not an {' or '.join(want)} port of "
                               f"the module in {src} (it is {dirs.get(pin, 'no port')})")

    # pair each setup with its hold
    checks: dict[tuple[str, str, str], dict[str, tuple]] = {}
    for ttype, related, pin, timing in found:
        if ttype in CHECK:
            which, edge = CHECK[ttype]
            checks.setdefault((pin, related, edge), {})[which] = (ttype, timing)

    # write the paths and the pulse widths
    paths, setups, widths = [], [], []
    for ttype, related, pin, timing in found:
        arc = (ttype, related, pin)
        if ttype == "combinational" or ttype in EDGE:
            port(related, ("input", "inout"), "path source", timing.where)
            port(pin, ("output", "inout"), "path destination", timing.where)
            rise, fall = (entry(lib, u, timing, k, arc) for k in ("cell_rise", "cell_fall"))
            if rise.at != fall.at:
                raise SpecifyError(f"{timing.where}: cell {cell.name}: cell_rise and cell_fall of {related}->{pin} "
                                   f"have different indices at the point ({rise.at}; {fall.at})")
            if ttype == "combinational":
                sense = timing.attrs.get("timing_sense")
                if sense not in SENSE:
                    raise SpecifyError(f"{timing.where}: cell {cell.name}: {related}->{pin} has timing_sense "
                                       f"{sense!r}, not one of {', '.join(SENSE)}")
                head = f"({related} {SENSE[sense]} {pin})"
            else:
                edge = EDGE[ttype]
                checked = [p for (p, r, e) in checks if r == related and e == edge]
                data, polarity = data_source(cell, related, edge, checked)
                port(data, ("input", "inout"), "data source", timing.where)
                head = f"({edge} {related} => ({pin} {polarity}: {data}))"
            paths.append(f"{head} = ({ns(rise.value)}, {ns(fall.value)});  "
                         f"// {rise.source}, {fall.source} of {related}->{pin} at {rise.at}")
        elif ttype == "min_pulse_width":
            if related != pin:
                raise SpecifyError(f"{timing.where}: cell {cell.name}: min_pulse_width of pin {pin} is related "
                                   f"to {related}; a pulse width is taken on its own pin only")
            port(pin, ("input", "inout"), "pulse width pin", timing.where)
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                e = entry(lib, u, timing, kind, arc)
                widths.append(f"$width({edge} {pin}, {ns(e.value)});  // {e.source} on {pin} at {e.at}")

    # write the setup and hold checks
    for (pin, related, edge), pair in checks.items():
        missing = [w for w in ("setup", "hold") if w not in pair]
        if missing:
            ttype, timing = next(iter(pair.values()))
            raise SpecifyError(f"{timing.where}: cell {cell.name}: {ttype} of {pin} to {related} has no "
                               f"{missing[0]}_{'rising' if edge == 'posedge' else 'falling'} to pair with")
        port(related, ("input", "inout"), "timing check clock", pair["setup"][1].where)
        port(pin, ("input", "inout"), "timing check data", pair["setup"][1].where)
        taken = []
        for which in ("setup", "hold"):
            ttype, timing = pair[which]
            rise, fall = (entry(lib, u, timing, k, (ttype, related, pin))
                          for k in ("rise_constraint", "fall_constraint"))
            if rise.at != fall.at:
                raise SpecifyError(f"{timing.where}: cell {cell.name}: rise_constraint and fall_constraint of "
                                   f"{ttype} {related}->{pin} have different indices at the point")
            taken.append(fall if fall.value > rise.value else rise)
        setup, hold = taken
        if setup.at != hold.at:
            raise SpecifyError(f"{pair['hold'][1].where}: cell {cell.name}: setup and hold of {related}->{pin} "
                               f"have different indices at the point ({setup.at}; {hold.at})")
        setups.append(f"$setuphold({edge} {related}, {pin}, {ns(setup.value)}, {ns(hold.value)});  "
                      f"// {setup.source}, {hold.source} of {related}->{pin} (each the larger of rise and fall) "
                      f"at {setup.at}")
    return paths + setups + widths


def generate(lib_path: Path, cell_name: str, src: Path) -> str:
    """The text of OUT.v; its header names SRC and LIB by the paths given."""
    # read the library and the module
    lib = read(lib_path)
    cell = lib.find("cell", cell_name)
    if cell is None:
        raise SpecifyError(f"{lib_path}: library {lib.name} has no cell {cell_name}")
    u = units(lib)
    lines, end, dirs = module(src, cell_name)
    body = specify_lines(lib, u, cell, dirs, src)

    # write the header, then the source with the block before endmodule
    corner = lib.attrs.get("default_operating_conditions")
    named = f"library {lib.name}" + (f" (operating conditions {corner})" if corner else "")
    head = [f"// Generated by rekeep.charz.specify from {src} and {lib_path}; edit those, not this file.\n"]
    if body:
        head.append(f"// specify: values in ns from {named}, each one table entry: delays at input slew "
                    f"position {DELAY_POINT[0]} and load position {DELAY_POINT[1]}, constraints at related pin "
                    f"slew position {CONSTRAINT_POINT[0]} and constrained pin slew position "
                    f"{CONSTRAINT_POINT[1]} (0-based); setup and hold the larger of rise and fall.\n")
        block = ["  specify\n", *(f"    {line}\n" for line in body), "  endspecify\n"]
    else:
        head.append(f"// No timing arcs for {cell_name} in {named}, so no specify block.\n")
        block = []
    return "".join(head + lines[:end] + block + lines[end:])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m rekeep.charz.specify", description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True, type=Path, help="the Liberty file")
    ap.add_argument("--cell", required=True, help="the cell (and module) name")
    ap.add_argument("src", type=Path, help="the cell's Verilog model without specify")
    ap.add_argument("out", type=Path, help="the Verilog file to write")
    args = ap.parse_args(argv)
    try:
        text = generate(args.lib, args.cell, args.src)
    except (SpecifyError, LibertyError, OSError, UnicodeDecodeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
