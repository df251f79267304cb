import subprocess

import numpy as np
import pytest

from figrix.tx import tx_pwl, write_pwl

UI = 500e-12
T_START = 2e-9
V_CM = 0.9


def leg(points):
    table = np.array(points)
    return table[:, 0], table[:, 1]


def crossing(time, volts, level, after):
    """First time after 'after' at which the PWL passes level, by linear interpolation."""
    for index in range(len(time) - 1):
        low, high = sorted((volts[index], volts[index + 1]))
        if time[index + 1] > after and low <= level <= high and volts[index] != volts[index + 1]:
            fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
            found = time[index] + fraction * (time[index + 1] - time[index])
            if found >= after:
                return found
    raise AssertionError(f"no crossing of {level} V after {after} s")


# LEVELS AND TIMING
def test_levels_in_mid_bit():
    bits = [1, 0, 0, 1, 1, 0]
    points_p, points_n = tx_pwl(bits, t_start=T_START)
    time_p, volts_p = leg(points_p)
    time_n, volts_n = leg(points_n)
    middles = T_START + (np.arange(len(bits)) + 0.5) * UI
    p = np.interp(middles, time_p, volts_p)
    n = np.interp(middles, time_n, volts_n)
    expected = np.where(np.array(bits) == 1, 0.5, -0.5)
    assert p - V_CM == pytest.approx(expected, abs=1e-12)
    assert n - V_CM == pytest.approx(-expected, abs=1e-12)
    assert p - n == pytest.approx(2 * expected, abs=1e-12)


def test_swing_and_common_mode_follow_arguments():
    points_p, points_n = tx_pwl([0, 1], v_cm=0.75, v_swing_diff_pp=1.2, t_start=T_START)
    middle = T_START + 1.5 * UI
    p = np.interp(middle, *leg(points_p))
    n = np.interp(middle, *leg(points_n))
    assert p == pytest.approx(0.75 + 0.3)
    assert n == pytest.approx(0.75 - 0.3)


@pytest.mark.parametrize("edge", [60e-12, 30e-12])
def test_edge_20_80(edge):
    points_p, _ = tx_pwl([0, 1, 0], edge_20_80=edge, t_start=T_START)
    time, volts = leg(points_p)
    low, high = V_CM - 0.5, V_CM + 0.5
    rise_20 = crossing(time, volts, low + 0.2, T_START + UI)
    rise_80 = crossing(time, volts, low + 0.8, T_START + UI)
    fall_80 = crossing(time, volts, high - 0.2, T_START + 2 * UI)
    fall_20 = crossing(time, volts, high - 0.8, T_START + 2 * UI)
    assert rise_80 - rise_20 == pytest.approx(edge, abs=1e-15)
    assert fall_20 - fall_80 == pytest.approx(edge, abs=1e-15)


def test_edges_start_at_bit_boundaries():
    bits = [1, 0, 1, 1, 0, 1, 0, 0, 1]
    points_p, points_n = tx_pwl(bits, t_start=T_START)
    time, volts = leg(points_p)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = T_START + index * UI
        middle = crossing(time, volts, V_CM, boundary - UI / 2)
        assert middle == pytest.approx(boundary + 50e-12, abs=1e-15)
        rising = np.interp(boundary + 50e-12 + 1e-12, time, volts) > V_CM
        assert rising == bool(bits[index])


def test_common_mode_held_until_first_bit():
    points_p, points_n = tx_pwl([1, 1, 0], t_start=T_START)
    assert points_p[0] == (0.0, V_CM) and points_n[0] == (0.0, V_CM)
    held = [volts for time, volts in points_p + points_n if time <= T_START]
    assert held and all(volts == V_CM for volts in held)
    checks = np.linspace(0, T_START, 41)
    assert np.all(np.interp(checks, *leg(points_p)) == V_CM)
    assert np.all(np.interp(checks, *leg(points_n)) == V_CM)
    assert np.interp(T_START + 1e-12, *leg(points_p)) > V_CM


