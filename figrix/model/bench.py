import json
import math
import time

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

def run_training(frontend_path, build_dir, log, outcomes=None):
    """Idle exit, cold start and the loop's dither from the logic around the model.

    Each run stands alone, so the loop's lock phase is still formed when training
    from idle fails. Returns (figures, CPU seconds, failures); an outcomes dict receives
    each run's whole result.
    """
    from figrix.model import frontend as frontend_model
    from figrix.model import training

    start = time.process_time()
    frontend = frontend_model.load(frontend_path)
    runs = {
        "idle exit": lambda: training.idle_exit(frontend, build_dir),
        "cold start": lambda: training.cold_start(frontend, build_dir),
        "dither": lambda: training.dither(frontend, build_dir),
    }
    results, failures = {}, []
    for name, run in runs.items():
        try:
            results[name] = run()
        except Exception as error:  # the training harness is another module; any failure of it is reported
            failures.append(f"{name}: {type(error).__name__}: {error}")
    if outcomes is not None:
        outcomes.update(results)

    figures = {}
    for name in ("idle exit", "cold start"):
        if name in results:
            result = results[name]
            log(f"# {name}: timeout {result['timeout']}, errors after {result['errors_after']}, "
                f"{result['cpu_s']} CPU-s")
    if "idle exit" in results:
        idle = results["idle exit"]
        if idle["fallback"]:
            log("# idle exit fell back to cold training")
        figures["idle_exit_training_ns"] = idle["idle_exit_training_ns"]
    if "cold start" in results:
        cold = results["cold start"]
        figures["cold_start_training_ns"] = cold["cold_start_training_ns"]
        figures["trained_phase_code"] = cold["phase_code"]
        figures["trained_taps"] = cold["taps"]
    if "dither" in results:
        if results["dither"]["lock_phase_s"] is None:
            log("# the loop never reached ACTIVE on this model, so it has no lock phase")
        else:
            figures["dither_pp_codes"] = results["dither"]["dither_pp_codes"]
        figures["loop_lock_phase_s"] = results["dither"]["lock_phase_s"]
    cpu = sum(result["cpu_s"] for result in results.values()) + (time.process_time() - start)
    return figures, cpu, failures


# MODEL

def model_figures(measured, terms, lock, unlocked=False, record=None):
    """Eye figures around the lock phase that the logic's loop settled to on this model.

    A loop that ran and never locked (unlocked) has no timing margin, which is given as 0.
    With a record path the bathtub is written there, for the plots.
    """
    grid, h = measured["grid"], measured["h"]
    pda, pda_phase = eye.pda_eye_height(grid, h)
    if unlocked:
        return {"pda_eye_height_mv": 1e3 * pda, "pda_phase_ps": 1e12 * pda_phase, "timing_margin_ui": 0.0}
    if lock is None or not math.isfinite(lock):
        raise eye.EyeError("no lock phase from the loop, so the bathtub has no centre")
    mm_zero = eye.mm_lock_phase(grid, h)
    k, values = eye.cursors(grid, h, lock)
    taps = eye.ffe_taps(grid, h, lock)
    thresholds = measured["slice"]["thresholds"]
    sigma = budget.noise_rms(terms)
    offsets, ber = eye.bathtub(grid, h, lock, taps, thresholds, sigma, measured["offset"])
    jittered = eye.with_jitter(offsets, ber, budget.RANDOM_JITTER, budget.bounded_jitter(terms))
    left, right = eye.bathtub_edges(offsets, jittered)
    margin = eye.timing_margin_ui(offsets, jittered)
    at_lock = float(np.interp(0.0, offsets, ber))
    if record is not None:
        np.savetxt(record, np.column_stack([offsets / UI, ber, jittered]),
                   header="offset_from_lock_ui ber_noise ber_noise_and_jitter")
    return {
        "pulse_main_mv": 1e3 * values[k == 0][0],
        "pulse_pre_mv": 1e3 * values[k == -1][0],
        "pulse_post_mv": 1e3 * values[k == 1][0],
        "pda_eye_height_mv": 1e3 * pda,
        "pda_phase_ps": 1e12 * pda_phase,
        "lock_phase_ps": 1e12 * lock,
        "mm_zero_phase_ps": 1e12 * mm_zero,
        "ffe_taps": taps,
        "ber_at_lock_log10": math.log10(max(at_lock, 1e-300)),
        "bathtub_left_ui": left / UI,
        "bathtub_right_ui": right / UI,
        "timing_margin_ui": margin,
    }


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


def run_model(bench, log, python_start, outcomes=None):
    """Block measurements, the front-end file, training on the model and the model's figures.

    Returns (figures, measured, frontend path, budget lines, failure), where failure is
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
        trained, training_cpu, failures = run_training(frontend_path, bench.workdir / "training", log, outcomes)
        training_failure = "; ".join(failures) or None
    except Exception as error:  # the training harness is another module; any failure of it is reported
        trained = {}
        training_failure = f"{type(error).__name__}: {error}"
    unlocked = "loop_lock_phase_s" in trained and trained["loop_lock_phase_s"] is None
    lock = trained.pop("loop_lock_phase_s", None)
    figures.update(trained)
    if "dither_pp_codes" in trained:
        dither_steps = trained["dither_pp_codes"]
        dither_origin = ("measured", "peak-to-peak applied code in ACTIVE, logic bench on this run's model")
    else:
        dither_steps = budget.DITHER_STEPS_PP
        dither_origin = ("assumed", "architecture timing budget, two steps each side, because the logic "
                                    "bench's dither run failed")

    timing = budget.timing_terms(dither_steps, dither_origin, list(phase["skew"]), phase["duty"], deviation)
    model_failure = None
    try:
        figures.update(model_figures(measured, voltage + timing, lock, unlocked,
                                     record=bench.workdir / "bathtub.txt"))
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
        failure = f"the eye figures and timing_margin_ui are not formed: {model_failure}"
        if training_failure:
            failure += f" (training on the model failed: {training_failure})"
    elif training_failure:
        failure = ("training on the model failed, so idle_exit_training_ns and cold_start_training_ns are "
                   f"not formed: {training_failure}")
    else:
        # A logic that ran and never trained is a result, not a failure of the bench: its
        # figures are left out, so their rows fail as not measured.
        missing = [name for name in ("idle_exit_training_ns", "cold_start_training_ns")
                   if figures.get(name) is None]
        if missing:
            log("# no error-free stretch on the model, so " + " and ".join(missing) + " are not formed")
    return figures, measured, frontend_path, lines, failure


