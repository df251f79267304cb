import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix.stress import LIMIT_1V8, StressError, node_voltage, read_wrdata, stress_from_text, within_rating  # noqa: E402

# signoff writes the listed cells of the corner (the extracted slice among them) into
# cells.spice and the deck's own subcircuits into run.sp, so both are read.
SIMULATED = ("cells.spice", "run.sp")
SETTLE_FROM = 3e-9  # skip the first clock periods
RESOLVED_DELAY = 150e-12  # about 100 ps into the comparator evaluation


# EDGES

def crossings(time, wave, level, rising):
    """Interpolated times where wave crosses level in the given direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, wave, level, start=0.0):
    """(rise, fall) of every complete high pulse that rises after start."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    found = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    if not found:
        raise StressError("no complete pulse after %.3g s" % start)
    return found


def narrowest(pulse_lists):
    return min(fall - rise for pulses_of_one in pulse_lists for rise, fall in pulses_of_one)


def smallest_gap(first, second):
    """Smallest time from the end of a pulse of first to the next start of a pulse of second."""
    gaps = []
    for rise, fall in first:
        starts = [other_rise for other_rise, _ in second if other_rise > rise]
        if starts:
            gaps.append(min(starts) - fall)
    if not gaps:
        raise StressError("no pulse of the neighbour follows any track pulse")
    return min(gaps)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise StressError("no values to pick the worst from")
    return max(values, key=abs)


def value_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise StressError("%.4g s lies outside the waveform" % instant)
    return float(np.interp(instant, time, wave))


def last_before(pulse_list, instant):
    ends = [fall for _, fall in pulse_list if fall < instant]
    if not ends:
        raise StressError("no track pulse ends before %.4g s" % instant)
    return ends[-1]


def mean_over(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise StressError("no waveform between %.4g s and %.4g s" % (start, stop))
    return float(np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0]))


def settling_tau(time, error, start, stop):
    """Time constant from the times the tracking error falls to 1/2 and 1/5 of its value at start."""
    window = (time >= start) & (time <= stop)
    times = time[window]
    relative = np.abs(error[window] / error[window][0])
    half = crossings(times, relative, 0.5, False)
    fifth = crossings(times, relative, 0.2, False)
    if not half.size or not fifth.size or fifth[-1] <= half[-1]:
        raise StressError("the tracking error does not fall to 20 % within the track pulse")
    return (fifth[-1] - half[-1]) / np.log(2.5)


# FIGURES

def hold_instant(time, clock, level, sample):
    """Where the comparator clock starts to rise after a sample: the switch is open, the comparators still reset."""
    starts = crossings(time, clock, level, True)
    starts = starts[starts > sample]
    if not starts.size:
        raise StressError("no comparator clock edge after %.4g s" % sample)
    return starts[0]


