"""Checks and views of the hardened block."""
