"""Run decks: each in its own folder under build/charz/, as one ngspice process with one
thread, a pool of `nproc` of them at a time; read the `name = value` lines they print."""
from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

# `name = value`, as meas and echo print it; an integ meas adds its window (from= .. to= ..)
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$")


class RunError(RuntimeError):
    pass


def values(text: str, source: str = "the log") -> dict:
    """{name: float} of every `name = value` line. A value that is not a finite number
    fails: ngspice prints such lines only for figures, so a garbled one is never skipped."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            raise RunError(f"{source}: cannot read the value of {line.strip()!r}") from None
        if not math.isfinite(number):
            raise RunError(f"{source}: {line.strip()!r} is not a finite number")
        found[match[1]] = number
    return found


@dataclasses.dataclass
class Result:
    folder: Path
    values: dict
    cpu_s: float


def run(deck_text: str, folder: Path) -> Result:
    """ngspice -b in the folder; fails when ngspice exits non-zero or reports an error."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "deck.sp", folder / "deck.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        try:
            proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError:
            raise RunError("ngspice is not installed") from None
        _, status, usage = os.wait4(proc.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)
              and "measure" not in line]      # a failed meas is judged by its missing figure
    if code != 0 or errors or "Simulation interrupted" in text:
        raise RunError(f"ngspice failed in {folder} (exit {code}): {(errors or ['see deck.log'])[0].strip()}")
    return Result(folder, values(text, str(log)), cpu)


def pool(jobs: list, cores: int | None = None) -> list[Result]:
    """Run (deck_text, folder) pairs, `cores` at a time (default nproc); results in order."""
    cores = cores or os.cpu_count() or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as workers:
        return list(workers.map(lambda job: run(*job), jobs))
