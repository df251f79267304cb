import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("blocks", Path(__file__).parent.parent / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def test_bounds_pass_and_miss_on_each_side():
    good = {"track_pulse_ps": 440, "gap_ps": 31, "worst_device_v_biased": 1.94, "worst_device_v_unbiased": 1.90}
    assert blocks.judge("track_hold", "ff", good) == []
    low_gap = dict(good, gap_ps=29)
    high_stress = dict(good, worst_device_v_biased=1.96)
    assert [key for key, _ in blocks.judge("track_hold", "ff", low_gap)] == ["track_hold_gap"]
    assert [key for key, _ in blocks.judge("track_hold", "ff", high_stress)] == ["track_hold_stress"]


def test_common_mode_bound_is_two_sided():
    assert blocks.judge("ctle", "tt", {"dc_gain": 0.6, "peaking_db": 8, "cm_error_mv": -31})
    assert blocks.judge("ctle", "tt", {"dc_gain": 0.6, "peaking_db": 8, "cm_error_mv": 31})
    assert not blocks.judge("ctle", "tt", {"dc_gain": 0.6, "peaking_db": 8, "cm_error_mv": 29})


def test_a_missing_figure_is_a_miss_under_no_key():
    misses = blocks.judge("pi_boundary", "tt", {})
    assert misses == [("", "pi_boundary tt: no figure min_pulse_frac")]
