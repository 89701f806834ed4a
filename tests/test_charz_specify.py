"""Verilog specify tests."""
import math
import re
import subprocess
from pathlib import Path

import pytest

from conftest import require

from rekeep.charz import libread, specify
from rekeep.charz.libread import LibertyError
from rekeep.charz.specify import CONSTRAINT_POINT, DELAY_POINT, SpecifyError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "charz"

# hand-written tables of the three cells and two test cells
LIB = CASES / "specify_cells.lib"
FLOP, SWITCH, TAP = "sky130_rk_sc_hd__rdfxtp_1", "sky130_rk_sc_hd__hdrsw_1", "sky130_rk_sc_hd__aotap_1"
GATE, DFF = "specify_gate", "specify_dff"
CELLS = (FLOP, SWITCH, TAP, GATE, DFF)


def source(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.v" if cell.startswith("sky130_rk_") else CASES / f"{cell}.v"


def lib_text() -> str:
    return LIB.read_text()


def edited_lib(tmp_path, old: str, new: str, count: int = 1) -> Path:
    """The test library with one stated edit (which must apply), in tmp_path."""
    text = lib_text()
    assert text.count(old) >= count, f"the edit's text {old!r} is not in {LIB.name}"
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def section(text: str, cell: str) -> tuple[int, int]:
    """Start and end of a cell's group in the library text."""
    start = text.index(f'cell ("{cell}")')
    nxt = text.find("\n  cell (", start + 1)
    return start, (nxt if nxt >= 0 else len(text))


# checker of a generated model against the Liberty

LINE = re.compile(r"^    (?P<stmt>\S.*;)  // (?P<srcs>.+?) (?:of (?P<rel>\w+)->(?P<pin>\w+)|on (?P<on>\w+))"
                  r"(?P<larger> \(each the larger of rise and fall\))? at (?P<at>.+)$")
COORD = re.compile(r"(\w+) (slew|load) (\S+) (ns|pF)")
NUM = r"(-?\d+\.\d{3})"
STMT = {
    "path": re.compile(rf"^\((?:(?:posedge|negedge) )?\w+ [+-]?=> (?:\(\w+ [+-]?: \w+\)|\w+)\) = \({NUM}, {NUM}\);$"),
    "setuphold": re.compile(rf"^\$setuphold\((?:posedge|negedge) \w+, \w+, {NUM}, {NUM}\);$"),
    "width": re.compile(rf"^\$width\((?:posedge|negedge) \w+, {NUM}\);$"),
}
# the path and timing check forms that signoff reads
SIGNOFF_PATH = re.compile(r"^\(\s*(?:(?:posedge|negedge)\s+)?[\w\s,]+?\s*[+-]?[=*]>\s*\(?\s*[\w\s,]+.*\)\s*=\s*\(.+\);")
SIGNOFF_CHECK = re.compile(r"^\$(?:setuphold|setup|hold)\(\s*(?:(?:posedge|negedge)\s+)?\w+\s*,\s*\w+\s*,\s*.+\);")
# template variable -> (comment coordinate, stated position)
ROLE = {
    "input_net_transition": ("rel", "slew", DELAY_POINT[0]),
    "total_output_net_capacitance": ("pin", "load", DELAY_POINT[1]),
    "related_pin_transition": ("rel", "slew", CONSTRAINT_POINT[0]),
    "constrained_pin_transition": ("pin", "slew", CONSTRAINT_POINT[1]),
}


def block(text: str) -> list[str]:
    lines = text.splitlines()
    if "  specify" not in lines:
        return []
    start, end = lines.index("  specify"), lines.index("  endspecify")
    return lines[start + 1:end]


def timing_of(lib, cell: str, ttype: str, rel: str, pin: str):
    groups = [t for t in lib.find("cell", cell).find("pin", pin).findall("timing")
              if rel in t.attrs["related_pin"].split() and t.attrs.get("timing_type", "combinational") == ttype]
    assert len(groups) == 1, f"{cell}: {len(groups)} {ttype} groups {rel}->{pin}"
    return groups[0]


def entry_at(lib, timing, kind: str, rel: str, pin: str, at: str, pf: float = 1.0, ns: float = 1.0):
    """(entry, problem or None) of table `kind` where the comment's coordinates place it; pf and
    ns are the library's units in pF and ns."""
    group = timing.find(kind)
    index_1, index_2, values = libread.table(group, lib)
    tmpl = lib.find("lu_table_template", group.name)
    claimed = {(p, what): float(v) / (pf if unit == "pF" else ns) for p, what, v, unit in COORD.findall(at)}
    pos = []
    for axis, index in ((1, index_1), (2, index_2)):
        if not index:
            continue
        who, what, stated = ROLE[tmpl.attrs[f"variable_{axis}"]]
        key = (rel if who == "rel" else pin, what)
        if key not in claimed:
            return None, f"{kind} of {rel}->{pin}: the comment gives no {key[0]} {what}"
        value = claimed.pop(key)
        near = [k for k, x in enumerate(index) if math.isclose(x, value, rel_tol=1e-3)]
        if len(near) != 1:
            return None, f"{kind} of {rel}->{pin}: {key[0]} {what} is not one point of index_{axis}"
        if near[0] != stated:
            return None, f"{kind} of {rel}->{pin}: index_{axis} position {near[0]}, not the stated {stated}"
        pos.append(near[0])
    if claimed:
        return None, f"{kind} of {rel}->{pin}: the comment gives {sorted(claimed)}, which the table has not"
    if not pos:
        if at != "its one entry (scalar)":
            return None, f"{kind} of {rel}->{pin}: a scalar table, but the comment says {at!r}"
        return values[0][0], None
    return values[pos[0]][pos[1] if len(pos) > 1 else 0], None


def check(text: str, cell: str, lib_path: Path = LIB, pf: float = 1.0, ns: float = 1.0) -> list[str]:
    """Every problem of a generated model's specify block; [] for a good one."""
    lib = libread.read(lib_path)
    problems, seen = [], set()
    for line in block(text):
        m = LINE.match(line)
        if not m:
            problems.append(f"a specify line without its comment: {line!r}")
            continue
        stmt = m["stmt"]
        if not (SIGNOFF_PATH.match(stmt) or SIGNOFF_CHECK.match(stmt) or stmt.startswith("$width(")):
            problems.append(f"signoff's pattern does not read {stmt!r}")
        form = next((f for f, rx in STMT.items() if rx.match(stmt)), None)
        if form is None:
            problems.append(f"not a form the writer writes: {stmt!r}")
            continue
        printed = [float(v) for v in STMT[form].match(stmt).groups()]
        if (form == "setuphold") != bool(m["larger"]):
            problems.append(f"{stmt}: 'each the larger of rise and fall' belongs to $setuphold, and only there")
        rel, pin = (m["rel"], m["pin"]) if m["on"] is None else (m["on"], m["on"])
        srcs = [s.split() for s in m["srcs"].split(", ")]
        want = {"path": [["cell_rise"], ["cell_fall"]], "setuphold": [["setup_"], ["hold_"]],
                "width": [["rise_constraint" if "posedge" in stmt else "fall_constraint"]]}[form]
        if len(srcs) != len(printed) or any(not any(w in " ".join(s) for w in ws) for s, ws in zip(srcs, want)):
            problems.append(f"{stmt}: its comment's tables {m['srcs']!r} are not in its values' order")
            continue
        for (ttype, kind), value in zip(srcs, printed):
            timing = timing_of(lib, cell, ttype, rel, pin)
            seen.add((ttype, rel, pin))
            entry, problem = entry_at(lib, timing, kind, rel, pin, m["at"], pf, ns)
            if problem:
                problems.append(problem)
                continue
            if abs(value - round(entry * ns, 3)) > 1e-9:
                problems.append(f"{ttype} {kind} of {rel}->{pin}: printed {value}, table entry {entry * ns:.5f}")
            if form == "setuphold":
                other = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}[kind]
                other_entry, _ = entry_at(lib, timing, other, rel, pin, m["at"], pf, ns)
                if other_entry > entry:
                    problems.append(f"{ttype} of {rel}->{pin}: took {kind}, but {other} is larger")
    cellg = lib.find("cell", cell)
    arcs = {(t.attrs.get("timing_type", "combinational"), r, p.name)
            for p in cellg.findall("pin") for t in p.findall("timing") for r in t.attrs["related_pin"].split()}
    if arcs != seen:
        problems.append(f"arcs in Liberty but not in specify: {sorted(arcs - seen)}; "
                        f"in specify but not in Liberty: {sorted(seen - arcs)}")
    return problems


