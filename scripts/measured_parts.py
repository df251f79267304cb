import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figrix import spicedata  # noqa: E402
from figrix.model import bench, blocks, budget, eye, frontend  # noqa: E402

COMPARATORS = 7
IDEAL_MV = [1e3 * value for value in blocks.IDEAL_THRESHOLDS]
LIMIT_UI = 0.25  # the specification's timing margin row
AGREE_UI = 0.002  # recomputed nominal margin against the one the model bench printed (4 digits)
MARGIN_KEYS = ("lock_phase_s", "tap_history", "noise_rms_v", "bounded_jitter_s", "random_jitter_s",
               "thresholds_v", "offset_v")
LOG_NAMES = tuple(f"threshold_mv_d{j}" for j in range(COMPARATORS)) + (
    "decisions", "unresolved_decisions", "worst_error_mv")


class PartsError(ValueError):
    pass


# PARSING

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PartsError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _reject_constant(name):
    raise PartsError(f"non-finite number {name}")


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise PartsError(f"no {path.name} at {path.parent}")
    try:
        return json.loads(path.read_text(), parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise PartsError(f"{path.name} is not valid JSON: {error}") from None


def read_figures(path, names):
    """The named figures of a bench's log, from its name = number lines; a figure printed twice,
    not as a finite number, or a failed measure fails."""
    try:
        figures = spicedata.read_figures(Path(path).read_text(errors="replace"))
    except ValueError as error:
        raise PartsError(f"{Path(path).name}: {error}") from None
    return {name: value for name, value in figures.items() if name in names}


def read_margin_inputs(path):
    """The model run's lock, tap history, noise, jitter, nominal thresholds and CTLE offset."""
    data = read_json(path)
    if not isinstance(data, dict):
        raise PartsError("margin_inputs.json must hold an object")
    missing = [key for key in MARGIN_KEYS if key not in data]
    if missing:
        raise PartsError("margin_inputs.json lacks " + ", ".join(missing))
    inputs = {key: _finite(data[key], key) for key in
              ("lock_phase_s", "noise_rms_v", "bounded_jitter_s", "random_jitter_s", "offset_v")}
    for key in ("noise_rms_v", "bounded_jitter_s", "random_jitter_s"):
        if inputs[key] < 0:
            raise PartsError(f"{key} is negative")
    thresholds = data["thresholds_v"]
    if not isinstance(thresholds, list) or len(thresholds) != COMPARATORS:
        raise PartsError(f"thresholds_v must hold {COMPARATORS} numbers")
    inputs["thresholds_v"] = np.array([_finite(value, "thresholds_v") for value in thresholds])
    history = data["tap_history"]
    if not isinstance(history, list) or not history:
        raise PartsError("tap_history must be a non-empty list of [taps, words]")
    try:
        inputs["decide"] = eye.held_decisions([(np.array(taps), words) for taps, words in history])
    except (TypeError, ValueError) as error:  # EyeError is a ValueError
        raise PartsError(f"tap_history: {error}") from None
    inputs["tap_history"] = history
    return inputs


def read_model_run(folder):
    """Everything a part's margin takes from one model run, checked to come from that one run."""
    folder = Path(folder)
    inputs = read_margin_inputs(folder / "margin_inputs.json")
    try:
        front = frontend.load(folder / "frontend.json")
    except frontend.FrontEndError as error:
        raise PartsError(f"frontend.json: {error}") from None
    if abs(front.v_offset - inputs["offset_v"]) > 1e-9:
        raise PartsError("frontend.json and margin_inputs.json give different CTLE offsets")
    if np.max(np.abs(front.thresholds - inputs["thresholds_v"][None, :])) > 1e-9:
        raise PartsError("frontend.json and margin_inputs.json give different thresholds")
    if abs(front.noise_rms - inputs["noise_rms_v"]) > 1e-9:
        raise PartsError("frontend.json and margin_inputs.json give different noise")
    # bench.bathtub_margin applies the budget's random jitter itself, so the run must have used it
    if abs(inputs["random_jitter_s"] - budget.RANDOM_JITTER) > 1e-15:
        raise PartsError(f"the run's random jitter {1e12 * inputs['random_jitter_s']:g} ps differs from "
                         f"budget.RANDOM_JITTER {1e12 * budget.RANDOM_JITTER:g} ps, which bench.bathtub_margin applies")
    # The bench's own nominal margin shows that its run formed one; the recomputed one must match it.
    log = folder / "command.log"
    if not log.is_file():
        raise PartsError(f"no command.log at {folder}, so the model bench's own figures are unknown")
    figures = read_figures(log, ("timing_margin_nominal_ui", "timing_margin_ui"))
    if "timing_margin_nominal_ui" not in figures:
        raise PartsError("the model bench printed no timing_margin_nominal_ui, so its run formed no margin")
    reported = [line.strip("# ").strip() for line in log.read_text(errors="replace").splitlines()
                if line.startswith("# ") and "failed" in line]
    return {
        **inputs,
        "corner": front.corner,
        "measured": {"grid": front.pulse_t0 + front.pulse_dt * np.arange(front.pulse.size),
                     "h": front.pulse, "offset": inputs["offset_v"]},
        "printed": figures,
        "reported": reported,
    }


def read_sample_log(path):
    """One threshold sample: its seven thresholds (mV), worst error (mV), unresolved decisions.

    A failed search, a log that stops short, a threshold printed twice or not at all, a
    threshold that is not a number, thresholds that do not ascend, or a worst error that the
    thresholds do not give, each raise PartsError with the reason.
    """
    path = Path(path)
    if not path.is_file():
        raise PartsError(f"no run.log in {path.parent.name}")
    text = path.read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if line.strip().startswith("threshold search failed")]
    if failed:
        raise PartsError(failed[0])
    figures = read_figures(path, LOG_NAMES)
    thresholds = []
    for name in LOG_NAMES[:COMPARATORS]:
        if name not in figures:
            raise PartsError(f"{name} is not printed")
        thresholds.append(figures[name])
    if "worst_error_mv" not in figures:
        raise PartsError("worst_error_mv is not printed, so the search did not finish")
    if np.any(np.diff(thresholds) <= 0):
        raise PartsError("the thresholds do not ascend: " + ", ".join(f"{value:g}" for value in thresholds))
    worst = max(abs(value - ideal) for value, ideal in zip(thresholds, IDEAL_MV))
    if abs(worst - figures["worst_error_mv"]) > 0.01:
        raise PartsError(f"worst_error_mv {figures['worst_error_mv']:g} disagrees with the thresholds ({worst:g})")
    return {"thresholds_mv": thresholds, "worst_error_mv": worst,
            "unresolved": int(figures.get("unresolved_decisions", 0)),
            "decisions": int(figures.get("decisions", 0))}


