"""Netlist text functions for the lane's own decks."""

import re
from pathlib import Path

SUBCKT_START = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def subckt_names(text):
    """Names of the subckts defined in a netlist, in order."""
    return [m.group(1) for m in (SUBCKT_START.match(line) for line in text.splitlines()) if m]


def missing_subckts(path, names):
    """Names of names that the netlist file at path does not define."""
    defined = {name.lower() for name in subckt_names(Path(path).read_text(errors="replace"))}
    return [name for name in names if name.lower() not in defined]
