"""Shared test helpers."""
import shutil
from pathlib import Path

import pytest

from rekeep.layout.magic import MagicError, rcfile


def require(tool: str, what: str = "") -> str:
    """The tool's path. A missing tool fails the test, never skips it."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool}{what} is not installed")
    return path


def magic_rc() -> Path:
    """Magic's start-up file for sky130A. A missing tool or kit fails the test."""
    require("magic")
    try:
        return rcfile()
    except MagicError as exc:
        pytest.fail(str(exc))
