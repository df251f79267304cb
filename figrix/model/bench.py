import json
import math
import time
from pathlib import Path

import numpy as np

from figrix.model import blocks, budget, eye

UI = blocks.UI
PI_STEP = UI / 32


def phase_deviation(phase):
    """Each measured code's edge against equal steps through the first code's edge."""
    codes = np.array(phase["codes"])
    edges = np.array(phase["ck0_edge"])
    ideal = edges[0] + codes * PI_STEP
    return [float(value) for value in blocks.wrapped(edges - ideal)]


# TRAINING

TRAINING_RUNS = ("idle exit", "idle exit short", "idle exit short reverse", "idle fallback", "cold start", "dither")


def run_training(frontend_path, build_dir, log, outcomes=None, runs=TRAINING_RUNS):
    """Idle exit, cold start and the loop's dither from the logic around the model, or those of
    them that runs names.

    Each run stands alone, so the loop's lock phase is still formed when training
    from idle fails. Returns (figures, CPU seconds, failures); an outcomes dict receives
    each run's whole result.
    """
    from figrix.model import frontend as frontend_model
    from figrix.model import training

    start = time.process_time()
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
        "dither": lambda: training.dither(frontend, build_dir),
    }
    results, failures = {}, []
    for name, run in known.items():
        if name not in runs:
            continue
        try:
            results[name] = run()
        except Exception as error:  # the training harness is another module; any failure of it is reported
            failures.append(f"{name}: {type(error).__name__}: {error}")
    if outcomes is not None:
        outcomes.update(results)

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
    if "dither" in results:
        if results["dither"]["lock_phase_s"] is None:
            log("# the loop never reached ACTIVE on this model, so it has no lock phase")
        else:
            dither = results["dither"]
            figures["dither_pp_codes"] = dither["dither_pp_codes"]
            figures["taps_distinct_active"] = dither["taps_distinct_active"]
            figures["tap_ranges_active"] = dither["tap_ranges_active"]
            figures["lock_offset"] = dither["lock_offset"]
            figures["lock_centred"] = int(dither["centred"])
            if not dither["centred"]:
                log(f"# the lock centring had not finished after {training.CENTRING_WORDS} words of ACTIVE")
            log("# tap sets held in ACTIVE (pre, main, post1, post2: words): "
                + ", ".join(f"{taps}: {words}" for taps, words in dither["tap_history"]))
        figures["loop_lock_phase_s"] = results["dither"]["lock_phase_s"]
        figures["tap_history"] = results["dither"]["tap_history"]
    cpu = sum(result["cpu_s"] for result in results.values()) + (time.process_time() - start)
    return figures, cpu, failures


# MODEL

def bathtub_margin(measured, decide, thresholds, sigma, dj, lock):
    """Bathtub of one part around the lock: (margin in UI, left and right edges, offsets, ber, jittered)."""
    offsets, ber = eye.bathtub(measured["grid"], measured["h"], lock, decide, thresholds, sigma, measured["offset"])
    jittered = eye.with_jitter(offsets, ber, budget.RANDOM_JITTER, dj)
    left, right = eye.bathtub_edges(offsets, jittered)
    return eye.timing_margin_ui(offsets, jittered), left, right, offsets, ber, jittered


def model_figures(measured, terms, lock, tap_history=None, unlocked=False, record=None, parts=0):
    """Eye figures around the lock phase that the logic's loop settled to on this model.

    The equaliser is the tap sets that the logic held in ACTIVE, weighted by their words. The
    nominal part has the measured thresholds in all four slices; with parts, each drawn part adds
    its own offsets, and timing_margin_ui is the worst of them. Without parts only the nominal
    margin is formed. A loop that ran and never locked (unlocked) has no timing margin, which is
    given as 0. With a record path the nominal and worst parts' bathtubs are written there.
    """
    grid, h = measured["grid"], measured["h"]
    pda, pda_phase = eye.pda_eye_height(grid, h)
    figures = {"pda_eye_height_mv": 1e3 * pda, "pda_phase_ps": 1e12 * pda_phase}
    if unlocked:
        figures["timing_margin_nominal_ui"] = 0.0
        if parts:
            figures["timing_margin_ui"] = 0.0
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
    columns = [offsets / UI, ber, jittered]
    header = "offset_from_lock_ui ber_noise ber_noise_and_jitter"
    if parts:
        drawn = eye.part_thresholds(thresholds, parts, budget.MISMATCH_SIGMA, budget.PART_SEED)
        results = [bathtub_margin(measured, decide, part, sigma, dj, lock) for part in drawn]
        margins = np.array([result[0] for result in results])
        worst = int(np.argmin(margins))
        figures.update({
            "timing_margin_ui": float(margins[worst]),
            "worst_part": worst,
            "worst_part_left_ui": results[worst][1] / UI,
            "worst_part_right_ui": results[worst][2] / UI,
            "parts": parts,
            "parts_median_margin_ui": float(np.median(margins)),
            "parts_below_0p25_ui": int(np.sum(margins < 0.25)),
            "part_margins_ui": [round(float(value), 3) for value in margins],
        })
        columns.append(results[worst][5])
        header += " ber_worst_part_noise_and_jitter"
    if record is not None:
        np.savetxt(record, np.column_stack(columns), header=header)
    return figures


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

    runs names the training runs; without the dither run there is no lock and no timing margin,
    only the peak-distortion eye. parts is the number of drawn parts for timing_margin_ui; without
    them only the nominal part's margin is formed. Returns (figures, measured, frontend path, budget lines, failure), where failure is
    None or the reason that a figure of the model could not be formed. An outcomes dict
    receives each training run's whole result.
    """
    figures = {}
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

    training_failure = None
    training_cpu = 0.0
    try:
        trained, training_cpu, failures = run_training(frontend_path, bench.workdir / "training", log, outcomes,
                                                       runs)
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
        why = "failed" if "dither" in runs else "is not part of this bench"
        dither_origin = ("assumed", "architecture timing budget, two steps each side, because the logic "
                                    f"bench's dither run {why}")

    timing = budget.timing_terms(dither_steps, dither_origin, list(phase["skew"]), phase["duty"], deviation)
    model_failure = None
    try:
        if "dither" in runs:
            figures.update(model_figures(measured, voltage + timing, lock, tap_history, unlocked,
                                         record=bench.workdir / "bathtub.txt", parts=parts))
        else:
            pda, pda_phase = eye.pda_eye_height(measured["grid"], measured["h"])
            figures.update({"pda_eye_height_mv": 1e3 * pda, "pda_phase_ps": 1e12 * pda_phase})
            log("# the loop's dither run is not part of this bench, so it forms no bathtub")
        if "dither" in runs and not parts:
            log("# timing_margin_nominal_ui is the part without mismatch; the drawn parts run in bench model only")
    except eye.EyeError as error:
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


