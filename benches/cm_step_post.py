import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.spicedata import read_figures, read_wrdata  # noqa: E402
from figrix.wakeup import WakeupError, peak_excursion, settling_time  # noqa: E402

STEP_TIME = 1e-6
PIN_BAND = 0.05
RC_AGREEMENT = 0.2  # relative, simulated recovery against the RC estimate


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "cm_step.txt")
    tau_file = folder / "cm_step_tau.txt"
    if not tau_file.is_file():
        raise WakeupError(f"{tau_file}: not written, so the AC run failed")
    tau = read_figures(tau_file.read_text())["cm_rc_tau_s"]
    time = data["time"]
    before = time < STEP_TIME
    if not before.any():
        raise WakeupError("no point before the step")

    # PIN RECOVERY
    recovery, jumps = [], []
    for pin in ("v(rxp)", "v(rxn)"):
        steady = data[pin][before][-1]
        recovery.append(settling_time(time, data[pin], steady, PIN_BAND, STEP_TIME, pin))
        jumps.append(peak_excursion(time, data[pin], steady, STEP_TIME, pin))
    worst = max(recovery)
    jump = max(jumps, key=abs)
    estimate = tau * math.log(abs(jump) / PIN_BAND)

    # CTLE OUTPUT COMMON MODE
    common = (data["v(outp)"] + data["v(outn)"]) / 2
    excursion = peak_excursion(time, common, common[before][-1], STEP_TIME, "CTLE output common mode")

    print(f"cm_recovery_us = {worst * 1e6:.2f}")
    print(f"cm_recovery_rc_us = {estimate * 1e6:.2f}")
    print(f"pin_step_mv = {jump * 1e3:.1f}")
    print(f"pin_peak_v = {max(np.max(data['v(rxp)']), np.max(data['v(rxn)'])):.4f}")
    print(f"ctle_cm_excursion_mv = {abs(excursion) * 1e3:.2f}")
    print(f"# CTLE output common mode moves {excursion * 1e3:+.2f} mV at worst")
    if abs(worst / estimate - 1) > RC_AGREEMENT:
        print(f"# recovery {worst * 1e6:.1f} us disagrees with the RC estimate {estimate * 1e6:.1f} us "
              f"by more than {RC_AGREEMENT:.0%}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WakeupError, KeyError, ValueError) as error:
        print(f"# cm_step post failed: {error}")
        sys.exit(1)
