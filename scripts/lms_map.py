import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figrix.model import eye, lmsmap  # noqa: E402

UI = lmsmap.UI
BASIN_SHARE = 0.01   # cycles with a smaller share of the starts get no margin
CYCLES_SHOWN = 4     # cycles listed in each region
MAPS = [(algorithm, reference, dead_zone) for algorithm in lmsmap.ALGORITHMS for reference in (True, False)
        for dead_zone in (0, lmsmap.ACTIVE_THRESHOLD)]


def taps_text(taps):
    return "[" + ", ".join(f"{value:g}" for value in taps) + "]"


def cycle_text(cycle):
    return " / ".join(taps_text(taps) for taps in cycle)


def span_text(low, high):
    names = ("pre", "main", "post1", "post2")
    return ", ".join(f"{name} {a}" if a == b else f"{name} {a} to {b}" for name, a, b in zip(names, low, high))


# TAP MAP

def print_map(run, windows, margin):
    starts = lmsmap.grid_starts().shape[0]
    for algorithm, reference, dead_zone in MAPS:
        basins = lmsmap.tap_map(windows, algorithm, reference, dead_zone)
        regions = lmsmap.clusters(basins)
        mode = "training" if reference else "decision-directed"
        print(f"map {algorithm}, {mode}, dead zone {dead_zone}: {len(basins)} cycles in {len(regions)} regions "
              f"from {starts} starts")
        for region in regions:
            if region["starts"] < BASIN_SHARE * starts:
                continue
            print(f"  region {span_text(region['low'], region['high'])}: {region['starts']} starts, "
                  f"{len(region['cycles'])} cycles")
            for cycle in region["cycles"][:CYCLES_SHOWN]:
                share = len(basins[cycle]) / starts
                figure = f", margin {margin(cycle):.3f} UI" if share >= BASIN_SHARE else ""
                print(f"    {cycle_text(cycle)}: {len(basins[cycle])} starts{figure}")
        small = sum(region["starts"] for region in regions if region["starts"] < BASIN_SHARE * starts)
        if small:
            print(f"  regions below {100 * BASIN_SHARE:g} % of the starts: {small} starts")


def print_marginal_map(run, windows, margin):
    starts = lmsmap.marginal_starts().shape[0]
    for reference in (True, False):
        basins = lmsmap.tap_map(windows, lmsmap.MARGINAL, reference)
        ends = list(basins.items())
        mode = "training" if reference else "decision-directed"
        staying = sum(1 for end, members in ends if len(end) == 1 and end[0] in members)
        print(f"map {lmsmap.MARGINAL}, {mode}, main {lmsmap.INITIAL_TAP}: {len(basins)} end points from {starts} "
              f"starts, {staying} of them fixed points where they start")
        margins = np.repeat([margin(end) for end, _ in ends], [len(members) for _, members in ends])
        print(f"  margin at the end over the starts: median {np.median(margins):.3f} UI, worst "
              f"{margins.min():.3f} UI, {100 * np.mean(margins < 0.25):.1f} % below 0.25 UI, "
              f"{100 * np.mean(margins <= 0):.1f} % at 0")
        for end, members in ends:
            if lmsmap.MARGINAL_START in members:
                print(f"  the cold start {taps_text(lmsmap.MARGINAL_START)} ends at {cycle_text(end)}, "
                      f"margin {margin(end):.3f} UI, basin of {len(members)} of the starts")
        near = [margin(end) for end, members in ends for start in members
                if max(abs(a - b) for a, b in zip(start, lmsmap.MARGINAL_START)) <= 1]
        if near:
            print(f"  {len(near)} starts within 1 LSB of the cold start end with {min(near):.3f} to "
                  f"{max(near):.3f} UI")
        fixed = np.array([end[0] for end, _ in ends if len(end) == 1 and margin(end) >= 0.25])
        if fixed.size:
            print(f"  fixed points with 0.25 UI or more: {len(fixed)}, within "
                  f"{span_text(fixed.min(axis=0), fixed.max(axis=0))}")
        for end, members in ends[:CYCLES_SHOWN]:
            print(f"    {cycle_text(end)}: {len(members)} starts, margin {margin(end):.3f} UI")
        cycles = [(end, members) for end, members in ends if len(end) > 1]
        if cycles:
            print(f"  cycles: {len(cycles)} with {sum(len(members) for _, members in cycles)} starts, margins "
                  f"{min(margin(end) for end, _ in cycles):.3f} to {max(margin(end) for end, _ in cycles):.3f} UI")


def print_fixed_points(run, windows, margin):
    held = lmsmap.held_mean(run["tap_history"])
    print(f"taps held in ACTIVE: " + ", ".join(f"{taps_text(taps)}: {words}" for taps, words in run["tap_history"])
          + f"; word-weighted mean {taps_text(np.round(held, 2))}, margin "
          f"{margin(tuple(tuple(taps) for taps, _ in run['tap_history'])):.3f} UI (members in equal shares)")
    for algorithm in lmsmap.KNOWN_ALGORITHMS:
        good = lmsmap.good_fixed_point(windows, algorithm)
        schedule = lmsmap.trained_end(windows, algorithm)
        away, distance = lmsmap.ended_away(run["tap_history"], good)
        print(f"{algorithm}: good fixed point {cycle_text(good)}, margin {margin(good):.3f} UI; "
              f"the logic's schedule ends at {cycle_text(schedule)}, margin {margin(schedule):.3f} UI; "
              f"held taps {'away from' if away else 'at'} the good fixed point ({distance:g} LSB)")


