"""Post-processing of the bench runs: python -m wanswitch.post NAME [ARGS]."""

import math
import os
import sys
from pathlib import Path


class PostError(Exception):
    """A measurement that could not be made. Its figures are printed as failed."""

    def __init__(self, message, figures=()):
        super().__init__(message)
        self.figures = tuple(figures)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set, so the run folder is unknown")
    path = Path(folder)
    if not path.is_dir():
        raise PostError(f"run folder {path} does not exist")
    return path


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise PostError(f"{name} is not a finite number", [name])
    print(f"{name} = {value:.6g}")


def note(text):
    """A line for the log that is no figure."""
    if "=" in text:
        raise ValueError("a note must not contain '=', or it would read as a figure")
    print(text)


def failed(figures, message):
    for name in figures:
        print(f"{name} = failed")
    print(f"wanswitch.post: {message}", file=sys.stderr)
