import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def test_complete_case_gives_every_bit_both_delays():
    windows = run_flow.latch_input_delays(CASES / "latch_complete.sdc")
    assert len(windows) == 28
    assert windows["d0[6]"] == {"max": 0.862, "min": 0.304}
    assert windows["d1[3]"] == {"max": 0.5, "min": 0.5}
    assert windows["d3[0]"] == {"max": 0.862, "min": 0.304}


def test_project_constraints_use_the_lane_latch_timing():
    windows = run_flow.latch_input_delays(ROOT / "flow" / "constraints.sdc")
    assert {window["max"] for window in windows.values()} == {0.990}
    assert {window["min"] for window in windows.values()} == {0.289}


def test_one_bit_without_min_fails():
    with pytest.raises(run_flow.FlowError, match=r"d2\[5\] -min$"):
        run_flow.latch_input_delays(CASES / "latch_missing_min.sdc")


def test_delay_against_another_slice_clock_fails():
    with pytest.raises(run_flow.FlowError, match=r"d1\[0\] -max, d1\[0\] -min"):
        run_flow.latch_input_delays(CASES / "latch_wrong_clock.sdc")


def test_missing_constraints_fail():
    with pytest.raises(run_flow.FlowError, match="missing"):
        run_flow.latch_input_delays(CASES / "nothing_here.sdc")


def test_garbled_constraints_fail():
    with pytest.raises(run_flow.FlowError, match="does not evaluate"):
        run_flow.latch_input_delays(CASES / "latch_garbled.sdc")


def test_garbled_number_fails():
    with pytest.raises(run_flow.FlowError, match="not a number"):
        run_flow.latch_input_delays(CASES / "latch_bad_number.sdc")


def test_bus_brackets_are_literal():
    assert run_flow.port_matches("d0[*]", "d0[3]")
    assert not run_flow.port_matches("d0[*]", "d03")
    assert not run_flow.port_matches("d0[1]", "d0[2]")


def test_flow_script_stops_on_missing_delay(monkeypatch, capsys):
    monkeypatch.setattr(run_flow, "CONSTRAINTS", CASES / "latch_missing_min.sdc")
    monkeypatch.setattr("sys.argv", ["run_flow.py", "--check-only"])
    assert run_flow.main() == 1
    assert "d2[5] -min" in capsys.readouterr().err


def test_step_times_from_the_flow_logs():
    steps = run_flow.step_times(CASES / "step_logs")
    assert [step for step, _, _ in steps] == ["1_2_yosys", "3_3_place_gp", "5_2_route"]
    assert steps[0][1:] == pytest.approx((92.34, 94.87))
    assert steps[1][1:] == pytest.approx((155.54, 306.18))
    assert steps[2][1:] == pytest.approx((3723.5, 14461.0))


def test_times_table_sums_each_stage():
    steps = run_flow.step_times(CASES / "step_logs") + [("figrix_corner_reports", 40.0, 39.0)]
    table = run_flow.times_table(steps, (4200.0, 15000.0)).splitlines()
    assert "step 5_2_route 3723.5 14461.0" in table
    assert "stage detailed_route 3723.5 14461.0" in table
    assert "stage timing_report 40.0 39.0" in table
    assert table[-1] == "total flow 4200.0 15000.0"


def test_garbled_step_time_fails():
    with pytest.raises(run_flow.FlowError, match=r"4_1_cts.log: elapsed time '3:2x.58'"):
        run_flow.step_times(CASES / "step_logs_garbled")
    with pytest.raises(run_flow.FlowError, match="CPU time 'x400.06' is not a number"):
        run_flow.step_time("Elapsed time: 3:27.58[h:]min:sec. CPU time: user x400.06 sys 81.08 (231%).", "case")


def test_step_log_without_time_fails():
    with pytest.raises(run_flow.FlowError, match="no elapsed time line"):
        run_flow.step_time("[INFO DRT-0198] Complete detail routing.\n", "case")


def test_missing_step_logs_fail():
    with pytest.raises(run_flow.FlowError, match="no step logs"):
        run_flow.step_times(CASES / "no_such_logs")
