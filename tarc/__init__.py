"""tarc: carry-path cells for IHP SG13G2."""

__version__ = "0.1.0"


class TarcError(Exception):
    """A failure that the command reports in one line and exits non-zero for."""
