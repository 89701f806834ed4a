"""Liberty reader tests."""
import os
from pathlib import Path

import pytest

from rekeep.charz import libread
from rekeep.charz.libread import LibertyError

CASES = Path(__file__).parent / "cases" / "charz"
SMALL = CASES / "libread_small.lib"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def small_text() -> str:
    return SMALL.read_text()


def edited(old: str, new: str, count: int = 1) -> str:
    """The small library with one stated edit; the edit must apply."""
    text = small_text()
    assert text.count(old) >= count, f"the edit's text {old!r} is not in {SMALL.name}"
    return text.replace(old, new, count)


def line_of(text: str, piece: str) -> int:
    return text[:text.index(piece)].count("\n") + 1


# what it reads

def test_library_group_and_attributes():
    lib = libread.read(SMALL)
    assert (lib.kind, lib.names, lib.name) == ("library", ["libread_small"], "libread_small")
    assert lib.attrs["time_unit"] == "1ns"                 # a string, unquoted
    assert lib.attrs["delay_model"] == "table_lookup"      # a word
    assert lib.attrs["default_max_transition"] == "1.5"
    assert lib.attrs["comment"] == "a string with ; and : and { in it"
    assert lib.complex[:2] == [("define", ["sim_opt", "timing", "string"]), ("technology", ["cmos"])]
    assert lib.values("capacitive_load_unit") == ["1.0", "pf"]
    assert lib.values("voltage_map") == ["VPWR", "1.8"]
    assert lib.values("nothing") is None
    assert lib.where == f"{SMALL}:3"


def test_groups_and_find():
    lib = libread.read(SMALL)
    assert [g.kind for g in lib.groups] == ["lu_table_template", "lu_table_template", "cell"]
    assert lib.find("lu_table_template", "mpw_3").attrs["variable_1"] == "related_pin_transition"
    assert lib.find("cell", "absent") is None
    assert lib.find("pin") is None                         # one level down only
    cell = lib.find("cell", "small_inv")
    assert [p.name for p in cell.findall("pin")] == ["A", "Y"]
    assert cell.find("ff").names == ["IQ", "IQ_N"]
    assert cell.find("pin", "Y").find("timing").names == []
    # pin Y, its direction, its function, then its timing group
    line = line_of(small_text(), 'pin ("Y")') + 3
    assert cell.find("pin", "Y").find("timing").where == f"{SMALL}:{line}"


def test_string_over_lines_joined():
    cell = libread.read(SMALL).find("cell", "small_inv")
    table = cell.find("statetable").attrs["table"]
    assert "\\" not in table and "\n" not in table
    assert table.split() == ["H", ":", "-", ":", "L,", "L", ":", "-", ":", "H"]


def test_table_2d_rows_are_index_1():
    lib = libread.read(SMALL)
    timing = lib.find("cell", "small_inv").find("pin", "Y").find("timing")
    i1, i2, values = libread.table(timing.find("cell_rise"), lib)
    assert i1 == [0.01, 0.1] and i2 == [0.001, 0.01, 0.1]
    assert values == [[0.011, 0.012, 0.013], [0.021, 0.022, 0.023]]
    assert values[1][0] == 0.021 and values[0][1] == 0.012   # unequal both ways: not transposed


def test_table_index_from_template():
    lib = libread.read(SMALL)
    timing = lib.find("cell", "small_inv").find("pin", "Y").find("timing")
    i1, i2, values = libread.table(timing.find("cell_fall"), lib)
    assert (i1, i2) == ([0.01, 0.1], [0.001, 0.01, 0.1])
    assert values == [[0.111, 0.112, 0.113], [0.121, 0.122, 0.123]]


def test_table_without_library_has_no_template_index():
    lib = libread.read(SMALL)
    fall = lib.find("cell", "small_inv").find("pin", "Y").find("timing").find("cell_fall")
    with pytest.raises(LibertyError, match="no index, so one value expected, found 6"):
        libread.table(fall)


