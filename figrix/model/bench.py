import json
import math
import multiprocessing
import os
import time
from pathlib import Path

import numpy as np

from figrix.model import blocks, budget, eye, lmsmap

UI = blocks.UI
PI_STEP = UI / 32


def phase_deviation(phase):
    """Each measured code's edge against equal steps through the first code's edge."""
    codes = np.array(phase["codes"])
    edges = np.array(phase["ck0_edge"])
    ideal = edges[0] + codes * PI_STEP
    return [float(value) for value in blocks.wrapped(edges - ideal)]


# TRAINING

TRAINING_RUNS = ("idle exit", "idle exit short", "idle exit short reverse", "idle fallback", "cold start",
                 "nominal part")
PART_WORKERS = 4  # processes that train and judge the parts, fixed so that a run repeats on any machine
NOMINAL_SEED = 1

_worker = {}


def cpu_seconds():
    """CPU time of this process and of its children that have ended."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def _start_worker(numbers):
    _worker["number"] = numbers.get()


def pool_map(function, jobs):
    """function over jobs on PART_WORKERS processes, the results in the order of the jobs."""
    context = multiprocessing.get_context("fork")
    numbers = context.SimpleQueue()
    for number in range(PART_WORKERS):
        numbers.put(number)
    pool = context.Pool(PART_WORKERS, initializer=_start_worker, initargs=(numbers,))
    try:
        results = pool.map(function, jobs, chunksize=1)
        pool.close()
    except BaseException:
        pool.terminate()
        raise
    finally:
        pool.join()
    return results


def train_job(job):
    """One part's training in a worker, job being (name, front-end file, run folder, thresholds
    or None, seed), with the logic built in the worker's own folder. A failure is handed back as
    the part's result."""
    from figrix.model import training

    name, frontend_path, folder, thresholds, seed = job
    start = cpu_seconds()
    try:
        result = training.train_part(frontend_path, Path(folder) / f"build_{_worker.get('number', 0)}",
                                     thresholds=thresholds, seed=seed, name=name, runs_dir=folder)
    except Exception as error:  # the training harness is another module; any failure of it is reported
        result = {"failure": f"{type(error).__name__}: {error}", "seed": seed}
    result["cpu_s"] = round(cpu_seconds() - start, 1)
    return result


def train_parts(frontend_path, folder, drawn=()):
    """The nominal part (the front end's thresholds, seed 1) and each drawn part (its own four rows
    of thresholds and seed part_seed(index)) trained on the worker pool. Returns (nominal result,
    drawn results, wall seconds, CPU seconds)."""
    jobs = [("nominal", str(frontend_path), str(folder), None, NOMINAL_SEED)]
    jobs += [(f"part_{index:02d}", str(frontend_path), str(folder), np.asarray(rows).tolist(), part_seed(index))
             for index, rows in enumerate(drawn)]
    wall, cpu = time.perf_counter(), cpu_seconds()
    results = pool_map(train_job, jobs)
    return results[0], results[1:], time.perf_counter() - wall, cpu_seconds() - cpu


def part_seed(index):
    """Noise seed of drawn part `index`, counted from 0."""
    return index + 1


