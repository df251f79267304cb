import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parts"
spec = importlib.util.spec_from_file_location("measured_parts", ROOT / "scripts" / "measured_parts.py")
measured_parts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measured_parts)

UI = 500e-12
STEP = 5e-12
PEAK = 2.75e-9


def model_run(folder, inputs="margin_inputs.json"):
    """A model run's folder: the hand-written margin inputs and a triangle pulse of 0.1 V peaking at
    2.75 ns and falling to zero 250 ps either side, so that no cursor but the main one reaches
    the samples within 250 ps of the peak."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / inputs, folder / "margin_inputs.json")
    grid = STEP * np.arange(3001)
    h = 0.1 * np.clip(1 - np.abs(grid - PEAK) / (UI / 2), 0, None)
    thresholds = json.loads((CASES / inputs).read_text())["thresholds_v"]
    (folder / "frontend.json").write_text(json.dumps({
        "generated_by": "test", "corner": "ss", "ui_s": UI,
        "pulse": {"t0_s": 0.0, "dt_s": STEP, "h_v": h.tolist()},
        "v_offset_v": 0.0, "thresholds_v": [thresholds] * 4, "noise_rms_v": 0.0071078,
        "pedestal_v": 0.0, "kickback_v": 0.0,
        "phase": {"codes": [0, 32, 64, 96], "ck0_edge_s": [0.0, 0.5e-9, 1e-9, 1.5e-9]},
        "skew_s": [0.0] * 4, "rj_rms_s": 1.5e-12, "wakeup_ns": 0.0, "cm_wait_ns": 0.0, "offset_ppm": 0.0,
    }))
    (folder / "command.log").write_text("timing_margin_nominal_ui = 0.4584\n")
    return folder


def test_reads_a_sample_log():
    sample = measured_parts.read_sample_log(CASES / "sample_run.log")
    assert sample["thresholds_mv"] == [-268.75, -198.75, -83.75, 18.75, 101.25, 216.25, 301.25]
    assert sample["worst_error_mv"] == pytest.approx(31.25)
    assert (sample["unresolved"], sample["decisions"]) == (3, 49)


@pytest.mark.parametrize("case, reason", [
    ("sample_failed.log", "threshold search failed: 1 thresholds lie at the edge"),
    ("sample_garbled.log", "threshold_mv_d3' is not finite"),
    ("sample_short.log", "threshold_mv_d4 is not printed"),
    ("absent.log", "no run.log"),
])
def test_failed_garbled_or_missing_sample_fails(case, reason):
    with pytest.raises(measured_parts.PartsError, match=reason):
        measured_parts.read_sample_log(CASES / case)


def test_garbled_or_missing_model_run_fails(tmp_path):
    with pytest.raises(measured_parts.PartsError, match="tap_history: a tap set is held for a positive"):
        measured_parts.read_model_run(model_run(tmp_path / "garbled", "margin_inputs_garbled.json"))
    with pytest.raises(measured_parts.PartsError, match="no margin_inputs.json"):
        measured_parts.read_model_run(tmp_path / "absent")
    unfinished = model_run(tmp_path / "unfinished")
    (unfinished / "command.log").write_text("pda_eye_height_mv = 137\n")
    with pytest.raises(measured_parts.PartsError, match="printed no timing_margin_nominal_ui"):
        measured_parts.read_model_run(unfinished)


def test_margin_of_a_known_part_and_failures_counted(tmp_path, capsys):
    # Taps [0, 1, 0, 0] and [0, 2, 0, 0] both decide on the sign of the main code, so on the
    # middle threshold at 0 V, and the bit error rate at an offset d from the peak is
    # Q(0.1 (1 - |d| / 250 ps) / 7.1078 mV), which is 1e-12 at |d| = 125 ps (Q = 7.0345). The 20 ps
    # of bounded jitter move each edge 10 ps in and the 1.5 ps rms about 0.4 ps more:
    # 2 x 114.6 ps / 500 ps = 0.458 UI.
    model = model_run(tmp_path / "model")
    runs = tmp_path / "thresholds"
    for number, case in ((1, "sample_ideal.log"), (2, "sample_failed.log")):
        (runs / f"ss_sample_{number}").mkdir(parents=True)
        shutil.copy(CASES / case, runs / f"ss_sample_{number}" / "run.log")
    code = measured_parts.main(["--model", str(model), "--thresholds", str(runs), "--samples", "3"])
    out = capsys.readouterr().out
    assert code == 1
    assert "sample  2: FAILED: threshold search failed" in out
    assert "sample  3: FAILED: no run.log in ss_sample_3" in out
    assert "parts_formed = 1" in out and "parts_failed = 2" in out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
               for line in out.splitlines() if line.startswith("margin_")}
    assert figures["margin_worst_ui"] == pytest.approx(0.458, abs=0.004)
    assert figures["margin_nominal_ui"] == figures["margin_worst_ui"]


def test_sample_outside_the_run_fails(tmp_path):
    (tmp_path / "ss_sample_31").mkdir()
    with pytest.raises(measured_parts.PartsError, match="outside samples 1 to 30"):
        measured_parts.sample_folders(tmp_path, "ss", 30)