def test_table_1d_and_scalar():
    lib = libread.read(SMALL)
    cell = lib.find("cell", "small_inv")
    rise = cell.find("pin", "A").find("timing").find("rise_constraint")
    assert libread.table(rise, lib) == ([0.01, 0.5, 1.5], [], [[0.11], [0.22], [0.33]])
    slew = cell.find("pin", "Y").find("timing").find("rise_transition")
    assert libread.table(slew, lib) == ([], [], [[0.05]])


# tables that do not fit their index

RISE_VALUES = '''values ("0.011, 0.012, 0.013", \\
                  "0.021, 0.022, 0.023");'''


def rise_table(text: str):
    lib = libread.parse(text, "edited.lib")
    return libread.table(lib.find("cell", "small_inv").find("pin", "Y").find("timing").find("cell_rise"), lib)


@pytest.mark.parametrize("values, message", [
    ('values ("0.011, 0.012, 0.013");', r"2 x 3 index points, but the values are 1 rows of \[3\]"),
    ('values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");',
     r"2 x 3 index points, but the values are 3 rows of \[3, 3, 3\]"),
    ('values ("0.011, 0.012", "0.021, 0.022, 0.023");', r"values are 2 rows of \[2, 3\]"),
    ('values ("0.011, 0.012, 0.013, 0.014", "0.021, 0.022, 0.023");', r"values are 2 rows of \[4, 3\]"),
    ('values ("0.011, 0.012, x", "0.021, 0.022, 0.023");', "not a list of numbers"),
    ('values ("", "0.021, 0.022, 0.023");', "no numbers"),
])
def test_table_size_or_number_wrong_fails(values, message):
    with pytest.raises(LibertyError, match=message):
        rise_table(edited(RISE_VALUES, values))


def test_table_without_values_fails():
    with pytest.raises(LibertyError, match="cell_rise: no values"):
        rise_table(edited(RISE_VALUES, ""))


@pytest.mark.parametrize("index", ['index_1 ("0.1, 0.01");', 'index_1 ("0.1, 0.1");'])
def test_index_that_does_not_rise_fails(index):
    with pytest.raises(LibertyError, match="index_1 does not rise"):
        rise_table(edited('index_1 ("0.01, 0.1");\n          index_2', index + "\n          index_2"))


def test_1d_table_one_value_short_or_over_fails():
    lib_ok = libread.parse(small_text(), "small.lib")
    assert len(libread.table(lib_ok.find("cell", "small_inv").find("pin", "A").find("timing")
                             .find("rise_constraint"), lib_ok)[2]) == 3
    for values in ('"0.11, 0.22"', '"0.11, 0.22, 0.33, 0.44"'):
        lib = libread.parse(edited('"0.11, 0.22, 0.33"', values), "edited.lib")
        rise = lib.find("cell", "small_inv").find("pin", "A").find("timing").find("rise_constraint")
        with pytest.raises(LibertyError, match="3 index_1 points, so one row of 3 values expected"):
            libread.table(rise, lib)


def test_unknown_template_fails():
    lib = libread.parse(edited('cell_fall (del_2x3)', 'cell_fall (del_9x9)'), "edited.lib")
    fall = lib.find("cell", "small_inv").find("pin", "Y").find("timing").find("cell_fall")
    with pytest.raises(LibertyError, match="names template 'del_9x9', which the library does not define"):
        libread.table(fall, lib)


# garbled files, each failing at its line

def test_group_never_closed_names_its_line():
    text = small_text().rstrip()
    assert text.endswith("\n  }\n}")
    with pytest.raises(LibertyError, match=r"edited\.lib:3: group library \(libread_small\) opened on line 3 "
                                           "is never closed"):
        libread.parse(text[:-1], "edited.lib")       # the library's '}' dropped


def test_brace_closing_nothing_names_its_line():
    text = small_text() + "}\n"
    with pytest.raises(LibertyError, match=rf"edited\.lib:{text.count(chr(10))}: '}}' closes no group"):
        libread.parse(text, "edited.lib")


def test_inner_brace_missing_names_the_group():
    # pin A's timing group loses its '}': pin A then closes at timing's '}', and so on up, so
    # the library is the group left open
    text = edited("          values (\"0.11, 0.22, 0.33\");\n        }\n      }\n",
                  "          values (\"0.11, 0.22, 0.33\");\n        }\n")
    with pytest.raises(LibertyError, match="opened on line 3 is never closed"):
        libread.parse(text, "edited.lib")