def run_training(frontend_path, build_dir, log, outcomes=None, runs=TRAINING_RUNS, drawn=()):
    """Idle exit, cold start and the nominal part's own training from the logic around the model, or
    those of them that runs names. With the nominal part, each of the drawn parts' thresholds trains
    too, on the worker pool.

    Each run stands alone, so the loop's lock phase is still formed when training
    from idle fails. Returns (figures, CPU seconds, failures); an outcomes dict receives
    each run's whole result, the drawn parts' as a list under "parts".
    """
    from figrix.model import frontend as frontend_model
    from figrix.model import training

    start = cpu_seconds()
    frontend = frontend_model.load(frontend_path)
    known = {
        "idle exit": lambda: training.idle_exit(frontend, build_dir),
        "idle exit short": lambda: training.idle_exit(frontend, build_dir, active_words=training.SHORT_ACTIVE_WORDS,
                                                      name="idle_exit_short"),
        "idle exit short reverse": lambda: training.idle_exit(
            frontend, build_dir, active_words=training.SHORT_ACTIVE_WORDS, offset_ppm=-frontend.offset_ppm,
            name="idle_exit_short_reverse"),
        "idle fallback": lambda: training.idle_exit(frontend, build_dir, absent=True, name="idle_fallback"),
        "cold start": lambda: training.cold_start(frontend, build_dir),
    }
    results, failures = {}, []
    for name, run in known.items():
        if name not in runs:
            continue
        try:
            results[name] = run()
        except Exception as error:  # the training harness is another module; any failure of it is reported
            failures.append(f"{name}: {type(error).__name__}: {error}")
    parts = []
    if "nominal part" in runs:
        nominal, parts, wall, cpu = train_parts(frontend_path, Path(build_dir) / "parts", drawn)
        log(f"# {len(parts) + 1} parts trained on {PART_WORKERS} processes: {wall:.0f} s wall, {cpu:.0f} CPU-s")
        if "failure" in nominal:
            failures.append(f"nominal part: {nominal['failure']}")
        elif nominal["left_active"]:
            failures.append(f"nominal part: {nominal['reason']}")
        else:
            results["nominal part"] = nominal
    if outcomes is not None:
        outcomes.update(results)
        if "nominal part" in runs:
            outcomes["parts"] = parts
            outcomes["parts_training_time"] = (wall, cpu)

    figures = {}
    for name in ("idle exit", "idle exit short", "idle exit short reverse", "idle fallback", "cold start"):
        if name in results:
            result = results[name]
            log(f"# {name}: timeout {result['timeout']}, errors after {result['errors_after']}, "
                f"{result['cpu_s']} CPU-s")
    for name, prefix in (("idle exit", "idle_exit"), ("idle exit short", "idle_exit_short"),
                         ("idle exit short reverse", "idle_exit_short_reverse")):
        if name not in results or "phase_error_steps" not in results[name]:
            continue
        idle = results[name]
        if idle["fallback"]:
            log(f"# {name} fell back to cold training")
        log(f"# {name} after {idle['active_words']} words of ACTIVE at {idle['offset_ppm']:g} ppm: held rate "
            f"{idle['held_rate']} measured over {idle['rate_span_words']} words; words from the exit "
            + ", ".join(f"{state} {words}" for state, words in idle["exit_states"]))
        figures[f"{prefix}_training_ns"] = idle["idle_exit_training_ns"]
        figures[f"{prefix}_phase_error_steps"] = idle["phase_error_steps"]
        figures[f"{prefix}_slip_bits"] = idle["slip_bits"]
    if "idle fallback" in results:
        fallback = results["idle fallback"]
        if not fallback["fallback"]:
            log("# the forced fallback did not fall back, so idle_exit_fallback_ns is not formed")
        else:
            log("# idle fallback, words from the exit: "
                + ", ".join(f"{state} {words}" for state, words in fallback["exit_states"]))
            figures["idle_exit_fallback_ns"] = fallback["idle_exit_training_ns"]
    if "cold start" in results:
        cold = results["cold start"]
        figures["cold_start_training_ns"] = cold["cold_start_training_ns"]
        figures["trained_phase_code"] = cold["phase_code"]
        figures["trained_taps"] = cold["taps"]
    if "nominal part" in results:
        nominal = results["nominal part"]
        if not nominal["reached_active"]:
            log(f"# the nominal part {nominal['reason']} on this model, so it has no lock phase")
        else:
            figures["dither_pp_codes"] = nominal["dither_pp_codes"]
            figures["taps_distinct_active"] = nominal["taps_distinct_active"]
            figures["tap_ranges_active"] = nominal["tap_ranges_active"]
            figures["lock_offset"] = nominal["lock_offset"]
            figures["lock_centred"] = int(nominal["centred"])
            if nominal["centred"]:
                figures["centring_words"] = nominal["centred_after_words"]
            else:
                log(f"# the nominal part's lock centring had not ended after {nominal['active_words']} words of "
                    f"ACTIVE, so its last {nominal['words']} words are taken")
            log("# tap sets held in ACTIVE (pre, main, post1, post2: words): "
                + ", ".join(f"{taps}: {words}" for taps, words in nominal["tap_history"]))
        figures["loop_lock_phase_s"] = nominal["lock_phase_s"]
        figures["tap_history"] = nominal["tap_history"]
    cpu = cpu_seconds() - start
    return figures, cpu, failures


