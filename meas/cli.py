import os
import sys
from pathlib import Path

from .wave import MeasureError


def run_directory():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.7g}"


def report(measure):
    """Print the figures that measure() returns, or exit 2 with the reason on stderr.

    Nothing reaches stdout unless every figure was measured, so a failed run never
    leaves a partial set behind.
    """
    try:
        figures = measure()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    for name, value in figures:
        print(f"{name} = {format_figure(value)}")
