import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.clockmeas import (ClockMeasError, boundary_crossings, code_steps, code_windows,  # noqa: E402
                              decode_codes, read_wrdata, shortest_pulse)

PERIOD = 2e-9
RUNT_LIMIT = 0.40
LINES = ["q0", "q1"] + [f"w{k}" for k in range(31)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, clocks = read_wrdata(folder / "pi_boundary_clocks.txt", ["ck0", "ck180"])
    code_time, lines = read_wrdata(folder / "pi_boundary_codes.txt", LINES)

    # STEPS TAKEN
    codes = decode_codes(np.column_stack([lines[name] for name in LINES]), vdd / 2)
    steps = code_steps(code_windows(code_time, codes))
    crossings = boundary_crossings(steps)
    for (lower, upper), (up, down) in crossings.items():
        if up == 0 or down == 0:
            raise ClockMeasError(f"boundary {lower}/{upper} crossed {up} times up and {down} times down")

    # PULSES
    # Pulses are counted from one period before the first step, when the buffer has settled.
    start = steps[0][0] - PERIOD
    traces = {name: (time, clocks[name]) for name in ("ck0", "ck180")}
    fraction, name, polarity = shortest_pulse(traces, vdd / 2, PERIOD, start=start)
    print(f"# shortest pulse: {polarity} on {name}; {len(steps)} steps, "
          f"{sum(up + down for up, down in crossings.values())} across quadrant boundaries")
    print(f"min_pulse_frac = {fraction:.4f}")
    print(f"pi_runt_ok = {int(fraction >= RUNT_LIMIT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ClockMeasError, KeyError, ValueError) as error:
        print(f"# pi_boundary post failed: {error}")
        sys.exit(1)