# generated models against their tables

@pytest.mark.parametrize("cell", CELLS)
def test_each_value_is_the_entry_its_comment_names(cell):
    text = specify.generate(LIB, cell, source(cell))
    assert check(text, cell) == []


def test_retention_flop_lines():
    """Worked by hand from the tables: CLK->Q values[2][3] of its cell_rise (0.3 + 0.04*2 +
    0.007*3 + 0.00037) and cell_fall; at position (0, 1), setup takes rise_constraint
    (0.12037 > 0.09037) and hold fall_constraint (-0.03963 > -0.06963)."""
    lines = [line.split("  //")[0].strip() for line in block(specify.generate(LIB, FLOP, source(FLOP)))]
    assert lines == [
        "(posedge CLK => (Q : D)) = (0.401, 0.355);",
        "(posedge RESTORE => (Q : RESTORE)) = (0.298, 0.314);",
        "$setuphold(posedge CLK, D, 0.120, -0.040);",
        "$width(posedge CLK, 0.170);",
        "$width(negedge CLK, 0.215);",
    ]


def test_flop_with_ff_group_takes_its_polarity():
    """specify_dff: setup takes fall_constraint (0.12037 > 0.11037), hold rise_constraint
    (-0.04963 > -0.05963): the other order of the retention flop's."""
    lines = [line.split("  //")[0].strip() for line in block(specify.generate(LIB, DFF, source(DFF)))]
    assert lines == ["(posedge CLK => (Q : D)) = (0.344, 0.308);", "$setuphold(posedge CLK, D, 0.120, -0.050);"]


