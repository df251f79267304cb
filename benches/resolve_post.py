import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.spicedata import read_wrdata  # noqa: E402

KIT_PREFIX = "sky130_fd_pr__"
TOP = "flash_slice"
COMPARATORS = 7
WAVES = "resolve_wave.txt"
LOG = "run.log"

STEP_LINE = re.compile(r"^resolve step d(\d+) (rise|fall) (\S+) (\S+)$")


class NetlistError(Exception):
    pass


class ResolveError(Exception):
    pass


# DEVICE COUNT

def read_lines(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise NetlistError(f"netlist file {path} is missing")

    # JOIN CONTINUATIONS
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)

    # FOLLOW PROJECT INCLUDES
    # Kit model files are given with absolute paths and hold no project subcircuit, so only
    # relative includes are read.
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                out.extend(read_lines(path.parent / name, seen))
                continue
        out.append(line)
    return out


def instance_target(line):
    words = line.split()
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 2:
        raise NetlistError(f"cannot read the instance line: {line}")
    return head[-1].lower()


def parse_subcircuits(lines):
    subcircuits = {}
    current = None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"subcircuit line without a name: {line}")
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1].lower()
            subcircuits[current] = []
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without a subcircuit")
            current = None
        elif current is not None and lower.startswith("x"):
            subcircuits[current].append(instance_target(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def count_devices(subcircuits, top=TOP, stack=()):
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    if top in stack:
        raise NetlistError(f"subcircuit {top} instantiates itself")
    total = 0
    for target in subcircuits[top]:
        if target.startswith(KIT_PREFIX):
            total += 1
        elif target in subcircuits:
            total += count_devices(subcircuits, target, stack + (top,))
        else:
            raise NetlistError(f"{top} instantiates {target}, which is neither a kit device nor a subcircuit")
    return total


# RESOLVE STEPS

def read_steps(text, comparators=COMPARATORS):
    """The measured decisions that the deck logged: (comparator, direction, start_s, stop_s).

    Every comparator must have exactly one rising and one falling decision, so a step that the
    deck never reached fails instead of leaving a comparator out of the worst case.
    """
    steps = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line.startswith("resolve step"):
            continue
        match = STEP_LINE.match(line)
        if not match:
            raise ResolveError(f"line {number}: unparsed step line: {line!r}")
        index, direction, start, stop = match.groups()
        try:
            start_s, stop_s = float(start) * 1e-9, float(stop) * 1e-9
        except ValueError:
            raise ResolveError(f"line {number}: step window is not a number: {line!r}") from None
        if not (np.isfinite(start_s) and np.isfinite(stop_s)) or stop_s <= start_s:
            raise ResolveError(f"line {number}: step window is empty: {line!r}")
        steps.append((int(index), direction, start_s, stop_s))

    expected = {(index, direction) for index in range(comparators) for direction in ("rise", "fall")}
    logged = [(index, direction) for index, direction, _, _ in steps]
    if len(logged) != len(set(logged)):
        raise ResolveError("a decision is logged twice")
    if set(logged) != expected:
        missing = sorted(expected - set(logged))
        extra = sorted(set(logged) - expected)
        raise ResolveError(f"logged decisions do not match the slice: missing {missing}, unexpected {extra}")
    return steps


def _crossings(time, values, level):
    above = values >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]


def resolve_time(time, clock, output, half, direction, start, stop):
    """Comparator clock rise to the latch output's last crossing of half, in seconds.

    The window must hold exactly one clock rise, the output must sit on the other side of half
    at that rise and on the expected side at the window's end, so a decision that did not flip
    the latch, or flipped it the wrong way, fails.
    """
    if direction not in ("rise", "fall"):
        raise ResolveError(f"direction must be rise or fall, got {direction!r}")
    if start < time[0] or stop > time[-1]:
        raise ResolveError(f"window {start:g} s to {stop:g} s lies outside the waveform")

    clock_times, clock_up = _crossings(time, clock, half)
    rises = clock_times[clock_up & (clock_times >= start) & (clock_times <= stop)]
    if rises.size != 1:
        raise ResolveError(f"{rises.size} clock rises between {start:g} s and {stop:g} s, expected one")
    edge = rises[0]

    rising = direction == "rise"
    before = np.interp(edge, time, output)
    after = np.interp(stop, time, output)
    if (before > half) == rising:
        raise ResolveError(f"the output is already {'high' if rising else 'low'} at the clock edge at {edge:g} s")
    if (after > half) != rising:
        raise ResolveError(f"the output does not {direction} after the clock edge at {edge:g} s")

    output_times, output_up = _crossings(time, output, half)
    inside = (output_times > edge) & (output_times <= stop) & (output_up == rising)
    return float(output_times[inside][-1] - edge)


def measure(data, steps):
    """Resolve time of each logged decision in seconds, keyed by (comparator, direction)."""
    for name in ("time", "v(vdd)", "v(ckc)"):
        if name not in data:
            raise ResolveError(f"the waveform table has no column {name}")
    time = np.asarray(data["time"], dtype=float)
    vdd = np.asarray(data["v(vdd)"], dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ResolveError("the waveform's time must rise and hold at least two points")
    if np.min(vdd) < 1.0 or np.ptp(vdd) > 0.05 * np.max(vdd):
        raise ResolveError("the supply column of the waveform is not a steady rail")
    half = float(np.mean(vdd)) / 2

    times = {}
    for index, direction, start, stop in steps:
        name = f"v(d{index})"
        if name not in data:
            raise ResolveError(f"the waveform table has no column {name}")
        try:
            times[(index, direction)] = resolve_time(time, data["v(ckc)"], data[name], half, direction, start, stop)
        except ResolveError as error:
            raise ResolveError(f"d{index} {direction}: {error}") from None
    return times


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(run_dir)
    status = 0

    try:
        count = count_devices(parse_subcircuits(read_lines(folder / "run.sp")))
        print(f"slice_devices = {count}")
    except NetlistError as error:
        print(f"device count failed: {error}", file=sys.stderr)
        status = 1

    try:
        log = folder / LOG
        if not log.is_file():
            raise ResolveError(f"{LOG} is missing")
        steps = read_steps(log.read_text())
        data = read_wrdata(folder / WAVES)
        times = measure(data, steps)
    except (ResolveError, ValueError) as error:
        print(f"resolve measurement failed: {error}", file=sys.stderr)
        return 1
    for (index, direction), seconds in sorted(times.items()):
        print(f"resolve_ps_d{index}_{direction} = {seconds * 1e12:.1f}")
    print(f"resolve_time_ps = {max(times.values()) * 1e12:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