def figures(biased):
    time = biased["time"]
    supply = float(np.median(node_voltage(biased, "vdd")))
    clocks = {"a": node_voltage(biased, "ckcmpa"), "b": node_voltage(biased, "ckcmpb")}
    track_a = pulses(time, node_voltage(biased, "xtha.track"), supply / 2, SETTLE_FROM)
    track_b = pulses(time, node_voltage(biased, "xthb.track"), supply / 2, SETTLE_FROM)
    outp = {"a": node_voltage(biased, "outpa"), "b": node_voltage(biased, "outpb")}
    outn = {"a": node_voltage(biased, "outna"), "b": node_voltage(biased, "outnb")}
    inp, inn = node_voltage(biased, "inp"), node_voltage(biased, "inn")
    line = inp - inn

    # pedestal against the mean input over the last clock period of each DC window
    errors, common, kicks, common_kicks = [], [], [], []
    for window_end in (8.6e-9, 16.6e-9):
        reference = mean_over(time, line, window_end - 2e-9, window_end)
        level = mean_over(time, (inp + inn) / 2, window_end - 2e-9, window_end)
        for slice_name, track in (("a", track_a), ("b", track_b)):
            sample = last_before(track, window_end)
            instant = hold_instant(time, clocks[slice_name], 0.1 * supply, sample)
            held_p = value_at(time, outp[slice_name], instant)
            held_n = value_at(time, outn[slice_name], instant)
            late_p = value_at(time, outp[slice_name], sample + RESOLVED_DELAY)
            late_n = value_at(time, outn[slice_name], sample + RESOLVED_DELAY)
            errors.append(held_p - held_n - reference)
            common.append((held_p + held_n) / 2 - level)
            kicks.append((late_p - late_n) - (held_p - held_n))
            common_kicks.append((late_p + late_n - held_p - held_n) / 2)

    # full-scale steps, settled against the input at each sampling edge
    settle = []
    for step_at in (8.6e-9, 16.6e-9):
        for slice_name, track in (("a", track_a), ("b", track_b)):
            held = outp[slice_name] - outn[slice_name]
            before = last_before(track, step_at)
            after = [fall for rise, fall in track if rise > step_at]
            if not after:
                raise StressError("the run ends before slice %s samples the step" % slice_name)
            target = value_at(time, line, after[0])
            initial = value_at(time, held, hold_instant(time, clocks[slice_name], 0.1 * supply, before))
            sampled = value_at(time, held, hold_instant(time, clocks[slice_name], 0.1 * supply, after[0]))
            settle.append(abs(sampled - target) / abs(target - initial))

    # small step during the hold of slice k-1 for the tracking bandwidth
    step_at = 20.6e-9
    after = [(rise, fall) for rise, fall in track_a if rise > step_at]
    if not after:
        raise StressError("the run ends before slice k-1 samples the small step")
    rise, fall = after[0]
    tau = settling_tau(time, line - (outp["a"] - outn["a"]), rise, fall)

    return {
        "track_pulse_ps": narrowest([track_a, track_b]) * 1e12,
        "gap_ps": smallest_gap(track_a, track_b) * 1e12,
        "pedestal_mv": worst_signed(errors) * 1e3,
        "pedestal_cm_mv": worst_signed(common) * 1e3,
        "kickback_mv": worst_signed(kicks) * 1e3,
        "kickback_cm_mv": worst_signed(common_kicks) * 1e3,
        "settle_error_pct": max(settle) * 100,
        "track_bw_ghz": 1e-9 / (2 * np.pi * tau),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        missing = [name for name in SIMULATED if not (folder / name).is_file()]
        if missing:
            raise StressError("the run folder lacks " + ", ".join(missing))
        deck = (folder / "run.sp").read_text()
        netlist = "\n".join((folder / name).read_text() for name in SIMULATED)
        values = figures(read_wrdata(folder / "stress_biased.txt"))
        biased = stress_from_text(netlist, deck, folder / "stress_biased.txt", "rx_track_hold")
        unbiased = stress_from_text(netlist, deck, folder / "stress_unbiased.txt", "rx_track_hold")
        slice_biased = stress_from_text(netlist, deck, folder / "stress_biased.txt", "flash_slice")
        slice_unbiased = stress_from_text(netlist, deck, folder / "stress_unbiased.txt", "flash_slice")
        slice_worst = max(slice_biased["1v8"], slice_unbiased["1v8"])
        for name, value in values.items():
            print("%s = %.4g" % (name, value))
        print("worst_device_v_biased = %.4g" % biased["1v8"][0])
        print("worst_device_v_unbiased = %.4g" % unbiased["1v8"][0])
        print("worst_5v_device_v = %.4g" % max(biased.get("5v", (0.0,))[0], unbiased.get("5v", (0.0,))[0]))
        print("worst_slice_device_v = %.4g" % slice_worst[0])
        print("# worst 1.8 V device, biased: %s" % biased["1v8"][1])
        print("# worst 1.8 V device, unbiased: %s" % unbiased["1v8"][1])
        print("# worst 1.8 V device of the slices: %s" % slice_worst[1])
        ok = within_rating(biased) and within_rating(unbiased)
    except StressError as error:
        print("track_hold_post: %s" % error, file=sys.stderr)
        print("th_stress_ok = 0")
        return 1
    print("th_stress_ok = %d" % ok)
    if not ok:
        # the design review's 1.95 V bound is a goal of the sign-off configuration
        print("track_hold_post: a 1.8 V device sees more than %.2f V" % LIMIT_1V8, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
