"""One error type for bad input: its message is the one line the command prints."""


class InputError(Exception):
    """Bad input: a missing, unknown or out-of-range key, a garbled or missing file (exit 2)."""


class NeedError(Exception):
    """A design need that cannot be met (exit 1)."""