def test_combinational_senses_and_a_load_first_template():
    """C's tables are written load first: the entry is values[3][2] (0.17 + 0.006*3 + 0.03*2 +
    0.00037 = 0.248); values[2][3], read as if slew first, would be 0.272."""
    lines = [line.split("  //")[0].strip() for line in block(specify.generate(LIB, GATE, source(GATE)))]
    assert lines == ["(A => X) = (0.162, 0.178);", "(B => X) = (0.209, 0.129);", "(C => X) = (0.248, 0.256);"]
    assert specify.generate(LIB, SWITCH, source(SWITCH)).count("(SLEEP => SLEEPOUT) = (0.187, 1.043);") == 1


def test_comment_names_table_arc_and_point():
    lines = block(specify.generate(LIB, FLOP, source(FLOP)))
    assert lines[0].endswith("// rising_edge cell_rise, rising_edge cell_fall of CLK->Q "
                             "at CLK slew 0.05313 ns, Q load 0.009002 pF")
    assert lines[2].endswith("// setup_rising rise_constraint, hold_rising fall_constraint of CLK->D "
                             "(each the larger of rise and fall) at CLK slew 0.01 ns, D slew 0.5 ns")
    assert lines[3].endswith("// min_pulse_width rise_constraint on CLK at CLK slew 0.01 ns")


def test_header_then_source_then_block():
    text = specify.generate(LIB, FLOP, source(FLOP))
    head = text.splitlines()[:2]
    assert head[0] == (f"// Generated by rekeep.charz.specify from {source(FLOP)} and {LIB}; "
                       "edit those, not this file.")
    assert "library specify_cells_tt_025C_1v80 (operating conditions tt_025C_1v80)" in head[1]
    assert (f"delays at input slew position {DELAY_POINT[0]} and load position {DELAY_POINT[1]}, constraints "
            f"at related pin slew position {CONSTRAINT_POINT[0]} and constrained pin slew position "
            f"{CONSTRAINT_POINT[1]} (0-based)") in head[1]
    lines = text.splitlines(keepends=True)
    start, end = lines.index("  specify\n"), lines.index("  endspecify\n")
    assert lines[end + 1] == "endmodule\n"
    assert "".join(lines[2:start] + lines[end + 1:]) == source(FLOP).read_text()


def test_cell_without_arcs_gets_header_only():
    text = specify.generate(LIB, TAP, source(TAP))
    head, rest = text.splitlines(keepends=True)[:2], text.splitlines(keepends=True)[2:]
    assert head[0].startswith("// Generated by rekeep.charz.specify from ")
    assert head[1] == (f"// No timing arcs for {TAP} in library specify_cells_tt_025C_1v80 "
                       "(operating conditions tt_025C_1v80), so no specify block.\n")
    assert "".join(rest) == source(TAP).read_text()
    assert "specify" not in "".join(rest)


