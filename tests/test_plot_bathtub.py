import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
spec = importlib.util.spec_from_file_location("plot_bathtub", ROOT / "scripts" / "plot_bathtub.py")
plot_bathtub = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_bathtub)


def test_reads_the_jittered_column():
    offsets, ber, worst = plot_bathtub.read_bathtub(CASES / "bathtub.txt")
    assert list(offsets) == [-0.5, -0.25, 0.0, 0.25, 0.5]
    assert ber[1] == pytest.approx(1e-15) and ber[3] == pytest.approx(1e-13)
    assert worst is None


def test_reads_the_worst_part_beside_the_nominal_one():
    offsets, ber, worst = plot_bathtub.read_bathtub(CASES / "bathtub_parts.txt")
    assert ber[1] == pytest.approx(1e-15) and worst[1] == pytest.approx(1e-9)
    assert worst[3] == pytest.approx(1e-6)


def test_garbled_or_missing_bathtub_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_bathtub.read_bathtub(CASES / "bathtub_garbled.txt")
    falling = tmp_path / "falling.txt"
    np.savetxt(falling, [[0.2, 1, 1], [0.1, 1, 1], [0.0, 1, 1]])
    with pytest.raises(ValueError, match="rise"):
        plot_bathtub.read_bathtub(falling)
    with pytest.raises(OSError):
        plot_bathtub.read_bathtub(tmp_path / "absent.txt")