@pytest.mark.parametrize("old, new, marker, message", [
    ("    area : 3.75;", "    area : 3.75", "area", "area: expected ';' after its value on its line"),
    ("    area : 3.75;", "    area 3.75;", "area", "area: expected ':' or '\\(' after it, found '3.75'"),
    ("    area : 3.75;", "    area : ;", "area", "area: no value after ':'"),
    ("    area : 3.75;", "    : 3.75;", ": 3.75", "cannot read a statement starting with ':'"),
    ('  technology ("cmos");', '  technology ("cmos", );', "technology",
     "technology: expected a value in its parentheses"),
    ('  technology ("cmos");', '  technology ("cmos" "x");', "technology",
     "technology: expected ',' or '\\)' between its values"),
    ('  time_unit : "1ns";', '  time_unit : "1ns;', "time_unit", "a string that is not closed on its line"),
    ("\n}\n", "\n} /* open\n", "} /* open", "a comment that is never closed"),
    ("    area : 3.75;", "    area : 3.75;\n    area : 4;", "area : 4",
     "area is given twice in group cell \\(small_inv\\)"),
])
def test_garbled_statement_names_its_line(old, new, marker, message):
    text = edited(old, new)
    with pytest.raises(LibertyError, match=rf"^edited\.lib:{line_of(text, marker)}: {message}"):
        libread.parse(text, "edited.lib")


def test_value_joined_by_backslash_is_one_line():
    text = edited("    area : 3.75;", "    area : 3.75 \\\n      + 1;")
    assert libread.parse(text, "edited.lib").find("cell", "small_inv").attrs["area"] == "3.75 + 1"


def test_text_outside_the_library_fails():
    with pytest.raises(LibertyError, match="expected one library group and nothing else"):
        libread.parse(small_text() + "stray : 1;\n", "edited.lib")
    with pytest.raises(LibertyError, match="found 2 library group"):
        libread.parse(small_text() + small_text(), "edited.lib")
    with pytest.raises(LibertyError, match="found 0 library group"):
        libread.parse('cell (x) { area : 1; }\n', "edited.lib")


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.lib").write_text("/* nothing but a comment */\n\n")
    with pytest.raises(LibertyError, match="empty.lib: empty"):
        libread.read(tmp_path / "empty.lib")
    with pytest.raises(LibertyError, match="absent.lib: no such Liberty file"):
        libread.read(tmp_path / "absent.lib")
    (tmp_path / "binary.lib").write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(LibertyError, match="binary.lib: cannot read"):
        libread.read(tmp_path / "binary.lib")


# the kit's library, read in place

def test_kit_tt_library_read_whole():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_LIB).is_file():
        pytest.fail(f"the kit's library $PDK_ROOT/{KIT_LIB} is not there (PDK_ROOT={root!r})")
    lib = libread.read(Path(root) / KIT_LIB)
    assert lib.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(lib.findall("cell")) == 428
    assert lib.values("capacitive_load_unit") == ["1.0000000000", "pf"]
    cell = lib.find("cell", "sky130_fd_sc_hd__dfxtp_1")
    q = cell.find("pin", "Q").find("timing")
    assert q.attrs["timing_type"] == "rising_edge" and q.attrs["related_pin"] == "CLK"
    i1, i2, values = libread.table(q.find("cell_rise"), lib)
    assert len(i1) == len(i2) == 7 and all(len(row) == 7 for row in values)
    assert (i1[2], i2[2], values[0][2]) == (0.0531329, 0.00343455, 0.2912889)
    pulse = cell.find("pin", "CLK").find("timing")
    assert libread.table(pulse.find("fall_constraint"), lib) == (
        [0.01, 0.5, 1.5], [], [[0.2082325], [0.8333333], [2.5]])
    setup = [t for t in cell.find("pin", "D").findall("timing") if t.attrs["timing_type"] == "setup_rising"]
    assert len(setup) == 1
    i1, i2, values = libread.table(setup[0].find("fall_constraint"), lib)
    assert (i1, i2, values[0][0]) == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], 0.1033184)
