"""Block benches at each corner, held to the design review's own bounds."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figrix.spicedata import read_figures  # noqa: E402

CONFIG = "signoff/figrix.toml"

# BOUNDS: bench -> figure -> (min, max, design review row)
BOUNDS = {
    "ctle": {
        "dc_gain": (None, None, "R11"),
        "peaking_db": (None, None, "R11"),
        "cm_error_mv": (-30.0, 30.0, "R13"),
    },
    "track_hold": {
        "track_pulse_ps": (None, None, "R14"),
        "gap_ps": (30.0, None, "R14"),
        "worst_device_v_biased": (None, 1.95, "R6"),
        "worst_device_v_unbiased": (None, 1.95, "R6"),
    },
    "pi_phase": {
        "max_step_ps": (None, None, ""),
        "inl_ps": (None, None, ""),
    },
    "pi_boundary": {
        "min_pulse_frac": (0.40, None, "R7"),
    },
}


def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = ROOT / "build" / "signoff" / f"figrix.sim.{bench}" / "spec" / bench / corner / "run.log"
    if result.returncode != 0 or not log.exists():
        return None, f"{' '.join(command)} failed: {result.stdout[-400:]}{result.stderr[-400:]}"
    try:
        return read_figures(log.read_text(errors="replace")), ""
    except ValueError as error:
        return None, f"{bench} at {corner}: {error}"


def judge(bench, corner, figures):
    failures = []
    for name, (low, high, row) in BOUNDS[bench].items():
        if name not in figures:
            failures.append(f"{bench} {corner}: no figure {name}")
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(f"{bench} {corner}: {name} = {value:g} outside [{low}, {high}] ({row})")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--benches", nargs="+", default=list(BOUNDS))
    args = parser.parse_args()
    failures = []
    table = ["| Bench | Corner | Figures |", "|---|---|---|"]
    for bench in args.benches:
        for corner in args.corners:
            figures, problem = run_bench(bench, corner)
            if figures is None:
                failures.append(problem)
                table.append(f"| {bench} | {corner} | not measured |")
                continue
            failures += judge(bench, corner, figures)
            shown = ", ".join(f"{name} {value:g}" for name, value in figures.items())
            table.append(f"| {bench} | {corner} | {shown} |")
    out = ROOT / "build" / "benches"
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    for failure in failures:
        print("FAIL", failure)
    print(f"block benches: {len(failures)} bounds missed or not measured over "
          f"{len(args.benches) * len(args.corners)} runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
