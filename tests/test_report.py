"""Results table tests."""
import shutil
from pathlib import Path

import pytest

from rekeep import report
from rekeep.report import ReportError

CASES = Path(__file__).parent / "cases"


def test_lef_with_size():
    w, h, pins = report.lef_facts(CASES / "report_size.lef")
    assert (w, h) == (0.92, 2.72)
    assert pins == ["A", "VGND", "VPWR"]


def test_lef_without_size_fails():
    with pytest.raises(ReportError, match="no SIZE line"):
        report.lef_facts(CASES / "report_nosize.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ReportError, match="no LEF"):
        report.lef_facts(tmp_path / "absent.lef")


def test_figures_not_a_table_fails():
    with pytest.raises(ReportError, match="not a table"):
        report.signoff_figures(CASES / "report_figures_list.json")


# the GDS whose SHA-256 tests/cases/report_figures.json records as judged
GDS = b"report_size gds\n"


def layout(tmp_path, lef, figures=None):
    """A build tree in tmp_path holding one cell, report_size, with the given LEF."""
    (tmp_path / "build/lef").mkdir(parents=True)
    (tmp_path / "cells/report_size").mkdir(parents=True)
    shutil.copy(CASES / lef, tmp_path / "build/lef/report_size.lef")
    shutil.copy(CASES / "report_size.spice", tmp_path / "cells/report_size/report_size.spice")
    (tmp_path / "build/gds").mkdir()
    (tmp_path / "build/gds/report_size.gds").write_bytes(GDS)
    if figures:
        dest = tmp_path / report.REPORT
        dest.parent.mkdir(parents=True)
        shutil.copy(CASES / figures, dest)


def test_table_row(tmp_path, monkeypatch, capsys):
    layout(tmp_path, "report_size.lef", "report_figures.json")
    monkeypatch.chdir(tmp_path)
    assert report.main(["report_size"]) == 0
    row = capsys.readouterr().out.splitlines()[1].split()
    assert row == ["report_size", "2", "0.92", "2.5024", "2", "A", "VGND", "VPWR", "2.5024", "0.41"]


def test_stale_figures_not_shown(tmp_path, monkeypatch, capsys):
    """A GDS built after the signoff run gets no signoff figures."""
    layout(tmp_path, "report_size.lef", "report_figures.json")
    (tmp_path / "build/gds/report_size.gds").write_bytes(GDS + b"changed\n")
    monkeypatch.chdir(tmp_path)
    assert report.main(["report_size"]) == 0
    assert capsys.readouterr().out.splitlines()[1].split()[-2:] == ["-", "-"]


def test_inputs_not_a_table_fails(tmp_path):
    bad = tmp_path / "report.json"
    bad.write_text('{"figures": {}, "inputs": ["build/gds/x.gds"]}')
    with pytest.raises(ReportError, match="'inputs' is not a table"):
        report.signoff_figures(bad)


@pytest.mark.parametrize("lef,figures,cause", [
    ("report_nosize.lef", None, "no SIZE line"),
    (None, None, "no LEF"),
    ("report_size.lef", "report_figures_list.json", "not a table"),
])
def test_main_fails(tmp_path, monkeypatch, capsys, lef, figures, cause):
    layout(tmp_path, lef or "report_size.lef", figures)
    if lef is None:
        (tmp_path / "build/lef/report_size.lef").unlink()
    monkeypatch.chdir(tmp_path)
    assert report.main(["report_size"]) == 1
    assert cause in capsys.readouterr().err


@pytest.mark.parametrize("value,shown", [
    (21.46345000000001, "21.463"), (0.55828, "0.55828"), (42.5408, "42.541"), (None, "-"), (40, "40"),
])
def test_figure_rounding(value, shown):
    assert report.figure(value) == shown