def test_points_lie_off_the_diagonal():
    """Else a table read transposed would give the same entry and no test could see it."""
    assert DELAY_POINT[0] != DELAY_POINT[1] and CONSTRAINT_POINT[0] != CONSTRAINT_POINT[1]


# planted errors the checker must catch

def flop_text() -> str:
    return specify.generate(LIB, FLOP, source(FLOP))


def test_checker_catches_swapped_rise_and_fall():
    text = flop_text().replace("(posedge CLK => (Q : D)) = (0.401, 0.355);", "(posedge CLK => (Q : D)) = (0.355, 0.401);")
    assert check(text, FLOP) == ["rising_edge cell_rise of CLK->Q: printed 0.355, table entry 0.40137",
                                 "rising_edge cell_fall of CLK->Q: printed 0.401, table entry 0.35537"]


def test_checker_catches_a_transposed_table():
    # values[3][2] of CLK->Q cell_rise (0.3 + 0.04*3 + 0.007*2 + 0.00037) where [2][3] is claimed
    text = flop_text().replace("= (0.401, 0.355);", "= (0.434, 0.355);")
    assert check(text, FLOP) == ["rising_edge cell_rise of CLK->Q: printed 0.434, table entry 0.40137"]


def test_checker_catches_a_swapped_index():
    # the entry and the comment agree, at slew position 3 and load position 2: not the point
    text = flop_text().replace("= (0.401, 0.355);  // rising_edge cell_rise, rising_edge cell_fall of CLK->Q "
                               "at CLK slew 0.05313 ns, Q load 0.009002 pF",
                               "= (0.434, 0.380);  // rising_edge cell_rise, rising_edge cell_fall of CLK->Q "
                               "at CLK slew 0.1225 ns, Q load 0.003435 pF")
    assert check(text, FLOP) == [
        f"cell_rise of CLK->Q: index_1 position 3, not the stated {DELAY_POINT[0]}",
        f"cell_fall of CLK->Q: index_1 position 3, not the stated {DELAY_POINT[0]}"]


def test_checker_catches_a_template_read_the_wrong_way():
    text = specify.generate(LIB, GATE, source(GATE)).replace("(C => X) = (0.248, 0.256);", "(C => X) = (0.272, 0.256);")
    assert check(text, GATE) == ["combinational cell_rise of C->X: printed 0.272, table entry 0.24837"]


def test_checker_catches_swapped_setup_and_hold_and_the_smaller_constraint():
    swapped = flop_text().replace("$setuphold(posedge CLK, D, 0.120, -0.040);", "$setuphold(posedge CLK, D, -0.040, 0.120);")
    assert check(swapped, FLOP) == ["setup_rising rise_constraint of CLK->D: printed -0.04, table entry 0.12037",
                                    "hold_rising fall_constraint of CLK->D: printed 0.12, table entry -0.03963"]
    # setup's fall_constraint (0.09037) claimed where rise_constraint (0.12037) is larger
    smaller = flop_text().replace("$setuphold(posedge CLK, D, 0.120, -0.040);  // setup_rising rise_constraint",
                                  "$setuphold(posedge CLK, D, 0.090, -0.040);  // setup_rising fall_constraint")
    assert check(smaller, FLOP) == ["setup_rising of CLK->D: took fall_constraint, but rise_constraint is larger"]


def test_checker_catches_swapped_pulse_widths_and_a_missing_arc():
    text = flop_text()
    swapped = text.replace("$width(posedge CLK, 0.170);", "$width(posedge CLK, 0.215);")
    assert check(swapped, FLOP) == ["min_pulse_width rise_constraint of CLK->CLK: printed 0.215, table entry 0.17037"]
    dropped = "\n".join(line for line in text.splitlines() if "RESTORE =>" not in line)
    assert check(dropped, FLOP) == ["arcs in Liberty but not in specify: [('rising_edge', 'RESTORE', 'Q')]; "
                                    "in specify but not in Liberty: []"]


# tables at the point's limits

TABLE = re.compile(r'(?P<head>(?:cell_rise|cell_fall|rise_constraint|fall_constraint) \("\w+"\) \{\n)'
                   r'(?P<body>.*?)(?P<tail>\n\s*\})', re.S)


