import importlib.util
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"

# signoff starts python3 from PATH, which lacks scipy and cocotb outside make, so the bench
# moves to the project's environment when it has one.
if importlib.util.find_spec("cocotb_tools") is None and VENV_PYTHON.exists() \
        and Path(sys.prefix).resolve() != VENV_PYTHON.parent.parent.resolve():
    os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])

sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from figrix import lane, measure, prbs  # noqa: E402
from figrix.model import blocks, eye, frontend, training  # noqa: E402
from figrix.model.bench import print_figures, run_model  # noqa: E402


PHASE_TOLERANCE = 5e-12


def log(line):
    print(line, flush=True)


# COMPARISON

def lane_phase(eye_times):
    """Time from each compared bit's launch to the instant that samples it, over the compared bits."""
    launches = lane.T_START + lane.UI * (lane.PREAMBLE_BITS + np.arange(len(eye_times)))
    return float(np.median(eye_times - launches))


def model_eye(bench, measured, bits, eye_times):
    """The model's eye over the lane's own bits at the transistors' own sampling instants.

    The clocked track-and-holds' charge on the CTLE moves with the sampling clocks, so the
    clocked pulse pair is taken again at the lane's own phase when the loop settled away
    from the phase that the model's block measurement used.
    """
    phase = lane_phase(eye_times)
    h, cpu = measured["h"], 0.0
    if abs(phase - measured["bench_phase"]) > PHASE_TOLERANCE:
        decks = blocks.pulse_decks(bench, "pulse_lane", phase % blocks.PERIOD, blocks.CLOCKED_SPAN_UI)
        cpu = sum(blocks.run_decks(bench, decks).values())
        _, clocked, _ = blocks.read_pulse(bench, "pulse_lane", blocks.CLOCKED_SPAN_UI)
        h, _ = blocks.clocked_correction(measured["grid"], measured["smooth"], clocked, phase)
    log(f"# lane samples {1e12 * phase:.0f} ps after launch, the model's pulse was clocked at "
        f"{1e12 * measured['bench_phase']:.0f} ps" + (", so it was taken again there" if cpu else ""))
    height, _ = eye.superposition_eye(measured["grid"], h, bits, eye_times, lane.PREAMBLE_BITS,
                                      measured["offset"])
    return height, cpu


def main():
    python_start = time.process_time()
    try:
        bench = blocks.Bench.from_environment()
        bench.prepare()
        # The lane takes its codes from its own cold start below, so the model's training runs
        # are left out here, and with them its bathtub.
        model_figures, measured, frontend_path, budget_lines, failure = run_model(bench, log, python_start,
                                                                                   runs=())
        if failure:
            log(f"# model: {failure}")
        trained = lane.codes_from_model(frontend_path, bench.workdir / "lane_training")
        code, taps = trained["phase_code"], trained["taps"]
        log(f"# codes found by the logic on the model: interpolator {code}, taps {taps}")

        setup = lane.Setup(bench.header, bench.netlist, bench.workdir, bench.corner, bench.vdd)
        setup.prepare()
        bits = prbs.prbs7(lane.PREAMBLE_BITS + lane.COMPARED_BITS + lane.TRAILING_BITS)
        data, lane_cpu = lane.run_transistor_lane(setup, code, bits)
        figures, eye_times = lane.evaluate(setup, data, bits, taps, float(eye.main_peak(measured["grid"],
                                                                                         measured["h"])))
        model_height, pulse_cpu = model_eye(bench, measured, bits, eye_times)
    except (lane.LaneError, blocks.BlockError, eye.EyeError, frontend.FrontEndError,
            training.TrainingError, ValueError, KeyError, OSError) as error:
        print(f"# lane failed: {error}")
        return 1

    transistor_height = figures["transistor_eye_height_mv"] / 1e3
    figures["model_eye_height_mv"] = round(1e3 * model_height, 2)
    figures["eye_height_error_pct"] = round(measure.eye_height_error_pct(model_height, transistor_height), 2)
    figures["interpolator_code"] = code
    figures["simulated_bits"] = len(bits)
    figures["transistor_lane_cpu_s"] = round(lane_cpu, 1)
    figures["lane_cpu_s"] = round(lane_cpu + model_figures["model_cpu_s"] + pulse_cpu, 1)
    figures["training_cpu_s"] = round(model_figures["training_cpu_s"] + trained["cpu_s"], 1)

    for line in budget_lines:
        print(line)
    print(f"# model at this corner: peak-distortion eye {model_figures.get('pda_eye_height_mv')} mV; "
          "the timing margin is bench model's")
    print_figures(figures)
    print(f"# taps {taps}")
    if figures["coupling_cap_diff_mv"] > lane.CAP_LIMIT_MV:
        print(f"# coupling capacitors hold {figures['coupling_cap_diff_mv']} mV at the first bit, "
              f"above {lane.CAP_LIMIT_MV} mV")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