def sample_folders(folder, corner, count):
    """{n: folder} for samples 1..count of the corner; a sample outside that range fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PartsError(f"no threshold run folder at {folder}")
    found = {}
    for path in folder.glob(f"{corner}_sample_*"):
        suffix = path.name[len(corner) + len("_sample_"):]
        if not suffix.isdigit() or not 1 <= int(suffix) <= count:
            raise PartsError(f"{path.name} lies outside samples 1 to {count}")
        found[int(suffix)] = path
    return {number: found.get(number, folder / f"{corner}_sample_{number}") for number in range(1, count + 1)}


# MARGINS

def part_margin(model, thresholds_v):
    """(margin UI, left UI, right UI) of one part whose four slices share thresholds_v."""
    margin, left, right, *_ = bench.bathtub_margin(model["measured"], model["decide"], thresholds_v,
                                                  model["noise_rms_v"], model["bounded_jitter_s"],
                                                  model["lock_phase_s"])
    return margin, left / blocks.UI, right / blocks.UI


def measure_parts(model, folders):
    """Each sample's part: a dict with sample, and either its figures or its failure."""
    parts = []
    for number, folder in sorted(folders.items()):
        part = {"sample": number}
        try:
            sample = read_sample_log(folder / "run.log")
            part.update(sample)
            thresholds = 1e-3 * np.array(sample["thresholds_mv"])
            try:
                part["margin_ui"], part["left_ui"], part["right_ui"] = part_margin(model, thresholds)
            except eye.EyeError as error:
                raise PartsError(f"the bathtub can't be formed: {error}") from None
        except PartsError as error:
            part["failure"] = str(error)
        parts.append(part)
    return parts


