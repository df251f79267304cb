import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TARGET_BER = 1e-12
FLOOR = 1e-30


def read_bathtub(path):
    """Offsets from the lock (UI), the nominal part's BER with noise and jitter, and the worst drawn
    part's, or None when the run drew no parts, from a model run's bathtub.txt."""
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[0] < 3 or table.shape[1] not in (3, 4) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected three or four finite columns over at least three offsets")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: offsets must rise")
    return table[:, 0], table[:, 2], table[:, 3] if table.shape[1] == 4 else None


def main():
    parser = argparse.ArgumentParser(description="Bathtub of the model at each corner")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, a model or lane run folder holding bathtub.txt")
    parser.add_argument("--out", default="doc/plots/bathtub.png")
    parser.add_argument("--caption", required=True, help="the runs that made the curves")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=80)
    for item in args.runs:
        corner, _, folder = item.partition("=")
        if not folder:
            parser.error(f"{item}: give CORNER=FOLDER")
        offsets, ber, worst = read_bathtub(Path(folder) / "bathtub.txt")
        line, = axes.semilogy(offsets, np.maximum(ber, FLOOR), label=f"{corner}, nominal part")
        if worst is not None:
            axes.semilogy(offsets, np.maximum(worst, FLOOR), color=line.get_color(), ls=":",
                          label=f"{corner}, worst part")
    axes.axhline(TARGET_BER, color="k", lw=0.8, ls="--")
    axes.axvline(0, color="0.6", lw=0.8)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling phase from the loop's lock (UI)")
    axes.set_ylabel("estimated BER")
    axes.set_title("Bathtub after the FFE and the 3-bit quantiser, model", fontsize=10)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, textwrap.fill(args.caption, 110), fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(args.out)
    print(f"# {len(args.runs)} bathtubs drawn into {args.out}")


if __name__ == "__main__":
    sys.exit(main())