# CENTRING

def print_centring(run, count):
    rows = {}
    for name, thresholds in lmsmap.parts(run, count):
        sweep = lmsmap.centring_sweep(run["measured"], run["tap_history"], thresholds, run["sigma"], run["dj"],
                                      run["lock"])
        offsets = lmsmap.criteria_offsets(sweep)
        centre = offsets["bathtub centre"]
        for criterion, offset in offsets.items():
            rows.setdefault(criterion, []).append((offset - centre, lmsmap.margin_at(sweep, offset)))
        rows.setdefault("lock of the run", []).append((-centre, lmsmap.margin_at(sweep, 0.0)))
    print(f"centring over the nominal part and {count} drawn parts, taps of the run's history")
    print(f"{'criterion':46s} {'from centre (ps)':>26s} {'margin (UI)':>20s}")
    print(f"{'':46s} {'nominal':>8s} {'median':>8s} {'worst':>8s} {'nominal':>7s} {'median':>6s} {'worst':>5s}")
    for criterion, values in rows.items():
        distance = 1e12 * np.array([value[0] for value in values])
        margins = np.array([value[1] for value in values])
        worst = distance[np.argmax(np.abs(distance))]
        print(f"{criterion:46s} {distance[0]:8.1f} {np.median(np.abs(distance)):8.1f} {worst:8.1f} "
              f"{margins[0]:7.3f} {np.median(margins):6.3f} {margins.min():5.3f}")


# PICTURE

def draw(run, windows, path, algorithm, reference, dead_zone, post2):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dynamics = lmsmap.Dynamics(windows, algorithm, reference, dead_zone)
    mains, posts = np.arange(14, 30), np.arange(-8, 3)
    main, post1 = np.meshgrid(mains, posts, indexing="ij")
    taps = np.column_stack([np.zeros(main.size, int), main.ravel(), post1.ravel(), np.full(main.size, post2)])
    steps = lmsmap.expected_steps(dynamics.drift(taps))
    figure, axes = plt.subplots(figsize=(5.5, 4.2))
    axes.quiver(taps[:, 1], taps[:, 2], 0.6 * steps[:, 1], 0.6 * steps[:, 2], angles="xy", scale_units="xy",
                scale=1, width=0.004, color="0.45")
    ends = {member for cycle in lmsmap.settle(dynamics, taps) for member in cycle}
    shown = np.array([member for member in ends if member[3] == post2 and member[0] == 0]).reshape(-1, 4)
    axes.plot(shown[:, 1], shown[:, 2], "o", color="tab:blue", label="end points (pre 0)")
    axes.plot(*lmsmap.COLD_START[1:3], "s", color="tab:green", label="cold start")
    held = lmsmap.held_mean(run["tap_history"])
    axes.plot(held[1], held[2], "*", markersize=12, color="tab:red", label="held in ACTIVE")
    mode = "training" if reference else "decision-directed"
    axes.set_title(f"{run['corner']}: {algorithm}, {mode}, dead zone {dead_zone}, post2 {post2}", fontsize=9)
    axes.set_xlabel("main tap")
    axes.set_ylabel("post1 tap")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="Where the LMS settles and where the lock centring settles, "
                                                 "on the model's statistical eye")
    parser.add_argument("run", help="model run folder holding frontend.json and margin_inputs.json")
    parser.add_argument("--parts", type=int, default=30, help="drawn parts in the centring table")
    parser.add_argument("--skip-centring", action="store_true")
    parser.add_argument("--png", help="draw main against post1 with the expected steps")
    parser.add_argument("--algorithm", choices=lmsmap.ALGORITHMS, default="sign-sign")
    parser.add_argument("--training", action="store_true", help="the picture with the reference known")
    parser.add_argument("--dead-zone", type=int, default=lmsmap.ACTIVE_THRESHOLD)
    parser.add_argument("--post2", type=int, default=0)
    args = parser.parse_args()
    try:
        run = lmsmap.read_run(args.run)
    except lmsmap.MapError as error:
        print(f"lms_map: {error}", file=sys.stderr)
        return 2
    windows = lmsmap.phase_windows(run["measured"]["grid"], run["measured"]["h"], run["lock"], run["thresholds"],
                                   run["sigma"], run["measured"]["offset"])
    margins = {}

    def margin(cycle):
        if cycle not in margins:
            margins[cycle] = lmsmap.cycle_margin(run["measured"], cycle, run["thresholds"], run["sigma"], run["dj"],
                                                 run["lock"])
        return margins[cycle]

    print(f"corner {run['corner']}, lock {1e12 * run['lock']:.1f} ps, noise {1e3 * run['sigma']:.2f} mV rms, "
          f"bounded jitter {1e12 * run['dj']:.1f} ps; margins of the nominal part")
    print_fixed_points(run, windows, margin)
    print_map(run, windows, margin)
    print_marginal_map(run, windows, margin)
    if not args.skip_centring:
        print_centring(run, args.parts)
    if args.png:
        draw(run, windows, args.png, args.algorithm, args.training, args.dead_zone, args.post2)
    return 0


if __name__ == "__main__":
    sys.exit(main())
