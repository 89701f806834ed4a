"""The characteriser."""
