"""Results table of the built cells."""
from __future__ import annotations

import hashlib
import json
import re
import sys
from pathlib import Path

REPORT = Path("build/signoff/rekeep/report.json")


class ReportError(RuntimeError):
    pass


def lef_facts(path: Path) -> tuple[float, float, list[str]]:
    if not path.is_file():
        raise ReportError(f"no LEF at {path}")
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not size:
        raise ReportError(f"{path}: no SIZE line")
    pins = re.findall(r"^\s*PIN\s+(\S+)", text, re.M)
    return float(size.group(1)), float(size.group(2)), pins


def devices(path: Path) -> int:
    if not path.is_file():
        raise ReportError(f"no schematic at {path}")
    return sum(1 for line in path.read_text().splitlines()
               if line[:1].upper() == "X" and "sky130_fd_pr__" in line)


def signoff_figures(path: Path = REPORT) -> tuple[dict, dict]:
    """(figures, inputs) of a signoff report, both empty when there is none."""
    if not path.is_file():
        return {}, {}
    data = json.loads(path.read_text())
    figures = data.get("figures", {})
    inputs = data.get("inputs", {})
    if not isinstance(figures, dict):
        raise ReportError(f"{path}: 'figures' is not a table")
    if not isinstance(inputs, dict):
        raise ReportError(f"{path}: 'inputs' is not a table")
    return figures, inputs


def judged(cell: str, inputs: dict) -> bool:
    """True when the signoff run judged the GDS that is built now.

    A GDS rebuilt after the run no longer matches the SHA-256 the report keeps, so its figures
    are shown as '-'.
    """
    gds = Path("build/gds") / f"{cell}.gds"
    want = inputs.get(str(gds))
    return bool(want) and gds.is_file() and hashlib.sha256(gds.read_bytes()).hexdigest() == want


def table(cells: list[str]) -> str:
    figs, inputs = signoff_figures()
    rows = [("cell", "sites", "width_um", "area_um2", "devices", "pins",
             "signoff_area_um2", "wiring_fF")]
    for cell in cells:
        w, h, pins = lef_facts(Path("build/lef") / f"{cell}.lef")
        n = devices(Path("cells") / cell / f"{cell}.spice")
        rows.append((cell, str(round(w / 0.46)), f"{w:.2f}", f"{w * h:.4f}", str(n),
                     " ".join(pins), *(figure(figs.get(f"{cell}.{k}")) if judged(cell, inputs)
                                       else "-" for k in ("area_um2", "wiring_fF"))))
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(c.ljust(widths[i]) for i, c in enumerate(r)) for r in rows)


def figure(value) -> str:
    """A signoff figure as the table shows it: five significant digits, '-' where absent."""
    if value is None:
        return "-"
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def main(argv=None) -> int:
    cells = list(argv if argv is not None else sys.argv[1:])
    if not cells:
        print("error: name at least one cell", file=sys.stderr)
        return 1
    try:
        print(table(cells))
    except (ReportError, json.JSONDecodeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
