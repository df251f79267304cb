import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "return_loss_post.py"
CASES = Path(__file__).parent / "cases" / "frontend"


def run_post(folder, case=None):
    if case is not None:
        shutil.copy(CASES / case, Path(folder) / "zin.txt")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if "=" in line and not line.startswith("#")]
    assert len(lines) == 1, result.stdout
    name, value = (part.strip() for part in lines[0].split("="))
    assert name == "worst_rl_db"
    return float(value)


# KNOWN ANSWERS

def test_resistive_mismatch(tmp_path):
    assert figure(run_post(tmp_path, "zin_resistive_300.txt")) == pytest.approx(20 * math.log10(2), abs=2e-3)


def test_complex_impedance(tmp_path):
    expected = 10 * math.log10(5)  # 100 + j100 against 100 ohm
    assert figure(run_post(tmp_path, "zin_complex.txt")) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("case", ["zin_worst_low.txt", "zin_worst_high.txt"])
def test_worst_point_in_band_either_order(tmp_path, case):
    assert figure(run_post(tmp_path, case)) == pytest.approx(20 * math.log10(2), abs=2e-3)


# FAILURES

def test_no_run_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stdout
    assert "worst_rl_db" not in result.stdout


def test_missing_table(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stdout
    assert "worst_rl_db" not in result.stdout


@pytest.mark.parametrize("case", ["zin_garbled.txt", "zin_wrong_vector.txt"])
def test_bad_table(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert "return loss failed" in result.stdout
    assert "worst_rl_db" not in result.stdout
