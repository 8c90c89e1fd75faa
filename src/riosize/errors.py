class InputError(Exception):
    """Bad input (a missing, unknown or out-of-range key, a garbled or missing file), exit 2.
    Its message is the one line the command prints."""


class NeedError(Exception):
    """A design need that cannot be met, exit 1."""
