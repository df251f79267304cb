#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from figrix.model import training  # noqa: E402
from figrix.model.frontend import load  # noqa: E402
from figrix.model.training import Record, TrainingError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic" / "frontend_tt.json"
BUILD = ROOT / "build" / "plots"
COLD_PLOT = ROOT / "doc" / "plots" / "training_cold_start.png"
IDLE_PLOT = ROOT / "doc" / "plots" / "training_idle_exit.png"
RUN = "model: logic in Icarus around tests/cases/logic/frontend_tt.json, make plots (scripts/plot_training.py)"

STATES = ("OFF", "BIAS_SETTLE", "CDR_LOCK", "TRAIN", "DECISION_DIRECTED", "ACTIVE", "IDLE", "CENTRE")
TAPS = ("tap_pre", "tap_main", "tap_post1", "tap_post2")
TAP_LABELS = ("pre", "main", "post1", "post2")
IDLE_NS = 20000
TRAINING_ROW_US = 2.0           # idle-exit training time, specification
LEAD_US = 0.3                   # shown ahead of each change of interest
TAIL_US = 0.05


# TRACES

def errors_per_word(record, rows, latency):
    """Wrong decisions in each word, counted over the decisions whose sent bit is known.

    A word that holds no such decision (pipeline fill, front end off, quiet
    far end) gives NaN, so it is left out of the plot instead of counting as
    32 errors.
    """
    if latency is None:
        raise TrainingError("no latency: the run never reached error-free data")
    rows = np.asarray(rows, dtype=np.int64)
    if rows.size == 0:
        return np.zeros(0)
    bits, samples = record.decisions(rows)
    index = samples - int(latency)
    inside = (index >= 0) & (index < record.expected.size)
    sent = np.where(inside, record.expected[np.clip(index, 0, record.expected.size - 1)], -1)
    known = (sent >= 0).reshape(-1, 32)
    wrong = (known & (bits != sent).reshape(-1, 32)).sum(axis=1).astype(float)
    wrong[~known.any(axis=1)] = np.nan
    return wrong


def traces(record, zero_ps, latency, start_ps=None):
    """Time in us from zero_ps, state, applied code, taps and errors per word, from start_ps on."""
    rows = np.flatnonzero(record["time_ps"] >= (zero_ps if start_ps is None else start_ps))
    if rows.size == 0:
        raise TrainingError("the record holds no words in the plotted window")
    if np.any(record["unknown"][rows] == 1):
        raise TrainingError("the monitor held unknown bits in the plotted window")
    delivered = record["en_clk"][rows] == 1
    errors = np.full(rows.size, np.nan)
    errors[delivered] = errors_per_word(record, rows[delivered], latency)
    return {
        "time_us": (record["time_ps"][rows] - zero_ps) / 1e6,
        "state": record["state"][rows],
        "code": record.unwrapped_codes(rows),
        "taps": np.stack([record[name][rows] for name in TAPS], axis=1),
        "errors": errors,
    }


def axis_segments(start, pause, resume, stop):
    """Time ranges to draw, leaving out pause..resume when the rest would be squeezed by it."""
    if not start <= pause <= resume <= stop:
        raise ValueError(f"segments must rise: {start}, {pause}, {resume}, {stop}")
    if resume - pause > 2 * ((pause - start) + (stop - resume)):
        return [(start, pause), (resume, stop)]
    return [(start, stop)]


# DRAWING