# MODEL

def bathtub_margin(measured, decide, thresholds, sigma, dj, lock):
    """Bathtub of one part around the lock: (margin in UI, left and right edges, offsets, ber, jittered)."""
    offsets, ber = eye.bathtub(measured["grid"], measured["h"], lock, decide, thresholds, sigma, measured["offset"])
    jittered = eye.with_jitter(offsets, ber, budget.RANDOM_JITTER, dj)
    left, right = eye.bathtub_edges(offsets, jittered)
    return eye.timing_margin_ui(offsets, jittered), left, right, offsets, ber, jittered


def model_figures(measured, terms, lock, tap_history=None, unlocked=False, record=None):
    """Eye figures of the nominal part around the lock phase that the logic's loop settled to on
    this model.

    The equaliser is the tap sets that the logic held in ACTIVE, weighted by their words, and the
    part has the measured thresholds in all four slices. A loop that ran and never locked
    (unlocked) has no timing margin, which is given as 0. With a record path the nominal part's
    bathtub is written there, and its margin inputs beside it.
    """
    grid, h = measured["grid"], measured["h"]
    pda, pda_phase = eye.pda_eye_height(grid, h)
    figures = {"pda_eye_height_mv": 1e3 * pda, "pda_phase_ps": 1e12 * pda_phase}
    if unlocked:
        figures["timing_margin_nominal_ui"] = 0.0
        return figures
    if lock is None or not math.isfinite(lock):
        raise eye.EyeError("no lock phase from the loop, so the bathtub has no centre")
    if not tap_history:
        raise eye.EyeError("no tap history from the logic in ACTIVE, so the bathtub has no equaliser")
    decide = eye.held_decisions(tap_history)
    k, values = eye.cursors(grid, h, lock)
    thresholds = measured["slice"]["thresholds"]
    sigma = budget.noise_rms(terms)
    dj = budget.bounded_jitter(terms)
    if record is not None:
        inputs = {"lock_phase_s": lock, "tap_history": tap_history, "noise_rms_v": sigma, "bounded_jitter_s": dj,
                  "random_jitter_s": budget.RANDOM_JITTER, "thresholds_v": [float(value) for value in thresholds],
                  "offset_v": float(measured["offset"])}
        Path(record).with_name("margin_inputs.json").write_text(json.dumps(inputs, indent=1))
    margin, left, right, offsets, ber, jittered = bathtub_margin(measured, decide, thresholds, sigma, dj, lock)
    figures.update({
        "pulse_main_mv": 1e3 * values[k == 0][0],
        "pulse_pre_mv": 1e3 * values[k == -1][0],
        "pulse_post_mv": 1e3 * values[k == 1][0],
        "lock_phase_ps": 1e12 * lock,
        "mm_zero_phase_ps": 1e12 * eye.mm_lock_phase(grid, h),
        "ber_at_lock_log10": math.log10(max(float(np.interp(0.0, offsets, ber)), 1e-300)),
        "bathtub_left_ui": left / UI,
        "bathtub_right_ui": right / UI,
        "timing_margin_nominal_ui": margin,
    })
    if record is not None:
        np.savetxt(record, np.column_stack([offsets / UI, ber, jittered]),
                   header="offset_from_lock_ui ber_noise ber_noise_and_jitter")
    return figures


# PARTS

def counted_out(part):
    """A part whose run failed, never reached ACTIVE or left it counts with no margin."""
    return "failure" in part or not part["reached_active"] or part["left_active"]


def why_counted_out(part):
    return f"run failed: {part['failure']}" if "failure" in part else part["reason"]


