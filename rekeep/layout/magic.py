"""Magic batch run: .mag to GDS and LEF."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from rekeep.layout.lefpins import LefError, met1_pins

# Magic's messages for an unreadable .mag or a failed command
_ERRORS = re.compile(r"(?i)(^error|: error|unexpected|bad (rect|tile|layer)|"
                     r"unknown layer|unrecognized layer|format error|couldn't|"
                     r"could not|not a magic|expected|invalid|can't|cannot)")
_TIMEOUT_S = 300


class MagicError(RuntimeError):
    """Magic could not read or write a cell."""


def rcfile() -> Path:
    """The kit's sky130A.magicrc under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def check_mag(path: Path) -> str:
    """The cell name of a readable .mag; raises MagicError naming the cause."""
    cell = path.stem
    if not path.is_file():
        raise MagicError(f"{cell}: no layout at {path}")
    head = path.read_text(errors="replace").splitlines()[:3]
    if len(head) < 3 or head[0] != "magic" or head[1] != "tech sky130A" \
            or not head[2].startswith("magscale"):
        raise MagicError(f"{cell}: {path} is not a sky130A .mag (header {head!r})")
    return cell


def script(cell: str, magdir: Path, gds: Path | None, lef: Path | None) -> str:
    """The Magic Tcl that loads the cell, counts its DRC errors and writes GDS and LEF."""
    lines = [
        # load the cell
        f"addpath {magdir}",
        f"load {cell} -silent",
        f"if {{[lsearch [cellname list allcells] {cell}] < 0}} {{puts \"REKEEP_ERROR no cell {cell}\"; quit -noprompt}}",
        "select top cell",
        "puts \"REKEEP_BBOX [box values]\"",
        # count DRC errors by rule
        "drc style drc(full)",
        "drc euclidean on",
        "drc check",
        "drc catchup",
        "set n 0",
        "foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts \"REKEEP_DRC_WHY $why\"}",
        "puts \"REKEEP_DRC $n\"",
    ]

    # write the views
    if gds:
        lines += [f"gds write {gds}"]
    if lef:
        lines += [f"lef write {lef}"]
    lines += ["puts REKEEP_DONE", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run(mag: Path, gds_dir: Path | None = None, lef_dir: Path | None = None) -> int:
    """Run Magic on one .mag; returns Magic's DRC count.

    The count is a designer's aid; sign-off DRC, LVS and extraction are signoff's.
    """
    mag = Path(mag).resolve()
    cell = check_mag(mag)
    gds = lef = None
    if gds_dir:
        Path(gds_dir).mkdir(parents=True, exist_ok=True)
        gds = Path(gds_dir).resolve() / f"{cell}.gds"
    if lef_dir:
        Path(lef_dir).mkdir(parents=True, exist_ok=True)
        lef = Path(lef_dir).resolve() / f"{cell}.lef"

    # run Magic in a scratch folder
    with tempfile.TemporaryDirectory(prefix=f"magic_{cell}_") as work:
        tcl = Path(work) / "run.tcl"
        tcl.write_text(script(cell, mag.parent, gds, lef))
        try:
            proc = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl)],
                cwd=work, capture_output=True, text=True, timeout=_TIMEOUT_S,
                stdin=subprocess.DEVNULL)
        except FileNotFoundError as exc:
            raise MagicError(f"{cell}: magic is not installed ({exc})") from exc
        except subprocess.TimeoutExpired as exc:
            raise MagicError(f"{cell}: Magic did not finish in {_TIMEOUT_S} s") from exc

    # check its output
    out = proc.stdout + proc.stderr
    problems = [l for l in out.splitlines()
                if _ERRORS.search(l) and not l.startswith("REKEEP_DRC_WHY")]
    if "REKEEP_ERROR" in out or problems:
        raise MagicError(f"{cell}: Magic reported: " + "; ".join(problems or
                         [l for l in out.splitlines() if "REKEEP_ERROR" in l]))
    if proc.returncode != 0 or "REKEEP_DONE" not in out:
        raise MagicError(f"{cell}: Magic stopped (exit {proc.returncode}): {out[-400:]}")
    bbox = re.search(r"^REKEEP_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", out, re.M)
    if not bbox:
        raise MagicError(f"{cell}: Magic gave no bounding box")
    x0, y0, x1, y1 = (int(v) for v in bbox.groups())
    if x1 - x0 <= 1 or y1 - y0 <= 1:
        raise MagicError(f"{cell}: Magic read an empty cell from {mag}")
    count = re.search(r"^REKEEP_DRC (\d+)$", out, re.M)
    if not count:
        raise MagicError(f"{cell}: no DRC count in Magic's output")

    # check the written views
    for f in (gds, lef):
        if f and (not f.is_file() or f.stat().st_size == 0):
            raise MagicError(f"{cell}: Magic wrote no {f.name}")

    # move signal pins to met1 and add the generated-by line
    if lef:
        try:
            body = met1_pins(lef.read_text())
            # LEF readers warn at every read of this statement, obsolete since LEF 5.6
            body = re.sub(r"^[ \t]*NOWIREEXTENSIONATPIN .*\n", "", body, flags=re.M)
        except LefError as exc:
            raise MagicError(f"{cell}: {lef.name}: {exc}") from exc
        lef.write_text(f"# Generated by rekeep/layout/magic.py (Magic's lef write, then "
                       f"rekeep/layout/lefpins.py) from cells/{cell}/layout.py; do not edit.\n" + body)

    # report the DRC rules hit
    for line in out.splitlines():
        if line.startswith("REKEEP_DRC_WHY"):
            print(f"  {cell}: magic drc: {line[len('REKEEP_DRC_WHY '):]}")
    return int(count.group(1))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mag", type=Path)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--lef", type=Path)
    args = ap.parse_args(argv)
    try:
        n = run(args.mag, args.gds, args.lef)
    except MagicError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"magic_drc_count {args.mag.stem} = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
