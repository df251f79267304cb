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

from figrix import lane  # noqa: E402
from figrix.model import blocks, eye, frontend, training  # noqa: E402
from figrix.model.bench import print_figures, run_model  # noqa: E402

EXIT_CORNER = "tt"
IDLE_CODE = 0  # the code steers the interpolators' tail current and leaves its sum


def log(line):
    print(line, flush=True)


# IDLE CURRENT

def idle_figures(setup):
    data, cpu = lane.run_idle(setup, IDLE_CODE)
    means = lane.idle_currents(data, setup.vdd)
    figures = {"idle_current_ua": round(1e6 * means.pop("vdd"), 2),
               "idle_power_uw": round(1e6 * means.pop("power"), 1)}
    figures["idle_refp_current_ua"] = round(1e6 * means.pop("refp"), 2)
    figures.update({f"idle_current_{name}_ua": round(1e6 * value, 2) for name, value in means.items()})
    figures["idle_current_cpu_s"] = round(cpu, 1)
    return figures


# IDLE EXIT

def held_state(outcomes):
    """Held codes and enable timing of the model's idle-exit run."""
    if "idle exit" not in outcomes:
        raise training.TrainingError("the model's idle-exit run gave no result")
    idle = outcomes["idle exit"]
    for key in ("held_taps", "held_phase_code", "idle_entry_ns", "afe_after_exit_ns", "clock_after_afe_ns"):
        if idle.get(key) is None:
            raise training.TrainingError(f"the model's idle-exit run gave no {key.replace('_', ' ')}")
    return idle


def exit_figures(bench, setup, python_start):
    outcomes = {}
    model, measured, _, _, failure = run_model(bench, log, python_start, outcomes, runs=("idle exit",))
    if failure:
        log(f"# model: {failure}")
    idle = held_state(outcomes)
    if model.get("idle_exit_training_ns") is None:
        raise training.TrainingError("the model gave no idle_exit_training_ns")
    code, taps = idle["held_phase_code"], idle["held_taps"]
    log(f"# held by the logic at idle entry on the model: interpolator {code}, taps {taps}")

    # The far end is placed where the model's far end stood at idle entry, so the held code
    # meets the phase it was trained on.
    shift = lane.far_end_shift(idle["offset_ppm"], 1e-9 * idle["idle_entry_ns"])
    t_start = lane.T_START + shift
    afe_on = lane.IDLE_LEAD_PERIODS * lane.PERIOD
    clock_on = afe_on + 1e-9 * idle["clock_after_afe_ns"]
    log(f"# far end {1e12 * shift:.0f} ps late, as at {idle['offset_ppm']:g} ppm and idle entry at "
        f"{idle['idle_entry_ns']:.0f} ns; en_afe at {1e9 * afe_on:.1f} ns, en_clk "
        f"{idle['clock_after_afe_ns']:.0f} ns later as in the logic's run")

    bits = lane.idle_exit_bits(clock_on, t_start)
    data, cpu = lane.run_idle_exit(setup, code, bits, t_start, afe_on, clock_on)
    offset = float(eye.main_peak(measured["grid"], measured["h"]))
    figures, _, _ = lane.evaluate_idle_exit(setup, data, bits, taps, t_start, offset)

    log("# The transistor figure runs from en_afe rising to the sampling edge of the first of 127 "
        "error-free bits, with the phase code and the taps held; the phase loop and the checker's "
        "verification do not run on transistors.")
    log(f"# The model's figure runs from link_en rising (en_afe {idle['afe_after_exit_ns']:.0f} ns later) "
        "through BIAS_SETTLE, CDR_LOCK with the loop running and DECISION_DIRECTED to the word that "
        "delivers the first of 127 error-free decisions, with the far end "
        f"{idle['offset_ppm']:g} ppm off after {idle['idle_ns']:.0f} ns of idle.")
    figures["idle_exit_training_ns"] = model["idle_exit_training_ns"]
    figures["idle_exit_clock_delay_ns"] = round(idle["clock_after_afe_ns"], 1)
    figures["idle_exit_cpu_s"] = round(cpu, 1)
    figures["model_cpu_s"] = model["model_cpu_s"]
    figures["training_cpu_s"] = model["training_cpu_s"]
    return figures


def main():
    python_start = time.process_time()
    try:
        bench = blocks.Bench.from_environment()
        bench.prepare()
        setup = lane.Setup(bench.header, bench.netlist, bench.workdir, bench.corner, bench.vdd)
        setup.prepare()
        figures = idle_figures(setup)
        if bench.corner == EXIT_CORNER:
            figures.update(exit_figures(bench, setup, python_start))
        else:
            log(f"# the idle exit on transistors runs at {EXIT_CORNER} only")
    except (lane.LaneError, blocks.BlockError, eye.EyeError, frontend.FrontEndError,
            training.TrainingError, ValueError, KeyError, OSError) as error:
        print(f"# idle failed: {error}")
        return 1

    figures["python_cpu_s"] = round(time.process_time() - python_start, 1)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