def side_margin(measured, thresholds, sigma, dj, sides):
    """The worse margin at the earliest and the latest side lock, with the taps held there, and
    those two locks."""
    early = min(sides, key=lambda side: side["lock_phase_s"])
    late = max(sides, key=lambda side: side["lock_phase_s"])
    margin = min(bathtub_margin(measured, eye.held_decisions(side["tap_history"]), thresholds, sigma, dj,
                                side["lock_phase_s"])[0] for side in (early, late))
    return margin, [early["lock_phase_s"], late["lock_phase_s"]]


def judge_part(measured, thresholds, sigma, dj, part, nominal=None, nominal_dj=None):
    """A part's margins in UI: at its own lock over its own tap history (margin), at the nominal
    part's lock with the nominal taps and dither (margin_nominal_lock), the worse of those at the
    earliest and the latest lock among its centring's sides in ACTIVE (margin_centring), and the
    same among its sides in CENTRE (margin_centre_state), each with the taps held there.

    Where the centring ended before ACTIVE, payload met no side and margin_centring is the margin
    at the part's own lock (centring_in_active False). A part that is counted out has 0 at its own
    lock and in both centring margins.
    """
    judged = {"margin": 0.0, "left": None, "right": None, "jittered": None, "margin_nominal_lock": None,
              "margin_centring": 0.0, "centring_locks_s": None, "centring_in_active": None,
              "margin_centre_state": 0.0, "centre_state_locks_s": None}
    if nominal is not None:
        decide = eye.held_decisions(nominal["tap_history"])
        judged["margin_nominal_lock"] = bathtub_margin(measured, decide, thresholds, sigma, nominal_dj,
                                                       nominal["lock_phase_s"])[0]
    if counted_out(part):
        return judged
    margin, left, right, _, _, jittered = bathtub_margin(measured, eye.held_decisions(part["tap_history"]),
                                                         thresholds, sigma, dj, part["lock_phase_s"])
    judged.update(margin=margin, left=left, right=right, jittered=jittered)
    if part["sides"]:
        judged["margin_centring"], judged["centring_locks_s"] = side_margin(measured, thresholds, sigma, dj,
                                                                            part["sides"])
        judged["centring_in_active"] = True
    else:
        judged.update(margin_centring=margin, centring_in_active=False)
    if part.get("centre_sides"):
        judged["margin_centre_state"], judged["centre_state_locks_s"] = side_margin(
            measured, thresholds, sigma, dj, part["centre_sides"])
    else:
        judged["margin_centre_state"] = None
    return judged


def judge_job(job):
    """judge_part in a worker, with its CPU time."""
    start = time.process_time()
    judged = judge_part(**job)
    judged["cpu_s"] = time.process_time() - start
    return judged


def part_figures(parts, nominal_centring=None, nominal_centre_state=None):
    """Figures over the drawn parts, each a dict with its training result and its margins.

    timing_margin_ui is the worst part's margin at its own lock, with 0 for a part that is counted
    out. timing_margin_centring_ui and timing_margin_centre_state_ui are the worst centring margins
    in ACTIVE and in CENTRE over the parts and the nominal part.
    """
    if not parts:
        raise eye.EyeError("no parts to judge")
    margins = np.array([part["margin"] for part in parts], dtype=float)
    if not np.all(np.isfinite(margins)):
        raise eye.EyeError("a part's margin is not a finite number")
    worst = int(np.argmin(margins))
    part = parts[worst]

    def worst_of(key, nominal_value):
        values = [part[key] for part in parts if part.get(key) is not None]
        if nominal_value is not None:
            values.append(nominal_value)
        return min(values) if values else None

    at_nominal = [part["margin_nominal_lock"] for part in parts]
    figures = {
        "timing_margin_ui": float(margins[worst]),
        "worst_part": worst,
        "worst_part_taps": part.get("taps"),
        "worst_part_lock_ps": None if part.get("lock_phase_s") is None else 1e12 * part["lock_phase_s"],
        "worst_part_dither_pp_codes": part.get("dither_pp_codes"),
        "worst_part_left_ui": None if part["left"] is None else part["left"] / UI,
        "worst_part_right_ui": None if part["right"] is None else part["right"] / UI,
        "parts": len(parts),
        "parts_median_margin_ui": float(np.median(margins)),
        "parts_below_0p25_ui": int(np.sum(margins < 0.25)),
        "parts_left_active": sum(counted_out(part) for part in parts),
        "parts_not_centred": sum(not counted_out(part) and not part["centred"] for part in parts),
        "timing_margin_centring_ui": worst_of("margin_centring", nominal_centring),
        "timing_margin_centre_state_ui": worst_of("margin_centre_state", nominal_centre_state),
        "part_margins_ui": [round(float(value), 3) for value in margins],
    }
    if all(value is not None for value in at_nominal):
        figures["parts_worst_at_nominal_lock_ui"] = float(min(at_nominal))
        figures["part_margins_at_nominal_lock_ui"] = [round(float(value), 3) for value in at_nominal]
    return figures