def draw(path, trace, segments, title, caption, marks):
    """Four panels against time, with the time axis broken between segments.

    marks holds (time_us, label, colour) for vertical lines across every panel.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spans = [stop - start for start, stop in segments]
    widths = [max(span, 0.15 * max(spans)) for span in spans]
    figure, axes = plt.subplots(4, len(segments), figsize=(7.2, 6.4), dpi=90, sharey="row", squeeze=False,
                                gridspec_kw={"width_ratios": widths, "height_ratios": (1.1, 1, 1.3, 0.9)})
    time_us = trace["time_us"]
    for column, (start, stop) in enumerate(segments):
        state, code, taps, errors = axes[:, column]
        state.step(time_us, trace["state"], where="post", color="tab:blue")
        code.step(time_us, trace["code"], where="post", color="tab:purple")
        for index, label in enumerate(TAP_LABELS):
            taps.step(time_us, trace["taps"][:, index], where="post",
                      label=f"{label}, final {int(trace['taps'][-1, index])}")
        errors.step(time_us, trace["errors"], where="post", color="tab:red")
        errors.plot(time_us, trace["errors"], ".", color="tab:red", markersize=2)
        for axis in axes[:, column]:
            axis.set_xlim(start, stop)
            axis.grid(True, alpha=0.3)
            for when, label, colour in marks:
                if start <= when <= stop:
                    axis.axvline(when, color=colour, linestyle="--", linewidth=1)
        for when, label, colour in marks:
            if start <= when <= stop:
                state.annotate(label, (when, 0.0), xycoords=("data", "axes fraction"), xytext=(-3, 4),
                               textcoords="offset points", fontsize=7, color=colour, ha="right")
        if column > 0:
            for axis in axes[:, column]:
                axis.spines["left"].set_visible(False)
                axis.tick_params(left=False)
        if column < len(segments) - 1:
            for axis in axes[:, column]:
                axis.spines["right"].set_visible(False)

        # Break marks on the bottom axis only, to keep the panels clean
        if len(segments) > 1:
            mark = dict(marker=[(-1, -1.5), (1, 1.5)], markersize=8, linestyle="none", color="k",
                        mec="k", mew=1, clip_on=False)
            if column > 0:
                errors.plot([0], [0], transform=errors.transAxes, **mark)
            if column < len(segments) - 1:
                errors.plot([1], [0], transform=errors.transAxes, **mark)

    first = axes[:, 0]
    first[0].set_yticks(range(len(STATES)))
    first[0].set_yticklabels(STATES, fontsize=7)
    first[0].set_ylim(-0.5, len(STATES) - 0.5)
    first[0].set_ylabel("state", fontsize=8)
    first[1].set_ylabel("applied code", fontsize=8)
    first[2].set_ylabel("FFE taps (LSB)", fontsize=8)
    first[3].set_ylabel("errors / word", fontsize=8)
    first[3].set_ylim(-1, 33)
    low, high = first[2].get_ylim()
    first[2].set_ylim(low - 2, high + 0.35 * (high - low))
    axes[2, -1].legend(fontsize=7, ncol=4, loc="upper right", handlelength=1.2, columnspacing=1.0,
                       borderaxespad=0.2)
    compared, wrong = np.sum(np.isfinite(trace["errors"])), np.nansum(trace["errors"])
    axes[3, -1].text(0.02, 0.9, f"{int(wrong)} wrong decisions in {compared} words compared, rx_valid or not",
                     transform=axes[3, -1].transAxes, ha="left", va="top", fontsize=7,
                     bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    for axis in axes.ravel():
        axis.tick_params(labelsize=7)
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.012, caption, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1), w_pad=0.6)

    # The label spans every segment, so it is placed after the layout is fixed
    left, right = axes[3, 0].get_position(), axes[3, -1].get_position()
    figure.text(0.5 * (left.x0 + right.x1), left.y0 - 0.045, "time from link_en rising (us)", ha="center",
                va="top", fontsize=8)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# RUNS

def cold_start_plot(frontend, path):
    result = training.cold_start(frontend, BUILD)
    record = Record.read(result["run"], result["cpu_s"])
    if result["cold_start_training_ns"] is None:
        raise TrainingError("the cold start never reached error-free data")
    request = record.event("request")
    trace = traces(record, request, result["latency_samples"], start_ps=request - 100e3)
    time_us = trace["time_us"]

    # Break the axis over the common-mode wait, from BIAS_SETTLE to CDR_LOCK
    bias = time_us[np.flatnonzero(trace["state"] == STATES.index("BIAS_SETTLE"))[0]]
    lock = time_us[np.flatnonzero(trace["state"] == STATES.index("CDR_LOCK"))[0]]
    segments = axis_segments(time_us[0], bias + LEAD_US, lock - LEAD_US, time_us[-1] + TAIL_US)

    trained_us = result["cold_start_training_ns"] / 1e3
    wait_us = frontend.cm_wait_ns / 1e3
    caption = f"{RUN}\nFar end at {frontend.offset_ppm:+g} ppm, seed 1."
    if len(segments) > 1:
        caption += f" The time axis is broken over the {wait_us:.0f} us wait for the input common mode."
    draw(path, trace, segments, f"Training from cold start, model at {frontend.corner}: "
         f"error-free data after {trained_us:.2f} us", caption,
         [(trained_us, f"error-free {trained_us:.2f} us", "tab:green")])
    return result


def idle_exit_plot(frontend, path):
    result = training.idle_exit(frontend, BUILD, idle_ns=IDLE_NS)
    record = Record.read(result["run"], result["cpu_s"])
    if result["idle_exit_training_ns"] is None:
        raise TrainingError("the idle exit never reached error-free data")
    exit_ps = record.event("exit")
    trace = traces(record, exit_ps, result["latency_samples"], start_ps=exit_ps - LEAD_US * 1e6)

    trained_us = result["idle_exit_training_ns"] / 1e3
    stop = max(trace["time_us"][-1], TRAINING_ROW_US) + 0.1
    caption = (f"{RUN}\nFar end at {frontend.offset_ppm:+g} ppm, seed 1, {IDLE_NS / 1e3:g} us in IDLE after "
               f"{result['active_words']:,} words of ACTIVE, held code {result['phase_error_steps']:+.1f} steps "
               f"from the far end at the exit.")
    draw(path, trace, [(trace["time_us"][0], stop)],
         f"Training from idle exit with held codes, model at {frontend.corner}: "
         f"error-free data after {trained_us:.2f} us", caption,
         [(trained_us, f"error-free {trained_us:.2f} us", "tab:green"),
          (TRAINING_ROW_US, f"specification {TRAINING_ROW_US:g} us", "tab:red")])
    return {**result, "taps": [int(tap) for tap in trace["taps"][-1]], "code": int(trace["code"][-1] % 128)}


def main():
    before = os.times()
    frontend = load(CASE)
    cold = cold_start_plot(frontend, COLD_PLOT)
    idle = idle_exit_plot(frontend, IDLE_PLOT)
    after = os.times()
    cpu = sum(getattr(after, name) - getattr(before, name)
              for name in ("user", "system", "children_user", "children_system"))

    print(f"cold start: error-free after {cold['cold_start_training_ns']} ns, taps {cold['taps']}, "
          f"code {cold['phase_code']}, time-out {cold['timeout']}, {cold['cpu_s']} CPU-s in Icarus")
    print(f"idle exit: error-free after {idle['idle_exit_training_ns']} ns, held taps {idle['held_taps']}, "
          f"taps {idle['taps']} and code {idle['code']} at the end, fallback {idle['fallback']}, "
          f"time-out {idle['timeout']}, {idle['cpu_s']} CPU-s in Icarus")
    print(f"plots {COLD_PLOT.name} and {IDLE_PLOT.name} drawn, {cpu:.1f} CPU-s in all")


if __name__ == "__main__":
    sys.exit(main())
