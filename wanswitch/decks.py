"""Pieces that the command benches share when they write and read their own decks."""

import re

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
