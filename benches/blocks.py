"""Block benches at each corner, in parallel, with their figures in one table for the designer."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figrix.spicedata import read_figures  # noqa: E402

CONFIG = "signoff/figrix.toml"
BENCHES = ("ctle", "track_hold", "pi_boundary", "return_loss", "resolve")
CORNERS = ("tt", "ss", "ff")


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


def run_corners(bench, corners):
    """One bench at its corners in turn, because a corner's run empties the bench's folder."""
    return [(corner, *run_bench(bench, corner)) for corner in corners]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    args = parser.parse_args()
    with ThreadPoolExecutor(max_workers=len(args.benches)) as pool:
        results = dict(zip(args.benches, pool.map(lambda bench: run_corners(bench, args.corners),
                                                  args.benches)))

    failed = []
    table = ["| Bench | Corner | Figures |", "|---|---|---|"]
    for bench, runs in results.items():
        for corner, figures, problem in runs:
            if figures is None:
                failed.append(problem)
                table.append(f"| {bench} | {corner} | not measured |")
                continue
            shown = ", ".join(f"{name} {value:g}" for name, value in figures.items())
            table.append(f"| {bench} | {corner} | {shown} |")
    out = ROOT / "build" / "benches"
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    for problem in failed:
        print(f"FAIL {problem}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
