"""Pieces that the command benches share when they write and read their own decks."""

import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DeckError(ValueError):
    """A netlist that lacks what a bench's deck needs."""


def say(text):
    if "=" in text:
        raise ValueError("a note must not contain '=', or it would read as a figure")
    print(text, flush=True)


def top_subckt(text):
    """The wanswitch_analog subcircuit alone, without the leaf cells that signoff supplies."""
    match = re.search(r"(?ims)^\.subckt\s+wanswitch_analog\b.*?^\.ends\b[^\n]*\n?", text)
    if not match:
        raise DeckError("the top netlist holds no wanswitch_analog")
    return match[0]


def signoff_run(name, run, errors):
    """run(folder, header, netlist) in signoff's environment; None, with the reason on stderr,
    where the environment is incomplete or run raises one of errors."""
    try:
        return run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"{name}: {error.args[0]} is not set", file=sys.stderr)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
    return None


def report(names, figures):
    """Prints each figure as name = value, or failed where it has none or it is not finite;
    returns the exit status."""
    status = 0
    for name in names:
        value = (figures or {}).get(name)
        if value is None or not math.isfinite(value):
            print(f"{name} = failed")
            status = 1
        else:
            print(f"{name} = {value:.6g}")
    return status
