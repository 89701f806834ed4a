"""Shared test helpers."""
import shutil
from pathlib import Path

import pytest

from rekeep.layout.magic import MagicError, rcfile


def magic_rc() -> Path:
    """Magic's start-up file for sky130A; a missing tool or kit fails the test (it is
    never a pass or a skip)."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    try:
        return rcfile()
    except MagicError as exc:
        pytest.fail(str(exc))