def part_line(label, part):
    """One log line of a part: seed, margins, taps, lock, dither, centring and CPU time."""
    at_nominal = part["margin_nominal_lock"]
    text = f"# {label}, seed {part['seed']}: "
    if counted_out(part):
        text += f"0 UI, {why_counted_out(part)}"
    else:
        text += f"{part['margin']:.3f} UI"
    text += ", at the nominal lock " + ("-" if at_nominal is None else f"{at_nominal:.3f} UI")
    if part.get("lock_phase_s") is not None:
        text += f", taps {part['taps']}, lock {1e12 * part['lock_phase_s']:.1f} ps, dither {part['dither_pp_codes']} codes"
    if not counted_out(part):
        text += ", centred" if part["centred"] else ", not centred"
        centring = part["margin_centring"]
        text += ", centring in ACTIVE " + ("-" if centring is None else f"{centring:.3f} UI")
        if part["centring_locks_s"]:
            early, late = part["centring_locks_s"]
            text += f" ({1e12 * early:.1f} to {1e12 * late:.1f} ps)"
        elif part.get("centring_in_active") is False:
            text += " (ended before ACTIVE, own lock)"
        centre = part.get("margin_centre_state")
        text += ", in CENTRE " + ("-" if centre is None else f"{centre:.3f} UI")
        if part.get("centre_state_locks_s"):
            early, late = part["centre_state_locks_s"]
            text += f" ({1e12 * early:.1f} to {1e12 * late:.1f} ps)"
    return text + f", {part['cpu_s']:.1f} CPU-s"


def judge_parts(pulse, thresholds, drawn, nominal, parts, jitter_for, sigma, log):
    """Margins of the nominal part (measured thresholds) and of each drawn part on the worker pool,
    with a log line for each and the figures over them. pulse holds the grid, the pulse and the
    CTLE offset, and jitter_for(dither) gives the bounded jitter of a part with that dither.
    Returns (figures, the drawn parts with their margins, the nominal part with its margins or
    None, (wall, CPU seconds))."""
    nominal_dj = jitter_for(nominal["dither_pp_codes"]) if nominal else None
    jobs = []
    if nominal:
        jobs.append({"measured": pulse, "thresholds": thresholds, "sigma": sigma, "dj": nominal_dj, "part": nominal})
    for rows, part in zip(drawn, parts):
        dither = part.get("dither_pp_codes")
        jobs.append({"measured": pulse, "thresholds": rows, "sigma": sigma,
                     "dj": None if dither is None else jitter_for(dither), "part": part,
                     "nominal": nominal, "nominal_dj": nominal_dj})
    wall, cpu = time.perf_counter(), cpu_seconds()
    judged = pool_map(judge_job, jobs)
    wall, cpu = time.perf_counter() - wall, cpu_seconds() - cpu

    nominal_centring, nominal_centre_state, nominal_result = None, None, None
    if nominal:
        margins = judged.pop(0)
        nominal_centring, nominal_centre_state = margins["margin_centring"], margins["margin_centre_state"]
        nominal_result = {**nominal, **margins, "margin_nominal_lock": margins["margin"],
                          "cpu_s": nominal["cpu_s"] + margins["cpu_s"]}
        log(part_line("nominal part", nominal_result))
    results = []
    for index, (rows, part, margins) in enumerate(zip(drawn, parts, judged)):
        result = {"part": index, "thresholds_v": np.asarray(rows).tolist(), **part, **margins,
                  "cpu_s": part["cpu_s"] + margins["cpu_s"]}
        results.append(result)
        log(part_line(f"part {index}", result))
    figures = part_figures(results, nominal_centring, nominal_centre_state)
    judged_parts = [part for part in results + [nominal_result] if part and not counted_out(part)]
    settled = sum(part["centring_in_active"] is False for part in judged_parts)
    if settled:
        log(f"# timing_margin_centring_ui: {settled} of {len(judged_parts)} trainings ended the centring before "
            "ACTIVE, so payload met no side and their own margin at the settled lock stands in")
    log(f"# margins of {len(jobs)} parts on {PART_WORKERS} processes: {wall:.0f} s wall, {cpu:.0f} CPU-s")
    return figures, results, nominal_result, (wall, cpu)


