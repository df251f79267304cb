"""Eye at the CTLE output from a lane run folder, folded on the sampling edges."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix import lane, measure, spicedata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="lane run folder holding lane.txt")
    parser.add_argument("--out", default="doc/plots/lane_eye_tt.png")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    data = spicedata.read_wrdata(Path(args.run) / "lane.txt")
    t = data["time"]
    diff = data["v(xafe.ctlep)"] - data["v(xafe.ctlen)"]
    edges = np.sort(np.concatenate([measure.rising_edges(t, data[f"v(ck{k})"], args.vdd / 2)
                                    for k in range(4)]))
    first = lane.T_START + (lane.PREAMBLE_BITS + 2) * lane.UI
    edges = edges[(edges > first) & (edges < t[-1] - lane.UI)]
    window = np.linspace(-lane.UI, lane.UI, 201)

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    for edge in edges:
        axes.plot(1e12 * window, 1e3 * np.interp(edge + window, t, diff), color="tab:blue", alpha=0.15, lw=0.8)
    axes.axvline(0, color="k", lw=0.8, ls="--")
    for threshold in range(-300, 301, 100):
        axes.axhline(threshold, color="0.7", lw=0.5)
    axes.set_xlabel("time from sampling edge (ps)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title(args.title or "CTLE output at the slice thresholds")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"# {len(edges)} sampling edges folded into {args.out}")


if __name__ == "__main__":
    main()