def cut(body: str, axis: int, n: int) -> str:
    """A table's text with only the first n points of index_{axis}."""
    def first(nums: str) -> str:
        return ", ".join(nums.split(", ")[:n])
    body = re.sub(rf'index_{axis} \("([^"]*)"\)', lambda m: f'index_{axis} ("{first(m[1])}")', body)
    rows = re.search(r'values \((.*)\);', body, re.S)
    strings = re.findall(r'"([^"]*)"', rows[1])
    one_d = "index_2" not in body
    if axis == 1 and not one_d:
        strings = strings[:n]
    else:
        strings = [first(s) for s in strings]
    return body[:rows.start()] + "values (" + ", ".join(f'"{s}"' for s in strings) + ");" + body[rows.end():]


def cut_cell(tmp_path, cell: str, axis: int, n: int, kinds=("cell_",)) -> Path:
    """The test library with the cell's tables of these kinds cut to n points of index_{axis}."""
    text = lib_text()
    start, end = section(text, cell)
    part = TABLE.sub(lambda m: m["head"] + cut(m["body"], axis, n) + m["tail"]
                     if m["head"].startswith(kinds) else m[0], text[start:end])
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + part + text[end:])
    return path


@pytest.mark.parametrize("axis, enough", [(1, DELAY_POINT[0] + 1), (2, DELAY_POINT[1] + 1)])
def test_delay_table_just_big_enough_and_one_short(tmp_path, axis, enough):
    lib = cut_cell(tmp_path, SWITCH, axis, enough)
    text = specify.generate(lib, SWITCH, source(SWITCH))
    assert check(text, SWITCH, lib) == []
    lib = cut_cell(tmp_path, SWITCH, axis, enough - 1)
    var = {1: "input_net_transition", 2: "total_output_net_capacitance"}[axis]
    with pytest.raises(SpecifyError, match=rf"index_{axis} \({var}\) has {enough - 1} points; "
                                           rf"the delay point takes position {enough - 1} \(0-based\)"):
        specify.generate(lib, SWITCH, source(SWITCH))


def test_constraint_table_just_big_enough_and_one_short(tmp_path):
    enough = CONSTRAINT_POINT[1] + 1
    lib = cut_cell(tmp_path, DFF, 2, enough, ("rise_constraint", "fall_constraint"))
    assert check(specify.generate(lib, DFF, source(DFF)), DFF, lib) == []
    lib = cut_cell(tmp_path, DFF, 2, enough - 1, ("rise_constraint", "fall_constraint"))
    with pytest.raises(SpecifyError, match=rf"index_2 \(constrained_pin_transition\) has {enough - 1} points; "
                                           rf"the constraint point takes position {enough - 1}"):
        specify.generate(lib, DFF, source(DFF))


def test_scalar_tables_give_their_one_entry(tmp_path):
    text = lib_text()
    start, end = section(text, SWITCH)
    part = text[start:end]
    for kind, value in (("cell_rise", "0.5123"), ("cell_fall", "0.6347")):
        part = re.sub(rf'{kind} \("del_7x7"\) \{{.*?\n\s*\}}', f'{kind} (scalar) {{ values ("{value}"); }}', part,
                      count=1, flags=re.S)
    path = tmp_path / "scalar.lib"
    path.write_text(text[:start] + part + text[end:])
    text = specify.generate(path, SWITCH, source(SWITCH))
    assert ("(SLEEP => SLEEPOUT) = (0.512, 0.635);  // combinational cell_rise, combinational cell_fall "
            "of SLEEP->SLEEPOUT at its one entry (scalar)") in text
    assert check(text, SWITCH, path) == []


# units

