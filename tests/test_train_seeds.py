import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from figrix.model import budget, eye

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seeds"
FRONTEND = ROOT / "tests" / "cases" / "logic" / "frontend_tt.json"
spec = importlib.util.spec_from_file_location("train_seeds", ROOT / "scripts" / "train_seeds.py")
train_seeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(train_seeds)


def model_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(FRONTEND, folder / "frontend.json")
    shutil.copy(CASES / "margin_inputs.json", folder / "margin_inputs.json")
    shutil.copy(CASES / "command.log", folder / "command.log")
    return folder


# READING A MODEL RUN

def test_a_run_gives_its_worst_part_and_the_jitter_without_its_dither(tmp_path):
    run = train_seeds.read_run(model_run(tmp_path))
    assert run["corner"] == "tt" and run["worst"] == 24
    nominal = np.array(json.loads(FRONTEND.read_text())["thresholds_v"][0])
    drawn = eye.part_thresholds(nominal, budget.PARTS, budget.MISMATCH_SIGMA, budget.PART_SEED)
    assert np.array_equal(run["worst_thresholds"], drawn[24])
    assert run["worst_thresholds"].shape == (4, 7)
    assert run["jitter_less_dither_s"] == pytest.approx(6.26e-11 - 2 * 15.625e-12)
    assert run["nominal"]["lock_phase_s"] == 2.758e-09


def test_parts_file_that_disagrees_with_the_drawing_fails(tmp_path):
    folder = model_run(tmp_path)
    parts = [{"thresholds_v": [[0.0] * 7] * 4} for _ in range(budget.PARTS)]
    (folder / "parts.json").write_text(json.dumps({"nominal": None, "parts": parts}))
    with pytest.raises(train_seeds.SeedsError, match="other thresholds"):
        train_seeds.read_run(folder)


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "command.log").unlink(), "no command.log"),
    (lambda folder: (folder / "margin_inputs.json").write_text("{\"lock_phase_s\": 2.7e-9,"), "not valid JSON"),
    (lambda folder: (folder / "margin_inputs.json").write_text("{\"lock_phase_s\": 2.7e-9}"), "lacks tap_history"),
    (lambda folder: (folder / "command.log").write_text("timing_margin_ui = 0.4\n"), "printed no worst_part"),
    (lambda folder: (folder / "command.log").write_text((CASES / "command.log").read_text().replace(
        "worst_part = 24", "worst_part = 30")), "not one of the 30"),
    (lambda folder: (folder / "command.log").write_text((CASES / "command.log").read_text().replace(
        "worst_part = 24", "worst_part = 24\nworst_part = 3")), "printed twice"),
    (lambda folder: (folder / "frontend.json").unlink(), "no front-end file"),
])
def test_missing_or_garbled_run_files_fail(tmp_path, spoil, message):
    folder = model_run(tmp_path)
    spoil(folder)
    with pytest.raises(train_seeds.SeedsError, match=message):
        train_seeds.read_run(folder)


def test_a_front_end_file_with_unlike_slices_fails(tmp_path):
    folder = model_run(tmp_path)
    data = json.loads((folder / "frontend.json").read_text())
    data["thresholds_v"][2] = [value + 0.01 for value in data["thresholds_v"][2]]
    (folder / "frontend.json").write_text(json.dumps(data))
    with pytest.raises(train_seeds.SeedsError, match="different thresholds"):
        train_seeds.read_run(folder)


def test_an_unreadable_run_is_listed_and_fails_the_script(tmp_path, capsys):
    assert train_seeds.main([str(tmp_path / "missing"), "--seeds", "2", "--work", str(tmp_path / "work")]) == 1
    printed = capsys.readouterr().out
    assert "# 1 failed:" in printed and "missing" in printed


# SUMMARY

def seed_part(margin, taps=(0, 24, -2, 0), lock=2.752e-9, dither=3, centring=0.2, **changes):
    part = {"reached_active": True, "left_active": False, "centred": True, "margin": margin, "taps": list(taps),
            "lock_phase_s": lock, "dither_pp_codes": dither, "margin_centring": centring, "seed": 1}
    part.update(changes)
    return part


def test_summary_gives_the_spread_over_the_seeds_and_counts_every_failure():
    parts = [seed_part(0.4, lock=2.750e-9, dither=4), seed_part(0.2, taps=(0, 23, -2, -1), centring=0.12),
             seed_part(0.3, centred=False),
             seed_part(0.0, left_active=True, reason="left ACTIVE after 300 words (CDR_LOCK 20)"),
             {"failure": "TrainingError: no record", "seed": 5, "margin": 0.0, "margin_centring": 0.0}]
    text = train_seeds.summary("ss", "part 14", parts, {"timing_margin_ui": 0.214, "timing_margin_nominal_ui": 0.4})
    assert text.startswith("# ss part 14 over 5 seeds: margin 0.000 to 0.400 UI, median 0.200 UI; ")
    assert "1 left ACTIVE or never reached it, 1 failed, 1 not centred" in text
    assert "lock 2750.0 to 2752.0 ps; dither 3 to 4 codes" in text
    assert "most-held taps [0, 24, -2, 0] 2, [0, 23, -2, -1] 1" in text
    assert "centring 0.120 UI at worst" in text
    assert text.endswith("bench model gave 0.214 UI")