def spread(parts, limit=LIMIT_UI):
    formed = [part for part in parts if "failure" not in part]
    result = {"formed": len(formed), "failed": len(parts) - len(formed)}
    if formed:
        margins = np.array([part["margin_ui"] for part in formed])
        worst, best = formed[int(np.argmin(margins))], formed[int(np.argmax(margins))]
        result.update({"worst_ui": worst["margin_ui"], "worst_sample": worst["sample"],
                       "median_ui": float(np.median(margins)),
                       "best_ui": best["margin_ui"], "best_sample": best["sample"],
                       "below_limit": int(np.sum(margins < limit))})
    return result


# REPORT

def report(model, parts, out=print):
    nominal, left, right = part_margin(model, model["thresholds_v"])
    printed = model["printed"]["timing_margin_nominal_ui"]
    words = sum(int(words) for _, words in model["tap_history"])
    out(f"# model run at {model['corner']}: lock {1e12 * model['lock_phase_s']:.1f} ps, "
        f"{len(model['tap_history'])} tap sets over {words} words in ACTIVE, "
        f"noise {1e3 * model['noise_rms_v']:.2f} mV rms, bounded jitter {1e12 * model['bounded_jitter_s']:.1f} ps pp, "
        f"random jitter {1e12 * model['random_jitter_s']:.1f} ps rms")
    for line in model["reported"]:
        out(f"# the model bench reported: {line}")
    out("# each part is one threshold sample's seven thresholds in all four slices: the bench measures "
        "slice 0 alone in each sample")
    for part in parts:
        if "failure" in part:
            out(f"sample {part['sample']:2d}: FAILED: {part['failure']}")
        else:
            out(f"sample {part['sample']:2d}: worst threshold error {part['worst_error_mv']:6.2f} mV, "
                f"margin {part['margin_ui']:.3f} UI, edges {part['left_ui']:+.3f} {part['right_ui']:+.3f} UI"
                + (f", {part['unresolved']} of {part['decisions']} decisions unresolved" if part["unresolved"] else ""))
    formed = [part for part in parts if "failure" not in part]
    if formed:
        mean = np.mean([part["thresholds_mv"] for part in formed], axis=0)
        out("# mean measured threshold less the model run's (mV, d0..d6): "
            + " ".join(f"{value:+.1f}" for value in mean - 1e3 * model["thresholds_v"]))
    figures = spread(parts)
    out(f"parts_formed = {figures['formed']}")
    out(f"parts_failed = {figures['failed']}")
    if formed:
        out(f"margin_worst_ui = {figures['worst_ui']:.4f}  # sample {figures['worst_sample']}")
        out(f"margin_median_ui = {figures['median_ui']:.4f}")
        out(f"margin_best_ui = {figures['best_ui']:.4f}  # sample {figures['best_sample']}")
        out(f"parts_below_0p25_ui = {figures['below_limit']}  # of {figures['formed']} formed")
    out(f"margin_nominal_ui = {nominal:.4f}  # edges {left:+.3f} {right:+.3f} UI, the model run's thresholds")
    agree = abs(printed - nominal) <= AGREE_UI
    out(f"# the model bench printed timing_margin_nominal_ui = {printed:.4g}"
        + ("" if agree else f", {abs(printed - nominal):.4f} UI from the recomputed one"))
    drawn = model["printed"].get("timing_margin_ui")
    if drawn is not None:
        out(f"# the model bench's worst of its drawn parts: timing_margin_ui = {drawn:.4g}")
    return figures, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's timing margin for each measured threshold sample")
    parser.add_argument("--model", required=True, help="a model run's folder: frontend.json, margin_inputs.json")
    parser.add_argument("--thresholds", required=True, help="the threshold run's folder of CORNER_sample_N")
    parser.add_argument("--samples", type=int, default=30, help="samples the threshold run measured")
    args = parser.parse_args(argv)
    try:
        model = read_model_run(args.model)
        folders = sample_folders(args.thresholds, model["corner"], args.samples)
    except PartsError as error:
        print(f"# measured parts failed: {error}")
        return 1
    parts = measure_parts(model, folders)
    figures, agree = report(model, parts)
    if not agree:
        print("# measured parts failed: the recomputed nominal margin differs from the model bench's")
        return 1
    if figures["failed"] or not figures["formed"]:
        print(f"# {figures['failed']} of {len(parts)} samples failed, listed above")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