def test_stop_time_holds_last_bit():
    points_p, _ = tx_pwl([0, 1], t_start=T_START, t_stop=10e-9)
    assert points_p[-1] == (10e-9, V_CM + 0.5)
    points_p, _ = tx_pwl([0, 1], t_start=T_START)
    assert points_p[-1][0] == pytest.approx(T_START + 2 * UI)


# NGSPICE FORM
def test_written_source_runs_in_ngspice(tmp_path):
    points_p, _ = tx_pwl([1, 0, 1], t_start=T_START)
    write_pwl(tmp_path / "tx_p.inc", points_p, "vtxp", "txp_src")
    deck = (
        "tx source\n.include tx_p.inc\nr1 txp_src 0 1k\n.control\nset num_threads=1\n"
        "tran 1p 4n 0 5p\n"
        "meas tran held find v(txp_src) at=1.9n\nmeas tran high find v(txp_src) at=2.25n\n"
        "meas tran low find v(txp_src) at=2.75n\n.endc\n.end\n"
    )
    (tmp_path / "tx.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "tx.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] in ("held", "high", "low"):
            figures[fields[0]] = float(fields[1])
    assert figures == pytest.approx({"held": 0.9, "high": 1.4, "low": 0.4}, abs=1e-6)


def test_written_file_holds_every_point(tmp_path):
    points_p, _ = tx_pwl([1, 0, 0, 1, 0, 1, 1], t_start=T_START)
    path = tmp_path / "tx_p.inc"
    write_pwl(path, points_p, "vtxp", "txp_src", "gnd")
    lines = path.read_text().splitlines()
    assert lines[0] == "vtxp txp_src gnd pwl("
    assert lines[-1] == "+ )"
    numbers = [float(value) for line in lines[1:-1] for value in line[1:].split()]
    assert np.allclose(np.array(numbers).reshape(-1, 2), np.array(points_p), rtol=1e-12, atol=0)


# BAD INPUT
@pytest.mark.parametrize("bits, error, message", [
    ([0, 2, 1], ValueError, "0 or 1"),
    ([], ValueError, "non-empty"),
    ("0101", TypeError, "not a string"),
    ([0, "x"], TypeError, "sequence of 0/1"),
    ([[0, 1], [1, 0]], ValueError, "one-dimensional"),
])
def test_bad_bits_fail(bits, error, message):
    with pytest.raises(error, match=message):
        tx_pwl(bits)


def test_bad_timing_fails():
    with pytest.raises(ValueError, match="does not fit"):
        tx_pwl([0, 1], ui=80e-12)
    with pytest.raises(ValueError, match="ui must be above 0"):
        tx_pwl([0, 1], ui=0)
    with pytest.raises(ValueError, match="t_stop must be at least"):
        tx_pwl([0, 1, 1], t_start=T_START, t_stop=T_START + UI)
    with pytest.raises(TypeError, match="edge_20_80 must be a finite number"):
        tx_pwl([0, 1], edge_20_80=float("nan"))


def test_bad_points_fail(tmp_path):
    path = tmp_path / "bad.inc"
    with pytest.raises(ValueError, match="rise strictly"):
        write_pwl(path, [(0, 0.9), (2e-9, 0.9), (1e-9, 1.4)], "vtxp", "txp_src")
    with pytest.raises(ValueError, match="start at 0"):
        write_pwl(path, [(1e-9, 0.9), (2e-9, 1.4)], "vtxp", "txp_src")
    with pytest.raises(ValueError, match="non-empty list"):
        write_pwl(path, [], "vtxp", "txp_src")
    with pytest.raises(TypeError, match="time, volts"):
        write_pwl(path, [(0, "high")], "vtxp", "txp_src")
    with pytest.raises(ValueError, match="voltage source name"):
        write_pwl(path, [(0, 0.9)], "rtxp", "txp_src")
    with pytest.raises(ValueError, match="node names"):
        write_pwl(path, [(0, 0.9)], "vtxp", "txp src")
    assert not path.exists()
