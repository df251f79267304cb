import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figrix import lane, measure, prbs, spicedata  # noqa: E402
from figrix.model import eye  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="CTLE-output eye of a lane run, transistors against the model")
    parser.add_argument("run", help="lane run folder holding lane.txt and frontend.json")
    parser.add_argument("--out", default="doc/plots/lane_eye_tt.png")
    parser.add_argument("--caption", required=True, help="the run that made the waveforms")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--preamble", type=int, default=lane.PREAMBLE_BITS, help="preamble bits of that run")
    args = parser.parse_args()

    folder = Path(args.run)
    data = spicedata.read_wrdata(folder / "lane.txt")
    model = json.loads((folder / "frontend.json").read_text())
    pulse = model["pulse"]
    grid = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["h_v"]))
    h = np.array(pulse["h_v"])
    bits = prbs.prbs7(args.preamble + lane.COMPARED_BITS + lane.TRAILING_BITS)

    t = data["time"]
    diff = data["v(xafe.ctlep)"] - data["v(xafe.ctlen)"]
    edges = np.sort(np.concatenate([measure.rising_edges(t, data[f"v(ck{k})"], args.vdd / 2)
                                    for k in range(4)]))
    first = lane.T_START + args.preamble * lane.UI + eye.main_peak(grid, h)
    last = lane.T_START + (args.preamble + lane.COMPARED_BITS) * lane.UI + eye.main_peak(grid, h)
    edges = edges[(edges > first) & (edges < last)]
    window = np.linspace(-lane.UI, lane.UI, 201)

    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=80)
    for edge in edges:
        axes.plot(1e12 * window, 1e3 * np.interp(edge + window, t, diff), color="tab:blue", alpha=0.12, lw=0.8)
        modelled = eye.superposition(grid, h, bits, edge + window, model["v_offset_v"])
        axes.plot(1e12 * window, 1e3 * modelled, color="tab:orange", alpha=0.12, lw=0.8)
    axes.plot([], [], color="tab:blue", label="transistors")
    axes.plot([], [], color="tab:orange", label="model, superposition of its pulse")
    axes.axvline(0, color="k", lw=0.8, ls="--")
    for threshold in range(-300, 301, 100):
        axes.axhline(threshold, color="0.7", lw=0.5)
    axes.set_xlabel("time from sampling edge (ps)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title("CTLE output over the lane's compared bits", fontsize=10)
    axes.legend(loc="upper right", fontsize=7)
    figure.text(0.01, 0.01, textwrap.fill(args.caption, 110), fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(args.out)
    print(f"# {len(edges)} sampling edges folded into {args.out}")


if __name__ == "__main__":
    main()
