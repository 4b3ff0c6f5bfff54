"""Project errors."""


class TayliftError(Exception):
    """A failure that the command line reports in one line."""