# FIXED POINT OF THE LMS

def marginal_fixed_point(pulse, thresholds, sigma, lock):
    """The good fixed point that lmsmap names for the marginal rule, on the nominal part at a lock."""
    windows = lmsmap.phase_windows(pulse["grid"], pulse["h"], lock, thresholds, sigma, pulse["offset"])
    return lmsmap.good_fixed_point(windows, lmsmap.MARGINAL)


def off_fixed_point(good, trainings, log):
    """Trainings, (label, result) pairs, whose tap history ended away from the good fixed point. A
    training that was counted out has no settled taps and counts as away."""
    away = 0
    for label, part in trainings:
        if counted_out(part):
            log(f"# away from the fixed point, {label}: counted out, {why_counted_out(part)}")
            away += 1
            continue
        off, distance = lmsmap.ended_away(part["tap_history"], good)
        if off:
            log(f"# away from the fixed point, {label}: {distance:g} LSB, taps held "
                + ", ".join(f"{list(taps)}: {words}" for taps, words in part["tap_history"]))
            away += 1
    return away


def fixed_point_figures(pulse, thresholds, sigma, nominal, parts, log):
    """trainings_off_fixed_point over the nominal part and the drawn parts, the fixed point formed at
    the nominal part's lock."""
    start = time.process_time()
    good = marginal_fixed_point(pulse, thresholds, sigma, nominal["lock_phase_s"])
    log(f"# good fixed point of the marginal LMS at the nominal lock {1e12 * nominal['lock_phase_s']:.1f} ps: "
        + " / ".join(str(list(taps)) for taps in good) + f" ({time.process_time() - start:.1f} CPU-s)")
    trainings = [("nominal part", nominal)] + [(f"part {index}", part) for index, part in enumerate(parts)]
    return {"trainings_off_fixed_point": off_fixed_point(good, trainings, log)}


def write_parts(path, parts, nominal):
    """Each part's training and margins, without its bathtub, as JSON."""
    def plain(part):
        return {key: value for key, value in part.items() if key != "jittered"}

    data = {"nominal": None if nominal is None else plain(nominal), "parts": [plain(part) for part in parts]}
    Path(path).write_text(json.dumps(data, indent=1))


def add_column(path, values, name):
    """Append a column to a bathtub file written by model_figures."""
    path = Path(path)
    header = path.read_text().splitlines()[0].lstrip("# ").strip()
    table = np.loadtxt(path, ndmin=2)
    np.savetxt(path, np.column_stack([table, values]), header=f"{header} {name}")


def print_figures(figures):
    for name, value in figures.items():
        if value is None:
            continue
        if isinstance(value, (list, tuple)):
            print(f"# {name}: {value}")
        elif isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")


