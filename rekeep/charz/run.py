"""ngspice deck runner."""
from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import threading
from pathlib import Path

# An integ meas adds its window (from= .. to= ..) after the value.
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$")


class RunError(RuntimeError):
    pass


def values(text: str, source: str = "the log") -> dict:
    """{name: float} of every `name = value` line.

    A value that is not a finite number fails rather than being skipped, because ngspice
    prints such lines only for figures.
    """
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
    """Run ngspice -b in the folder, failing on a non-zero exit or an error line."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "deck.sp", folder / "deck.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # run ngspice in batch
    with open(log, "w") as stream:
        try:
            proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError:
            raise RunError("ngspice is not installed") from None
        _, status, usage = os.wait4(proc.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime

    # check the log
    text = log.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    # A failed meas is left to the reader, which fails on its missing figure.
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)
              and "measure" not in line]
    if code != 0 or errors or "Simulation interrupted" in text:
        raise RunError(f"ngspice failed in {folder} (exit {code}): {(errors or ['see deck.log'])[0].strip()}")
    return Result(folder, values(text, str(log)), cpu)


class Progress:
    """One line per finished deck, flushed at once."""

    def __init__(self, total: int):
        self.left = total
        self.lock = threading.Lock()

    def done(self, corner: str, cell: str, table: str, cpu_s: float) -> None:
        with self.lock:
            self.left -= 1
            print(f"charz: {corner} {cell} {table} {cpu_s:.1f} CPU-s, {self.left} left", flush=True)


def pool(jobs: list, cores: int | None = None, finished=None) -> list[Result]:
    """Run (deck_text, folder) pairs, `cores` at a time (default nproc), results in order.

    finished(n, result) is called as job n ends, in the worker's thread.
    """
    cores = cores or os.cpu_count() or 1

    def one(n, job):
        result = run(*job)
        if finished is not None:
            finished(n, result)
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as workers:
        return list(workers.map(one, range(len(jobs)), jobs))
