"""Shared test helpers."""
import shutil
from pathlib import Path

import pytest

from rekeep.layout.magic import MagicError, rcfile


def magic_rc() -> Path:
    """Magic's start-up file for sky130A. A missing tool or kit fails the test, never skips it."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    try:
        return rcfile()
    except MagicError as exc:
        pytest.fail(str(exc))