def test_load_unit_ff_and_time_unit_ps(tmp_path):
    path = edited_lib(tmp_path, 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    text = specify.generate(path, SWITCH, source(SWITCH))
    assert "SLEEPOUT load 9.002e-06 pF" in text
    assert check(text, SWITCH, path, pf=1e-3) == []
    path = edited_lib(tmp_path, 'time_unit : "1ns";', 'time_unit : "100ps";')
    text = specify.generate(path, SWITCH, source(SWITCH))
    assert "(SLEEP => SLEEPOUT) = (0.019, 0.104);" in text
    assert check(text, SWITCH, path, ns=0.1) == []


@pytest.mark.parametrize("old, new, message", [
    ('  time_unit : "1ns";\n', "", "time_unit None is missing"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit '1 fortnight' is missing or not"),
    ('  capacitive_load_unit (1, "pf");\n', "", "capacitive_load_unit None is missing"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "nf");', "capacitive_load_unit .* is missing or not"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (one, "pf");', "'one' is not a number"),
])
def test_missing_or_garbled_units_fail(tmp_path, old, new, message):
    with pytest.raises(SpecifyError, match=message):
        specify.generate(edited_lib(tmp_path, old, new), SWITCH, source(SWITCH))


# missing and garbled input

def test_missing_cell_fails():
    with pytest.raises(SpecifyError, match=f"library specify_cells_tt_025C_1v80 has no cell sky130_rk_sc_hd__absent"):
        specify.generate(LIB, "sky130_rk_sc_hd__absent", source(TAP))


def test_missing_table_fails(tmp_path):
    text = lib_text()
    start, end = section(text, SWITCH)
    fall = re.search(r"\n\s*cell_fall \(.*?\n\s*\}", text[start:end], re.S)
    path = tmp_path / "edited.lib"
    path.write_text(text[:start + fall.start()] + text[start + fall.end():])
    with pytest.raises(SpecifyError, match=r"edited\.lib:\d+: combinational SLEEP->SLEEPOUT has no cell_fall table"):
        specify.generate(path, SWITCH, source(SWITCH))


def test_table_not_matching_its_index_fails(tmp_path):
    text = lib_text()
    start, end = section(text, SWITCH)
    # the last row of SLEEPOUT's cell_rise dropped: 6 rows for 7 index_1 points
    part = re.sub(r'(values \((?:"[^"]*", \\\n\s*){5}"[^"]*"), \\\n\s*"[^"]*"\);', r"\1);", text[start:end], count=1)
    assert part != text[start:end]
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + part + text[end:])
    with pytest.raises(SpecifyError, match=r"7 x 7 index points, but the values are 6 rows .*"
                                           r"\(combinational cell_rise of SLEEP->SLEEPOUT\)"):
        specify.generate(path, SWITCH, source(SWITCH))


@pytest.mark.parametrize("old, new, marker, message", [
    ('      function : "SLEEP";', '      function : "SLEEP"', 'function : "SLEEP"',
     "function: expected ';' after its value on its line"),
    ('      function : "SLEEP";', '      function : "SLEEP";\n    }', None, "'}' closes no group"),
])
def test_garbled_liberty_fails_naming_the_line(tmp_path, capsys, old, new, marker, message):
    path = edited_lib(tmp_path, old, new)
    text = path.read_text()
    # a brace too many is seen where the library's own '}' closes nothing: the last line
    line = text[:text.index(marker)].count("\n") + 1 if marker else text.rstrip().count("\n") + 1
    out = tmp_path / "out.v"
    assert specify.main(["--lib", str(path), "--cell", SWITCH, str(source(SWITCH)), str(out)]) == 1
    assert capsys.readouterr().err == f"error: {path}:{line}: {message}\n"
    assert not out.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    out = tmp_path / "out.v"
    assert specify.main(["--lib", str(tmp_path / "absent.lib"), "--cell", SWITCH, str(source(SWITCH)), str(out)]) == 1
    assert "absent.lib: no such Liberty file" in capsys.readouterr().err
    assert not out.exists()


# Each edit applies to the first place its text is in, and rdfxtp_1 is the library's first cell.
@pytest.mark.parametrize("cell, old, new, message", [
    (FLOP, 'timing_type : "min_pulse_width";', 'timing_type : "recovery_rising";',
     "timing_type recovery_rising is not taken \\(taken: combinational, rising_edge"),
    (SWITCH, '      timing () {\n        related_pin : "SLEEP";\n',
     '      timing () {\n        related_pin : "SLEEP";\n        when : "KAPWR";\n', "conditional arcs are not taken"),
    (SWITCH, '        related_pin : "SLEEP";\n', "", "has no related_pin"),
    (FLOP, 'timing_type : "hold_rising";', 'timing_type : "hold_falling";',
     "setup_rising of D to CLK has no hold_rising to pair with"),
    (SWITCH, '        timing_sense : "positive_unate";\n', "", "SLEEP->SLEEPOUT has timing_sense None"),
    (SWITCH, 'timing_sense : "positive_unate";', 'timing_sense : "positive";',
     "SLEEP->SLEEPOUT has timing_sense 'positive'"),
    (SWITCH, 'pin ("SLEEPOUT")', 'pin ("SLEEP_OUT")', "path destination SLEEP_OUT is not an output or inout port"),
    (SWITCH, 'variable_2 : "total_output_net_capacitance";', 'variable_2 : "output_net_length";',
     "variable_2 of template 'del_7x7' is 'output_net_length', which is no index"),
    (FLOP, 'cell_fall ("del_7x7") {', 'cell_fall ("del_9x9") {', "names template 'del_9x9'"),
])
def test_arcs_it_does_not_take_fail(tmp_path, cell, old, new, message):
    with pytest.raises(SpecifyError, match=message):
        specify.generate(edited_lib(tmp_path, old, new), cell, source(cell))