def run_model(bench, log, python_start, outcomes=None, parts=0, runs=TRAINING_RUNS):
    """Block measurements, the front-end file, training on the model and the model's figures.

    runs names the training runs; without the nominal part there is no lock and no timing margin,
    only the peak-distortion eye. parts is the number of drawn parts, each trained on its own
    thresholds and judged at its own lock for timing_margin_ui; without them only the nominal
    part's margin is formed. Returns (figures, measured, frontend path, budget lines, failure),
    where failure is None or the reason that a figure of the model could not be formed. An
    outcomes dict receives each training run's whole result, and the drawn parts with their
    margins as a list under "parts" (written to parts.json as well).
    """
    figures = {}
    outcomes = {} if outcomes is None else outcomes
    measured = blocks.measure_front_end(bench, log)

    cpu = measured["cpu"]
    for name, seconds in cpu.items():
        log(f"# ngspice {name}: {seconds:.1f} CPU-s")
    slices = measured["slice"]
    phase = measured["phase"]
    thresholds = slices["thresholds"]
    errors = thresholds - np.array(blocks.IDEAL_THRESHOLDS)
    deviation = phase_deviation(phase)
    log("# clocked track-and-holds move the cursors -1 to 6 by "
        + " ".join(f"{1e3 * measured['steps'][cursor]:+.1f}" for cursor in range(-1, 7)) + " mV")

    figures.update({
        "pulse_bench_phase_ps": 1e12 * measured["bench_phase"],
        "ctle_offset_mv": 1e3 * measured["offset"],
        "threshold_worst_error_mv": 1e3 * float(np.max(np.abs(errors))),
        "thresholds_beyond_swing": len(slices["beyond_swing"]),
        "threshold_hysteresis_mv": 1e3 * max(slices["hysteresis"], 0.0),
        "thresholds_mv": [round(1e3 * float(value), 1) for value in thresholds],
        "ctle_noise_mv": 1e3 * measured["ctle_noise"],
        "pedestal_mv": 1e3 * slices["pedestal"],
        "kickback_mv": 1e3 * slices["kickback"],
        "wakeup_ns": 1e9 * slices["wakeup_s"],
        "ck0_edges_ps": [round(1e12 * float(edge), 1) for edge in phase["ck0_edge"]],
        "clock_path_delay_ps": 1e12 * float(blocks.wrapped(phase["ck0_edge"][0] - phase["reference_edge"])),
        "skew_ps": [round(1e12 * float(value), 2) for value in phase["skew"]],
        "ck0_duty_pct": 100 * phase["duty"],
    })

    if slices["beyond_swing"]:
        listed = ", ".join(str(j) for j in slices["beyond_swing"])
        log(f"# comparators {listed} decided one way over the CTLE's whole swing: their thresholds lie "
            "beyond the outermost level reached, which stands in for them, and the worst threshold error "
            "is a lower bound")

    voltage = budget.voltage_terms(measured["ctle_noise"], bench.temperature, slices["pedestal"],
                                   slices["kickback"], float(np.max(np.abs(errors))))
    noise_rms = budget.noise_rms(voltage)
    figures["noise_rms_mv"] = 1e3 * noise_rms
    frontend_path = bench.workdir / "frontend.json"
    frontend_path.write_text(json.dumps(blocks.frontend_parameters(bench, measured, noise_rms)))
    log(f"# front-end parameters written to {frontend_path.name}")

    # TRAINING
    drawn = ()
    if parts and "nominal part" in runs:
        drawn = eye.part_thresholds(thresholds, parts, budget.MISMATCH_SIGMA, budget.PART_SEED)
    training_failure = None
    training_cpu = 0.0
    try:
        trained, training_cpu, failures = run_training(frontend_path, bench.workdir / "training", log, outcomes,
                                                       runs, drawn)
        training_failure = "; ".join(failures) or None
    except Exception as error:  # the training harness is another module; any failure of it is reported
        trained = {}
        training_failure = f"{type(error).__name__}: {error}"
    unlocked = "loop_lock_phase_s" in trained and trained["loop_lock_phase_s"] is None
    lock = trained.pop("loop_lock_phase_s", None)
    tap_history = trained.pop("tap_history", None)
    figures.update(trained)
    if "dither_pp_codes" in trained:
        dither_steps = trained["dither_pp_codes"]
        dither_origin = ("measured", "peak-to-peak applied code in ACTIVE, logic bench on this run's model")
    else:
        dither_steps = budget.DITHER_STEPS_PP
        why = "failed" if "nominal part" in runs else "is not part of this bench"
        dither_origin = ("assumed", "architecture timing budget, two steps each side, because the logic "
                                    f"bench's nominal part {why}")

    def timing_for(steps, origin=("measured", "peak-to-peak applied code in ACTIVE of the part's own run")):
        return budget.timing_terms(steps, origin, list(phase["skew"]), phase["duty"], deviation)

    timing = timing_for(dither_steps, dither_origin)

    # MARGINS
    model_failure = None
    try:
        if "nominal part" in runs:
            figures.update(model_figures(measured, voltage + timing, lock, tap_history, unlocked,
                                         record=bench.workdir / "bathtub.txt"))
        else:
            pda, pda_phase = eye.pda_eye_height(measured["grid"], measured["h"])
            figures.update({"pda_eye_height_mv": 1e3 * pda, "pda_phase_ps": 1e12 * pda_phase})
            log("# the nominal part is not trained in this bench, so it forms no bathtub")
        if len(drawn) and "parts" in outcomes:
            nominal = outcomes.get("nominal part")
            if nominal is not None and nominal["lock_phase_s"] is None:
                nominal = None
            pulse = {"grid": measured["grid"], "h": measured["h"], "offset": measured["offset"]}
            judged, results, nominal, (wall, cpu_parts) = judge_parts(
                pulse, thresholds, drawn, nominal, outcomes["parts"],
                lambda steps: budget.bounded_jitter(timing_for(steps)), noise_rms, log)
            figures.update(judged)
            outcomes["parts"] = results
            if nominal is not None:
                outcomes["nominal part"] = nominal
            write_parts(bench.workdir / "parts.json", results, nominal)
            worst = results[judged["worst_part"]]
            if worst["jittered"] is not None and not unlocked:
                add_column(bench.workdir / "bathtub.txt", worst["jittered"], "ber_worst_part_noise_and_jitter")
            training_wall, training_cpu_parts = outcomes["parts_training_time"]
            figures["parts_wall_s"] = round(training_wall + wall)
            figures["parts_cpu_s"] = round(training_cpu_parts + cpu_parts)
            log(f"# parts in all: {figures['parts_wall_s']} s wall, {figures['parts_cpu_s']} CPU-s "
                f"on {PART_WORKERS} processes")
            if nominal is None:
                log("# the nominal part has no lock, so trainings_off_fixed_point is not formed")
            else:
                figures.update(fixed_point_figures(pulse, thresholds, noise_rms, nominal, results, log))
        elif "nominal part" in runs and not parts:
            log("# timing_margin_nominal_ui is the part without mismatch; the drawn parts run in bench model only")
    except (eye.EyeError, lmsmap.MapError) as error:
        model_failure = str(error)

    figures["model_cpu_s"] = round(sum(cpu.values()), 1)
    figures["training_cpu_s"] = round(training_cpu, 1)
    figures["python_cpu_s"] = round(time.process_time() - python_start, 1)

    lines = ["# " + budget.format_term(term) for term in voltage + timing]
    lines.append(f"# noise in the eye {1e3 * noise_rms:.2f} mV rms; bounded jitter "
                 f"{1e12 * budget.bounded_jitter(timing):.1f} ps pp; random jitter "
                 f"{1e12 * budget.RANDOM_JITTER:.1f} ps rms")

    failure = None
    if model_failure:
        failure = f"the eye figures and the timing margins are not formed: {model_failure}"
        if training_failure:
            failure += f" (training on the model failed: {training_failure})"
    elif training_failure:
        failure = f"training on the model failed, so some of its figures are not formed: {training_failure}"
    else:
        # A logic that ran and never trained is a result, not a failure of the bench: its
        # figures are left out, so their rows fail as not measured.
        formed = {"idle exit": "idle_exit_training_ns", "idle exit short": "idle_exit_short_training_ns",
                  "idle exit short reverse": "idle_exit_short_reverse_training_ns",
                  "idle fallback": "idle_exit_fallback_ns", "cold start": "cold_start_training_ns"}
        missing = [name for run, name in formed.items() if run in runs and figures.get(name) is None]
        if missing:
            log("# no error-free stretch on the model, so " + " and ".join(missing) + " are not formed")
    return figures, measured, frontend_path, lines, failure
