import numpy as np
import pytest

from figrix import lane, measure


def square(t, rise, period=2e-9, vdd=1.8, edge=40e-12):
    """0..vdd clock with its first rising edge (mid-swing) at rise."""
    phase = (t - rise + edge / 2) % period
    return np.where(phase < edge, vdd * phase / edge,
                    np.where(phase < period / 2, vdd,
                             np.where(phase < period / 2 + edge, vdd * (1 - (phase - period / 2) / edge), 0.0)))


def synthetic_lane(levels, vdd=1.8):
    """Clocks ck0..ck3 500 ps apart and latch outputs that change 750 ps after each slice's edge."""
    t = np.arange(0, 14e-9, 2e-12)
    data = {"time": t}
    start = 0.3e-9
    for k in range(4):
        data[f"v(ck{k})"] = square(t, start + k * lane.UI, vdd=vdd)
    for k in range(4):
        for j in range(7):
            wave = np.zeros_like(t)
            for period, row in enumerate(levels):
                change = start + period * lane.PERIOD + k * lane.UI + 0.75e-9
                wave[t >= change] = vdd * row[k][j]
            data[f"v(d{k}_{j})"] = wave
    return data


def test_samples_come_back_in_slice_order():
    rng = np.random.default_rng(7)
    levels = rng.integers(0, 2, size=(5, 4, 7))
    rows, times = lane.read_samples(synthetic_lane(levels), 1.8)
    assert len(rows) >= 4
    for period in range(4):
        assert np.array_equal(np.array(rows[period]), levels[period])
    steps = np.diff(times[:8])
    assert np.allclose(steps, lane.UI, atol=5e-12)


def test_a_swapped_slice_is_seen():
    levels = np.zeros((5, 4, 7), dtype=int)
    levels[:, 1, :] = 1
    rows, _ = lane.read_samples(synthetic_lane(levels), 1.8)
    assert all(sum(row[1]) == 7 and sum(row[2]) == 0 for row in rows[:4])


def test_replay_file_writes_bit_six_first(tmp_path):
    row = [[1, 1, 1, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1, 1], [0] * 7, [1, 0, 0, 0, 0, 0, 0]]
    path = tmp_path / "samples.txt"
    lane.write_replay([row], path)
    assert path.read_text().splitlines()[1] == "0000111 1111111 0000000 0000001"


def test_decisions_are_read_and_garbled_ones_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# n decision code\n0 1 6\n1 0 1\nend\n")
    assert lane.read_decisions(good) == {0: 1, 1: 0}
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 6\n1 x 1\nend\n")
    with pytest.raises(lane.LaneError, match="garbled"):
        lane.read_decisions(bad)
    cut = tmp_path / "cut.txt"
    cut.write_text("0 1 6\n")
    with pytest.raises(lane.LaneError, match="no end"):
        lane.read_decisions(cut)
    with pytest.raises(FileNotFoundError):
        lane.read_decisions(tmp_path / "absent.txt")


def test_rails_check_refuses_a_false_operating_point():
    t = np.linspace(0, 1e-9, 11)
    good = {name: np.full_like(t, 0.9) for name in ("v(xafe.ctlep)", "v(xafe.ctlen)", "v(ck0)", "v(d0_0)")}
    lane.check_rails(good, 1.8)
    high = dict(good, **{"v(xafe.ctlep)": np.full_like(t, 6.0)})
    with pytest.raises(lane.LaneError, match="outside the supplies"):
        lane.check_rails(high, 1.8)
    low = dict(good, **{"v(d0_0)": np.full_like(t, -0.5)})
    with pytest.raises(lane.LaneError, match="outside the supplies"):
        lane.check_rails(low, 1.8)


# SUPPLY SPLIT

def supply_data(groups, bias=20e-6, refp=0.4e-3, t_stop=12e-9, ripple=0.0, drift=0.0):
    """Branch currents of the block groups' sources, the bias supply and the references, as ngspice signs them."""
    t = np.linspace(0, t_stop, 6001)
    swing = 1 + ripple * np.sin(2 * np.pi * t / lane.PERIOD) + drift * t / t_stop
    data = {"time": t, "v(refp)": np.full_like(t, 1.4), "v(refn)": np.full_like(t, 1.0),
            "i(vrefp)": -refp * np.ones_like(t), "i(vrefn)": refp * np.ones_like(t),
            "i(vvdd)": np.full_like(t, -bias)}
    for group, current in zip(lane.SUPPLY_GROUPS, groups):
        data[f"i(vsupply_{group})"] = -current * swing
    return data


GROUPS = (0.45e-3, 4.6e-3, 0.5e-3, 1.0e-3, 2.5e-3, 0.9e-3)


def test_energy_split_adds_up_to_the_total():
    data = supply_data(GROUPS, ripple=0.3)
    t0, t1 = 2e-9, 10e-9
    total = measure.energy_pj_per_bit(data["time"], lane.supply_sources(data, 1.8), t0, t1, 16)
    split = lane.energy_split(data, 1.8, t0, t1, 16)
    assert set(split) == set(lane.SUPPLY_GROUPS) | {"bias", "references"}
    assert sum(split.values()) == pytest.approx(total, rel=1e-9)
    assert split["ctle"] == pytest.approx(1.8 * 4.6e-3 * 0.5e-9 * 1e12, rel=1e-3)
    assert split["references"] == pytest.approx(0.4 * 0.4e-3 * 0.5e-9 * 1e12, rel=1e-3)
    assert split["ctle"] > split["interpolators"] > split["slices"]


def test_a_group_source_with_its_sign_swapped_fails():
    data = supply_data(GROUPS)
    data["i(vsupply_slices)"] = -data["i(vsupply_slices)"]
    with pytest.raises(ValueError, match="absorb"):
        lane.energy_split(data, 1.8, 2e-9, 10e-9, 16)
