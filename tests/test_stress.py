import importlib.util
from pathlib import Path

import numpy as np
import pytest

from figrix.stress import (StressError, device_stress, read_instances, read_subckt, read_wrdata,
                           stress_from_text, within_rating)

CASES = Path(__file__).parent / "cases" / "track_hold"
ROOT = Path(__file__).parent.parent


def load_post():
    spec = importlib.util.spec_from_file_location("track_hold_post", ROOT / "benches" / "track_hold_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DEVICE STRESS

def test_known_case():
    worst = stress_from_text((CASES / "pair.spice").read_text(), (CASES / "deck.sp").read_text(), CASES / "waves.txt", "pair")
    assert worst["1v8"][0] == pytest.approx(1.9)
    assert worst["1v8"][1].startswith("xdut.xm1 g-b at 2e-09")
    assert worst["5v"][0] == pytest.approx(2.4)
    assert worst["5v"][1].startswith("xdut.xm2 d-g at 1e-09")
    assert within_rating(worst)


def test_parser_reads_ports_models_and_nets():
    ports, devices = read_subckt((CASES / "pair.spice").read_text(), "PAIR")
    assert ports == ["a", "b", "c", "vdd", "vss"]
    assert devices == [("xm1", "sky130_fd_pr__nfet_01v8", ["a", "b", "c", "vss"]),
                       ("xm2", "sky130_fd_pr__pfet_g5v0d10v5", ["n1", "b", "vdd", "n1"])]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_devices_in_both_orders(order):
    ports = ["a", "b", "c", "vdd", "vss"]
    low = ("xlow", "sky130_fd_pr__nfet_01v8", ["a", "c", "c", "vss"])    # peaks at 1.2 V
    high = ("xhigh", "sky130_fd_pr__nfet_01v8", ["b", "b", "c", "vss"])  # peaks at 1.9 V
    devices = [(low, high)[order[0]], (low, high)[order[1]]]
    voltages = read_wrdata(CASES / "waves.txt")
    worst = device_stress(ports, devices, {"xdut": ["ina", "inb", "inc", "vdd", "0"]}, voltages)
    assert worst["1v8"][0] == pytest.approx(1.9)
    assert worst["1v8"][1].startswith("xdut.xhigh")


def test_within_rating_limit():
    assert within_rating({"1v8": (1.95, "")})
    assert not within_rating({"1v8": (1.951, "")})


def test_missing_node_fails():
    with pytest.raises(StressError, match="xdut.n1 is missing"):
        stress_from_text((CASES / "pair.spice").read_text(), (CASES / "deck.sp").read_text(), CASES / "missing_node.txt", "pair")


def test_garbled_waveform_fails():
    with pytest.raises(StressError, match="not a number"):
        read_wrdata(CASES / "garbled.txt")


def test_missing_file_fails():
    with pytest.raises(StressError, match="no waveform file"):
        read_wrdata(CASES / "absent.txt")


def test_missing_subckt_and_instance_fail():
    with pytest.raises(StressError, match="no subckt nokit_cell"):
        read_subckt((CASES / "pair.spice").read_text(), "nokit_cell")
    with pytest.raises(StressError, match="no instance of"):
        read_instances((CASES / "deck.sp").read_text(), "rx_track_hold")


def test_unknown_element_fails():
    text = (CASES / "pair.spice").read_text().replace("C1 n1 vss 1f", "Q1 n1 vss vss npn")
    with pytest.raises(StressError, match="does not know"):
        read_subckt(text, "pair")


def test_wrong_port_count_fails():
    ports, devices = read_subckt((CASES / "pair.spice").read_text(), "pair")
    with pytest.raises(StressError, match="4 nets for 5 ports"):
        device_stress(ports, devices, {"xdut": ["ina", "inb", "inc", "vdd"]}, read_wrdata(CASES / "waves.txt"))


# WAVEFORM FIGURES

def square(time, edges):
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave[(time >= rise) & (time < fall)] = 1.8
    return wave


def test_crossings_on_a_ramp():
    post = load_post()
    time = np.linspace(0, 1e-9, 11)
    wave = np.linspace(0, 1.8, 11)
    assert post.crossings(time, wave, 0.45, True) == pytest.approx([0.25e-9])
    assert post.crossings(time, wave, 0.45, False).size == 0
    assert post.crossings(time, wave[::-1], 0.45, False) == pytest.approx([0.75e-9])


@pytest.mark.parametrize("swap", [False, True])
def test_narrowest_pulse_and_smallest_gap(swap):
    post = load_post()
    time = np.arange(0, 6e-9, 1e-12)
    first = post.pulses(time, square(time, [(1e-9, 1.44e-9), (3e-9, 3.42e-9)]), 0.9)
    second = post.pulses(time, square(time, [(1.5e-9, 1.94e-9), (3.47e-9, 3.91e-9)]), 0.9)
    lists = [second, first] if swap else [first, second]
    assert post.narrowest(lists) == pytest.approx(420e-12, abs=2e-12)
    assert post.smallest_gap(first, second) == pytest.approx(50e-12, abs=2e-12)
    assert post.smallest_gap(second, first) == pytest.approx(1.06e-9, abs=2e-12)


def test_overlap_gives_a_negative_gap():
    post = load_post()
    time = np.arange(0, 3e-9, 1e-12)
    first = post.pulses(time, square(time, [(1e-9, 1.5e-9)]), 0.9)
    second = post.pulses(time, square(time, [(1.45e-9, 1.9e-9)]), 0.9)
    assert post.smallest_gap(first, second) == pytest.approx(-50e-12, abs=2e-12)


@pytest.mark.parametrize("values, worst", [([-3e-3, 1e-3], -3e-3), ([1e-3, -3e-3], -3e-3), ([2e-3, -1e-3], 2e-3)])
def test_worst_signed(values, worst):
    assert load_post().worst_signed(values) == worst


def test_settling_time_constant():
    post = load_post()
    time = np.arange(0, 500e-12, 0.5e-12)
    error = 0.04 * np.exp(-time / 50e-12)
    assert post.settling_tau(time, error, 0, 500e-12) == pytest.approx(50e-12, rel=0.01)
    with pytest.raises(StressError, match="does not fall"):
        post.settling_tau(time, 0.04 * np.exp(-time / 1e-9), 0, 500e-12)


def test_mean_and_value_outside_fail():
    post = load_post()
    time = np.linspace(0, 1e-9, 101)
    assert post.mean_over(time, np.full_like(time, 0.3), 0.2e-9, 0.8e-9) == pytest.approx(0.3)
    with pytest.raises(StressError, match="no waveform between"):
        post.mean_over(time, time, 2e-9, 3e-9)
    with pytest.raises(StressError, match="outside the waveform"):
        post.value_at(time, time, 2e-9)


def test_hold_instant_is_the_next_clock_edge():
    post = load_post()
    time = np.arange(0, 3e-9, 1e-12)
    clock = square(time, [(0.5e-9, 1.0e-9), (1.6e-9, 2.6e-9)])
    assert post.hold_instant(time, clock, 0.18, 1.2e-9) == pytest.approx(1.6e-9, abs=2e-12)
    with pytest.raises(StressError, match="no comparator clock edge"):
        post.hold_instant(time, clock, 0.18, 2.7e-9)


# PLACED CELLS

def test_hierarchy_flattens_with_instance_paths():
    ports, devices = read_subckt((CASES / "hierarchy.spice").read_text(), "top")
    assert ports == ["in", "out", "vdd", "vss"]
    assert devices == [("x1.xm1", "sky130_fd_pr__nfet_01v8", ["in", "out", "x1.mid", "vss"]),
                       ("x1.xm2", "sky130_fd_pr__pfet_01v8", ["x1.mid", "out", "vdd", "vdd"]),
                       ("x2.xm1", "sky130_fd_pr__nfet_01v8", ["out", "in", "x2.mid", "vss"]),
                       ("x2.xm2", "sky130_fd_pr__pfet_01v8", ["x2.mid", "in", "vdd", "vdd"])]


def test_hierarchy_known_case():
    worst = stress_from_text((CASES / "hierarchy.spice").read_text(), (CASES / "hierarchy_deck.sp").read_text(),
                              CASES / "hierarchy_waves.txt", "top")
    assert worst["1v8"][0] == pytest.approx(2.1)
    assert worst["1v8"][1].startswith("xdut.x1.xm2 d-s at 1e-09")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hierarchy_worst_in_both_orders(order):
    lines = (CASES / "hierarchy.spice").read_text().splitlines()
    first, second = lines.index("x1 in out vdd vss cell"), lines.index("x2 out in vdd vss cell")
    placed = [lines[first], lines[second]]
    lines[first], lines[second] = placed[order[0]], placed[order[1]]
    ports, devices = read_subckt("\n".join(lines), "top")
    worst = device_stress(ports, devices, {"xdut": ["ina", "inb", "vdd", "0"]},
                          read_wrdata(CASES / "hierarchy_waves.txt"))
    assert worst["1v8"][0] == pytest.approx(2.1)
    assert worst["1v8"][1].startswith("xdut.x1.xm2")


def test_hierarchy_child_alone():
    ports, devices = read_subckt((CASES / "hierarchy.spice").read_text(), "cell")
    assert ports == ["a", "b", "vdd", "vss"]
    assert [name for name, _, _ in devices] == ["xm1", "xm2"]


def test_undefined_cell_fails():
    text = (CASES / "hierarchy.spice").read_text().replace("x2 out in vdd vss cell", "x2 out in vdd vss nocell")
    with pytest.raises(StressError, match="does not define"):
        read_subckt(text, "top")


def test_wrong_port_count_of_a_placed_cell_fails():
    text = (CASES / "hierarchy.spice").read_text().replace("x2 out in vdd vss cell", "x2 out in vdd cell")
    with pytest.raises(StressError, match="3 nets for the 4 ports of cell"):
        read_subckt(text, "top")


def test_unclosed_subckt_fails():
    text = (CASES / "hierarchy.spice").read_text().rsplit(".ends", 1)[0]
    with pytest.raises(StressError, match="has no .ends"):
        read_subckt(text, "top")