def test_arc_given_twice_fails(tmp_path):
    text = lib_text()
    start, end = section(text, SWITCH)
    timing = re.search(r"      timing \(\) \{.*?\n      \}\n", text[start:end], re.S)[0]
    path = edited_lib(tmp_path, timing, timing + timing)
    with pytest.raises(SpecifyError, match="combinational SLEEP->SLEEPOUT is given twice"):
        specify.generate(path, SWITCH, source(SWITCH))


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("`timescale 1ns / 1ps\n", ""), "no `timescale 1ns / 1ps"),
    (lambda t: t.replace("`timescale 1ns / 1ps", "`timescale 1ps / 1ps"), "no `timescale 1ns / 1ps"),
    (lambda t: t.replace("endmodule\n", "endmodule\nmodule extra; endmodule\n"), "expected one module"),
    (lambda t: t.replace("module specify_gate", "module other_gate"), r"expected one module, specify_gate, found \['other_gate'\]"),
    (lambda t: t.replace("endmodule\n", "  specify\n  endspecify\nendmodule\n"), "already has a specify block"),
    (lambda t: t.replace("endmodule\n", ""), "expected one endmodule line, found 0"),
    (lambda t: t.replace("  input  C;\n", ""), "path source C is not an input or inout port"),
])
def test_source_it_cannot_take_fails(tmp_path, edit, message):
    src = tmp_path / "specify_gate.v"
    src.write_text(edit(source(GATE).read_text()))
    assert src.read_text() != source(GATE).read_text()
    with pytest.raises(SpecifyError, match=message):
        specify.generate(LIB, GATE, src)


def test_missing_source_fails(tmp_path):
    with pytest.raises(SpecifyError, match="absent.v: no such Verilog file"):
        specify.generate(LIB, GATE, tmp_path / "absent.v")


# the command line

def test_cli_writes_the_model(tmp_path):
    out = tmp_path / "verilog" / f"{FLOP}.v"
    assert specify.main(["--lib", str(LIB), "--cell", FLOP, str(source(FLOP)), str(out)]) == 0
    assert out.read_text() == specify.generate(LIB, FLOP, source(FLOP))


# Icarus compile and simulation

def icarus() -> None:
    for tool in ("iverilog", "vvp"):
        require(tool, " (Icarus Verilog)")


def write_models(tmp_path) -> dict[str, Path]:
    paths = {}
    for cell in CELLS:
        paths[cell] = tmp_path / f"{cell}.v"
        paths[cell].write_text(specify.generate(LIB, cell, source(cell)))
    return paths


@pytest.mark.parametrize("flags", [["-g2012"], ["-g2012", "-gspecify"]])
def test_models_compile_with_icarus(tmp_path, flags):
    icarus()
    for cell, path in write_models(tmp_path).items():
        run = subprocess.run(["iverilog", *flags, "-o", "/dev/null", str(path)], capture_output=True, text=True)
        assert run.returncode == 0, f"{cell}: {run.stdout}{run.stderr}"
        assert "error" not in (run.stdout + run.stderr).lower(), f"{cell}: {run.stdout}{run.stderr}"


def test_icarus_simulates_the_stated_delays(tmp_path):
    icarus()
    models = write_models(tmp_path)
    sim = tmp_path / "tb.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(sim), str(CASES / "specify_tb.v"),
                          str(models[FLOP]), str(models[SWITCH])], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    got = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", run.stdout, re.M))
    assert got == {"sleep_sleepout_rise_ns": "0.187", "sleep_sleepout_fall_ns": "1.043",
                   "clk_q_rise_ns": "0.401", "clk_q_fall_ns": "0.355",
                   "restore_q_fall_ns": "0.314", "restore_q_rise_ns": "0.298"}, run.stdout
