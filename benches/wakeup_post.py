import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix import measure  # noqa: E402
from figrix.spicedata import read_wrdata  # noqa: E402
from figrix.wakeup import (WakeupError, captured_codes, latest_valid, period_mean,  # noqa: E402
                           settling_time)

CM_BAND = 0.03
PERIOD = 2e-9
EXPECTED_CODE = (1, 1, 1, 1, 1, 0, 0)  # +150 mV lies between the 100 mV and 200 mV thresholds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not os.environ.get("SIGNOFF_VDD"):
        raise WakeupError("SIGNOFF_VDD is unset")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(folder / "wakeup.txt")
    time = data["time"]
    half = vdd / 2

    # ENABLE EDGES
    afe_on = measure.rising_edges(time, data["v(en_afe)"], half)[0]
    clock_on = measure.rising_edges(time, data["v(en_clk)"], half)[0]

    # CTLE OUTPUT COMMON MODE
    # The track-and-holds put tens of millivolts of ripple on the CTLE output once the clocks
    # run, so the band applies to the mean over one clock period.
    centre = (data["v(refp)"][-1] + data["v(refn)"][-1]) / 2
    common = (data["v(xafe.ctlep)"] + data["v(xafe.ctlen)"]) / 2
    mean_time, mean = period_mean(time, common, PERIOD, "CTLE output common mode")
    cm_settle = settling_time(mean_time, mean, centre, CM_BAND, afe_on, "CTLE output common mode")
    cm_at_clock = np.interp(clock_on, mean_time, mean) - centre

    # SLICE CODES
    # Slice k is captured on ck[k+3 mod 4], 1.5 ns after its sampling edge. Codes before
    # en_clk are what the latches held through idle, so they do not count.
    slices = {}
    for k in range(4):
        bits = [data[f"v(d{k}_{j})"] for j in range(7)]
        slices[str(k)] = captured_codes(time, bits, data[f"v(ck{(k + 3) % 4})"], half)
    valid, slowest, finals = latest_valid(slices, clock_on)
    wrong = {name: code for name, code in finals.items() if code != EXPECTED_CODE}
    if wrong:
        raise WakeupError(f"final codes {wrong} differ from {EXPECTED_CODE} for the +150 mV input")

    print(f"afe_wakeup_ns = {(valid - afe_on) * 1e9:.2f}")
    print(f"ctle_cm_settle_ns = {cm_settle * 1e9:.2f}")
    print(f"ctle_cm_at_clock_start_mv = {cm_at_clock * 1e3:.1f}")
    print(f"# slowest slice {slowest}, en_clk {(clock_on - afe_on) * 1e9:.1f} ns after en_afe")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WakeupError, KeyError, ValueError, IndexError) as error:
        print(f"# wakeup post failed: {error}")
        sys.exit(1)
