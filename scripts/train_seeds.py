import argparse
import json
import os
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Four workers share the trainings and their margins, and threaded BLAS would take every core.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from figrix import spicedata  # noqa: E402
from figrix.model import bench, budget, eye, frontend  # noqa: E402

MARGIN_KEYS = ("lock_phase_s", "tap_history", "noise_rms_v", "bounded_jitter_s", "random_jitter_s")
LOG_KEYS = ("worst_part", "dither_pp_codes", "timing_margin_ui", "timing_margin_nominal_ui")


class SeedsError(ValueError):
    pass


# READING A MODEL RUN

def read_run(folder):
    """What the trainings take from one run of bench model: its front-end file, the nominal
    part's lock, taps and jitter, and the worst part's number and thresholds."""
    folder = Path(folder)
    try:
        front = frontend.load(folder / "frontend.json")
    except frontend.FrontEndError as error:
        raise SeedsError(f"frontend.json: {error}") from None
    if np.any(front.thresholds != front.thresholds[0]):
        raise SeedsError("the front-end file's slices have different thresholds, so it is no nominal part's")

    path = folder / "margin_inputs.json"
    if not path.is_file():
        raise SeedsError(f"no margin_inputs.json in {folder}")
    try:
        inputs = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SeedsError(f"margin_inputs.json is not valid JSON: {error}") from None
    missing = [key for key in MARGIN_KEYS if key not in inputs]
    if missing:
        raise SeedsError("margin_inputs.json lacks " + ", ".join(missing))
    if abs(inputs["random_jitter_s"] - budget.RANDOM_JITTER) > 1e-15:
        raise SeedsError("the run's random jitter differs from the budget's, which the margins apply")

    log = folder / "command.log"
    if not log.is_file():
        raise SeedsError(f"no command.log in {folder}, so the run's worst part and dither are unknown")
    try:
        printed = spicedata.read_figures(log.read_text(errors="replace"))
    except ValueError as error:
        raise SeedsError(f"command.log: {error}") from None
    missing = [key for key in LOG_KEYS if key not in printed]
    if missing:
        raise SeedsError("bench model printed no " + ", ".join(missing))
    worst = int(printed["worst_part"])
    if worst != printed["worst_part"] or not 0 <= worst < budget.PARTS:
        raise SeedsError(f"worst_part {printed['worst_part']:g} is not one of the {budget.PARTS} parts")

    drawn = eye.part_thresholds(front.thresholds[:1], budget.PARTS, budget.MISMATCH_SIGMA, budget.PART_SEED)
    parts_file = folder / "parts.json"
    if parts_file.is_file():
        try:
            recorded = np.array(json.loads(parts_file.read_text())["parts"][worst]["thresholds_v"], dtype=float)
        except (json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
            raise SeedsError(f"parts.json holds no thresholds for part {worst}: {error}") from None
        if recorded.shape != drawn[worst].shape or not np.allclose(recorded, drawn[worst], rtol=0, atol=1e-12):
            raise SeedsError(f"parts.json gives part {worst} other thresholds than the drawing")

    dither = printed["dither_pp_codes"]
    return {
        "corner": front.corner,
        "frontend": folder / "frontend.json",
        "pulse": {"grid": front.pulse_t0 + front.pulse_dt * np.arange(front.pulse.size), "h": front.pulse,
                  "offset": front.v_offset},
        "nominal_thresholds": front.thresholds[0],
        "worst": worst,
        "worst_thresholds": drawn[worst],
        "nominal": {"lock_phase_s": inputs["lock_phase_s"], "tap_history": inputs["tap_history"]},
        "noise_rms_v": inputs["noise_rms_v"],
        "bounded_jitter_s": inputs["bounded_jitter_s"],
        "jitter_less_dither_s": inputs["bounded_jitter_s"] - dither * budget.PI_STEP,
        "printed": printed,
    }


# TRAININGS

def train(runs, seeds, work):
    """Nominal and worst part of each run trained with each seed, then judged, all on the bench's
    pool. Returns {(corner, label): [part, ...]} in seed order."""
    plan = []
    for run in runs:
        corner = run["corner"]
        for label, thresholds in (("nominal part", None), (f"part {run['worst']}", run["worst_thresholds"])):
            for seed in seeds:
                name = f"{corner}_{label.replace(' ', '_')}_seed_{seed}"
                rows = None if thresholds is None else np.asarray(thresholds).tolist()
                plan.append((run, label, (name, str(run["frontend"]), str(Path(work) / corner), rows, seed)))
    trained = bench.pool_map(bench.train_job, [job for _, _, job in plan])

    jobs = []
    for (run, label, job), part in zip(plan, trained):
        dither = part.get("dither_pp_codes")
        thresholds = run["nominal_thresholds"] if job[3] is None else np.asarray(job[3])
        jobs.append({"measured": run["pulse"], "thresholds": thresholds, "sigma": run["noise_rms_v"],
                     "dj": None if dither is None else run["jitter_less_dither_s"] + dither * budget.PI_STEP,
                     "part": part, "nominal": run["nominal"], "nominal_dj": run["bounded_jitter_s"]})
    judged = bench.pool_map(bench.judge_job, jobs)

    results = {}
    for (run, label, _), part, margins in zip(plan, trained, judged):
        merged = {**part, **{key: value for key, value in margins.items() if key != "jittered"},
                  "cpu_s": part["cpu_s"] + margins["cpu_s"]}
        results.setdefault((run["corner"], label), []).append(merged)
    return results


# REPORT

def summary(corner, label, parts, printed):
    margins = [part["margin"] for part in parts]
    formed = [part for part in parts if not bench.counted_out(part)]
    failed = sum("failure" in part for part in parts)
    text = (f"# {corner} {label} over {len(parts)} seeds: margin {min(margins):.3f} to {max(margins):.3f} UI, "
            f"median {float(np.median(margins)):.3f} UI; {len(parts) - len(formed) - failed} left ACTIVE or never "
            f"reached it, {failed} failed, {sum(not part['centred'] for part in formed)} not centred")
    if formed:
        locks = [1e12 * part["lock_phase_s"] for part in formed]
        dithers = [part["dither_pp_codes"] for part in formed]
        taps = Counter(tuple(part["taps"]) for part in formed)
        centring = [part["margin_centring"] for part in formed if part["margin_centring"] is not None]
        text += (f"; lock {min(locks):.1f} to {max(locks):.1f} ps; dither {min(dithers)} to {max(dithers)} codes; "
                 "most-held taps " + ", ".join(f"{list(key)} {count}" for key, count in taps.most_common()))
        if centring:
            text += f"; centring {min(centring):.3f} UI at worst"
    if label == "nominal part":
        text += f"; bench model gave {printed['timing_margin_nominal_ui']:.3f} UI"
    else:
        text += f"; bench model gave {printed['timing_margin_ui']:.3f} UI"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="The nominal and the worst part of bench model runs, each trained "
                                                 "with several noise seeds on the run's front-end file")
    parser.add_argument("runs", nargs="+", help="a model run's folder: frontend.json, margin_inputs.json, command.log")
    parser.add_argument("--seeds", type=int, default=20, help="seeds 1 to this for each part")
    parser.add_argument("--work", default=str(ROOT / "build" / "seeds" / "training"),
                        help="folder of the trainings' runs and logic builds")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")

    failures, runs = [], []
    for folder in args.runs:
        try:
            runs.append(read_run(folder))
        except SeedsError as error:
            failures.append(f"{folder}: {error}")
    for run in runs:
        print(f"# {run['corner']}: nominal part and part {run['worst']}, the worst of bench model's run in "
              f"{Path(run['frontend']).parent}, seeds 1 to {args.seeds}")

    wall, cpu = time.perf_counter(), bench.cpu_seconds()
    results = train(runs, range(1, args.seeds + 1), args.work) if runs else {}
    for (corner, label), parts in results.items():
        for part in parts:
            print(bench.part_line(f"{corner} {label}", part))
            if "failure" in part:
                failures.append(f"{corner} {label} seed {part['seed']}: {part['failure']}")
    for run in runs:
        for label in ("nominal part", f"part {run['worst']}"):
            print(summary(run["corner"], label, results[(run["corner"], label)], run["printed"]))
    print(f"# {sum(len(parts) for parts in results.values())} trainings on {bench.PART_WORKERS} processes: "
          f"{time.perf_counter() - wall:.0f} s wall, {bench.cpu_seconds() - cpu:.0f} CPU-s")

    if failures:
        print(f"# {len(failures)} failed:")
        for failure in failures:
            print(f"#   {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
