"""Block benches at each corner, held to the design review's own bounds."""

import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figrix.spicedata import read_figures  # noqa: E402

CONFIG = "signoff/figrix.toml"

# BOUNDS: bench -> figure -> (min, max, design review row, key of a listed miss in signoff/pending)
BOUNDS = {
    "ctle": {
        "dc_gain": (None, None, "R11", ""),
        "peaking_db": (None, None, "R11", ""),
        "cm_error_mv": (-30.0, 30.0, "R13", "ctle_common_mode"),
    },
    "track_hold": {
        "track_pulse_ps": (None, None, "R14", ""),
        "gap_ps": (30.0, None, "R14", "track_hold_gap"),
        "worst_device_v_biased": (None, 1.95, "R6", "track_hold_stress"),
        "worst_device_v_unbiased": (None, 1.95, "R6", "track_hold_stress"),
    },
    "pi_phase": {
        "max_step_ps": (None, None, "", ""),
        "inl_ps": (None, None, "", ""),
        "monotonic": (1, None, "", "interpolator_monotonic"),
    },
    "pi_boundary": {
        "min_pulse_frac": (0.40, None, "R7", "interpolator_runt"),
    },
}
CORNERS = ("tt", "ss", "ff")
# The interpolator benches characterise; their bounds are judged at tt, which keeps CI short.
RUN_AT = {"ctle": CORNERS, "track_hold": CORNERS, "pi_phase": ("tt",), "pi_boundary": ("tt",)}


def listed_misses():
    """Project keys (no colon) of signoff/pending."""
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and ":" not in words[0]:
            keys.add(words[0])
    return keys


def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    folder = ROOT / "build" / "signoff" / f"figrix.sim.{bench}" / "spec" / bench / corner
    logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").exists() else [])
    if result.returncode != 0 or not logs[0].exists():
        return None, f"{' '.join(command)} failed: {result.stdout[-400:]}{result.stderr[-400:]}"
    try:
        return read_figures("\n".join(log.read_text(errors="replace") for log in logs)), ""
    except ValueError as error:
        return None, f"{bench} at {corner}: {error}"


def judge(bench, corner, figures):
    """Missed bounds as (key, text); a figure that was not printed is a miss under no key."""
    misses = []
    for name, (low, high, row, key) in BOUNDS[bench].items():
        if name not in figures:
            misses.append(("", f"{bench} {corner}: no figure {name}"))
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            misses.append((key, f"{bench} {corner}: {name} = {value:g} outside [{low}, {high}] ({row})"))
    return misses


def run_corners(bench, corners):
    """One bench at its corners in turn, because a corner's run empties the bench's folder."""
    return [(corner, *run_bench(bench, corner)) for corner in corners]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", help="corners for every bench (default: each bench's own)")
    parser.add_argument("--benches", nargs="+", default=list(BOUNDS))
    args = parser.parse_args()
    listed = listed_misses()
    plan = {bench: tuple(args.corners) if args.corners else RUN_AT[bench] for bench in args.benches}
    with ThreadPoolExecutor(max_workers=len(plan)) as pool:
        results = dict(zip(plan, pool.map(lambda item: run_corners(*item), plan.items())))

    misses = []
    table = ["| Bench | Corner | Figures |", "|---|---|---|"]
    for bench, runs in results.items():
        for corner, figures, problem in runs:
            if figures is None:
                misses.append(("", problem))
                table.append(f"| {bench} | {corner} | not measured |")
                continue
            misses += judge(bench, corner, figures)
            shown = ", ".join(f"{name} {value:g}" for name, value in figures.items())
            table.append(f"| {bench} | {corner} | {shown} |")
    out = ROOT / "build" / "benches"
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    failed = False
    for key, text in misses:
        if key and key in listed:
            print(f"listed miss ({key}): {text}")
        else:
            print(f"FAIL {text}")
            failed = True
    if not args.corners and set(args.benches) == set(BOUNDS):
        used = {key for key, _ in misses}
        keys = {key for bench in BOUNDS.values() for _, _, _, key in bench.values() if key}
        for key in sorted(keys & listed - used):
            print(f"FAIL {key} is listed in signoff/pending but nothing under it fails")
            failed = True
    print(f"block benches: {len(misses)} bounds missed or not measured over "
          f"{sum(len(corners) for corners in plan.values())} runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
