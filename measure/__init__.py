# ----------------------------------------------------------------------------
# __init__.py    Measurement scripts: shared errors and CLI plumbing
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

__all__ = ["MeasureError", "records_dir", "format_figure", "emit", "run_cli"]


class MeasureError(Exception):
    """A record or option from which a figure cannot be computed."""


# ----------------------------------------------------------------------------
# CLI plumbing
# ----------------------------------------------------------------------------

def records_dir(arg):
    """The records folder: --dir, else SIGNOFF_DIR; fail if neither."""
    path = arg if arg else os.environ.get("SIGNOFF_DIR", "")
    if not path:
        raise MeasureError("no records folder: give --dir DIR "
                           "or set SIGNOFF_DIR")
    if not os.path.isdir(path):
        raise MeasureError(f"records folder {path!r} does not exist")
    return path


def format_figure(value):
    """A plain positional float with six significant digits, e.g. -5.23."""
    return np.format_float_positional(float(value), precision=6, unique=False,
                                      fractional=False, trim="0")


def emit(figures, stream=None):
    """Print figures (an ordered dict name -> value), one per line.

    Every value is checked first, so that nothing is printed unless all of
    them are finite numbers.
    """
    stream = stream if stream is not None else sys.stdout
    for name, value in figures.items():
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"figure {name} is not a finite number "
                               f"({value})")
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}", file=stream)


def run_cli(prog, compute, argv=None):
    """Run compute(argv) -> figures, print them, return the exit status.

    A MeasureError, OSError or ValueError becomes a one-line message on
    stderr and exit status 1; nothing goes to stdout in that case.
    """
    try:
        figures = compute(argv)
        emit(figures)
    except (MeasureError, OSError, ValueError) as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    return 0
