"""Netlist text functions for the lane's own decks."""

import re

SUBCKT_START = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
SUBCKT_END = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def strip_subckts(text, names):
    """Drop the .subckt blocks named in names, keeping everything else."""
    drop = {name.lower() for name in names}
    kept = []
    skipping = None
    for line in text.splitlines():
        if skipping is None:
            match = SUBCKT_START.match(line)
            if match and match.group(1).lower() in drop:
                skipping = match.group(1)
                continue
            kept.append(line)
        elif SUBCKT_END.match(line):
            skipping = None
    if skipping is not None:
        raise ValueError(f"subckt {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def subckt_names(text):
    """Names of the subckts defined in a netlist, in order."""
    return [m.group(1) for m in (SUBCKT_START.match(line) for line in text.splitlines()) if m]


def count_devices(text, subckt):
    """Primitive devices (and instances) inside one subckt, continuation lines folded."""
    lines = []
    inside = False
    for line in text.splitlines():
        match = SUBCKT_START.match(line)
        if match and match.group(1).lower() == subckt.lower():
            inside = True
            continue
        if inside and SUBCKT_END.match(line):
            return sum(1 for entry in lines if entry[:1].lower() in "xmrcdlq")
        if inside:
            stripped = line.strip()
            if not stripped or stripped.startswith("*") or stripped.startswith("+"):
                continue
            lines.append(stripped)
    raise ValueError(f"no subckt {subckt} in the netlist")
