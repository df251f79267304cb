import json
from pathlib import Path

import numpy as np
import pytest

from figrix.model import bench, eye

UI = 500e-12
STEP = 1e-12
LOCK = 1e-9
THRESHOLDS = np.array([0.1 * (j - 3) for j in range(7)])
GOOD = [([0, 20, 0, 0], 512)]


def pulse():
    grid = STEP * np.arange(int(round(20 * UI / STEP)) + 1)
    h = 0.3 * np.clip(1 - np.abs(grid - LOCK) / UI, 0, None)
    return {"grid": grid, "h": h, "offset": 0.0}


def trained(lock=LOCK, history=GOOD, sides=(), **changes):
    part = {"reached_active": True, "left_active": False, "centred": True, "reason": None, "lock_phase_s": lock,
            "tap_history": history, "taps": history[0][0] if history else None, "dither_pp_codes": 2, "sides": list(sides), "seed": 1,
            "cpu_s": 1.0}
    part.update(changes)
    return part


def side(lock, history=GOOD):
    return {"offset": 5, "first_word": 0, "words": 64, "lock_phase_s": lock, "tap_history": history}


def margin_at(lock, history=GOOD, thresholds=THRESHOLDS, dj=20e-12):
    return bench.bathtub_margin(pulse(), eye.held_decisions(history), thresholds, 0.01, dj, lock)[0]


# MARGINS OF ONE PART

def test_a_part_is_judged_at_its_own_lock_and_at_the_extremes_of_its_centring():
    # The side in the middle holds inverted taps, which leave no margin, so it must not be judged.
    inverted = [([0, -20, 0, 0], 32)]
    sides = [side(LOCK, inverted), side(LOCK + 0.05 * UI), side(LOCK - 0.2 * UI)]
    judged = bench.judge_part(pulse(), THRESHOLDS, 0.01, 20e-12, trained(sides=sides))
    assert judged["margin"] == pytest.approx(margin_at(LOCK))
    assert judged["margin"] > 0.5
    early, late = margin_at(LOCK - 0.2 * UI), margin_at(LOCK + 0.05 * UI)
    assert early < late
    assert judged["margin_centring"] == pytest.approx(early)
    assert judged["centring_locks_s"] == [LOCK - 0.2 * UI, LOCK + 0.05 * UI]
    assert margin_at(LOCK, inverted) == 0.0


def test_a_centring_that_ended_before_active_leaves_the_own_margin_and_its_centre_sides_are_judged():
    inverted = [([0, -20, 0, 0], 32)]
    centre_sides = [side(LOCK + 0.15 * UI), side(LOCK, inverted), side(LOCK - 0.05 * UI)]
    judged = bench.judge_part(pulse(), THRESHOLDS, 0.01, 20e-12, trained(centre_sides=centre_sides))
    assert judged["centring_in_active"] is False and judged["centring_locks_s"] is None
    assert judged["margin_centring"] == pytest.approx(margin_at(LOCK))
    early, late = margin_at(LOCK - 0.05 * UI), margin_at(LOCK + 0.15 * UI)
    assert late < early
    assert judged["margin_centre_state"] == pytest.approx(late)
    assert judged["centre_state_locks_s"] == [LOCK - 0.05 * UI, LOCK + 0.15 * UI]
    line = bench.part_line("part 1", {**trained(), **judged, "cpu_s": 1.0})
    assert "ended before ACTIVE, own lock" in line and f"in CENTRE {late:.3f} UI" in line


def test_a_part_is_judged_with_its_own_thresholds_and_dither():
    rows = np.tile(THRESHOLDS, (4, 1))
    rows[2] += 0.12
    judged = bench.judge_part(pulse(), rows, 0.01, 60e-12, trained())
    assert judged["margin"] == pytest.approx(margin_at(LOCK, thresholds=rows, dj=60e-12))
    assert judged["margin"] < margin_at(LOCK) - 0.05


def test_the_nominal_lock_margin_takes_the_nominal_parts_lock_taps_and_jitter():
    nominal = trained(lock=LOCK + 0.1 * UI, history=[([0, 18, 0, 0], 512)])
    judged = bench.judge_part(pulse(), THRESHOLDS, 0.01, 20e-12, trained(), nominal=nominal, nominal_dj=40e-12)
    assert judged["margin_nominal_lock"] == pytest.approx(margin_at(LOCK + 0.1 * UI, [([0, 18, 0, 0], 512)],
                                                                    dj=40e-12))
    assert judged["margin_nominal_lock"] != pytest.approx(judged["margin"])


@pytest.mark.parametrize("part", [
    trained(left_active=True, reason="left ACTIVE after 300 words (CDR_LOCK 20)"),
    trained(reached_active=False, lock=None, reason="never reached ACTIVE (OFF 3, time-out)"),
    {"failure": "TrainingError: the harness wrote no record", "seed": 4, "cpu_s": 0.5},
])
def test_a_part_that_left_active_never_reached_it_or_failed_counts_as_zero(part):
    judged = bench.judge_part(pulse(), THRESHOLDS, 0.01, 20e-12, part, nominal=trained(), nominal_dj=20e-12)
    assert judged["margin"] == 0.0 and judged["margin_centring"] == 0.0 and judged["margin_centre_state"] == 0.0
    assert judged["margin_nominal_lock"] == pytest.approx(margin_at(LOCK))
    line = bench.part_line("part 3", {**part, **judged, "cpu_s": 1.5})
    assert line.startswith("# part 3, seed ") and ": 0 UI, " in line
    assert (part.get("reason") or part["failure"]) in line


def test_a_part_without_a_tap_history_fails():
    with pytest.raises(eye.EyeError):
        bench.judge_part(pulse(), THRESHOLDS, 0.01, 20e-12, trained(history=[]))


# FIGURES OVER THE PARTS

def judged_part(margin, centring=0.3, at_nominal=0.4, taps=(0, 20, 0, 0), lock=LOCK, **changes):
    part = trained(lock=lock, taps=list(taps))
    part.update(margin=margin, margin_centring=centring, margin_nominal_lock=at_nominal, left=-0.1 * UI,
                right=0.2 * UI)
    part.update(changes)
    return part


def test_the_worst_part_gives_its_margin_taps_lock_and_dither():
    parts = [judged_part(0.42, taps=(0, 21, 0, 0)), judged_part(0.18, taps=(0, 19, -3, 0), lock=LOCK + 3e-12,
                                                               dither_pp_codes=4),
             judged_part(0.35)]
    figures = bench.part_figures(parts)
    assert figures["timing_margin_ui"] == 0.18
    assert figures["worst_part"] == 1
    assert figures["worst_part_taps"] == [0, 19, -3, 0]
    assert figures["worst_part_lock_ps"] == pytest.approx(1003)
    assert figures["worst_part_dither_pp_codes"] == 4
    assert figures["parts_median_margin_ui"] == 0.35
    assert figures["parts_below_0p25_ui"] == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_part_moves_with_the_order(reverse):
    parts = [judged_part(0.42, taps=(0, 21, 0, 0)), judged_part(0.18, taps=(0, 19, -3, 0))]
    if reverse:
        parts.reverse()
    figures = bench.part_figures(parts)
    assert figures["worst_part"] == (0 if reverse else 1)
    assert figures["worst_part_taps"] == [0, 19, -3, 0]
    assert figures["part_margins_ui"] == ([0.18, 0.42] if reverse else [0.42, 0.18])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_centring_figure_is_the_worst_over_the_parts_and_the_nominal_part(reverse):
    parts = [judged_part(0.4, centring=0.31), judged_part(0.4, centring=0.22), judged_part(0.4, centring=None)]
    if reverse:
        parts.reverse()
    assert bench.part_figures(parts)["timing_margin_centring_ui"] == 0.22
    assert bench.part_figures(parts, nominal_centring=0.19)["timing_margin_centring_ui"] == 0.19
    assert bench.part_figures(parts, nominal_centring=0.5)["timing_margin_centring_ui"] == 0.22


@pytest.mark.parametrize("reverse", [False, True])
def test_the_centre_state_figure_is_the_worst_over_the_parts_and_the_nominal_part(reverse):
    parts = [judged_part(0.4, margin_centre_state=0.27), judged_part(0.4, margin_centre_state=0.12),
             judged_part(0.4, margin_centre_state=None)]
    if reverse:
        parts.reverse()
    assert bench.part_figures(parts)["timing_margin_centre_state_ui"] == 0.12
    assert bench.part_figures(parts, nominal_centre_state=0.08)["timing_margin_centre_state_ui"] == 0.08
    assert bench.part_figures(parts, nominal_centre_state=0.3)["timing_margin_centre_state_ui"] == 0.12
    assert bench.part_figures(parts[:1] if not reverse else parts[-1:])["timing_margin_centring_ui"] == 0.3
    assert bench.part_figures([judged_part(0.4)])["timing_margin_centre_state_ui"] is None


def test_a_part_that_left_active_is_the_worst_and_counted():
    parts = [judged_part(0.42), judged_part(0.0, centring=0.0, left_active=True, reason="left ACTIVE"),
             judged_part(0.38, centred=False)]
    figures = bench.part_figures(parts)
    assert figures["timing_margin_ui"] == 0.0 and figures["worst_part"] == 1
    assert figures["parts_left_active"] == 1
    assert figures["parts_not_centred"] == 1
    assert figures["parts_below_0p25_ui"] == 1
    assert figures["parts_worst_at_nominal_lock_ui"] == 0.4


def test_a_failed_run_counts_and_leaves_the_worst_part_without_taps():
    failed = {"failure": "TrainingError: no record", "seed": 3, "cpu_s": 1.0, "margin": 0.0, "margin_centring": 0.0,
              "margin_nominal_lock": 0.3, "left": None, "right": None}
    figures = bench.part_figures([judged_part(0.42), failed])
    assert figures["worst_part"] == 1 and figures["parts_left_active"] == 1
    assert figures["worst_part_taps"] is None and figures["worst_part_left_ui"] is None


@pytest.mark.parametrize("parts", [[], [judged_part(float("nan"))]])
def test_no_parts_or_a_margin_that_is_no_number_fails(parts):
    with pytest.raises(eye.EyeError):
        bench.part_figures(parts)


# FIXED POINT OF THE LMS

AT = [([0, 24, 0, 0], 400), ([0, 24, -1, 0], 112)]
AWAY = [([0, 24, -3, 0], 512)]
CYCLE = ((0, 24, 0, 0),)


@pytest.mark.parametrize("reverse", [False, True])
def test_trainings_away_from_the_fixed_point_are_counted_in_either_order(reverse):
    trainings = [("nominal part", trained(history=AT)), ("part 0", trained(history=AWAY)),
                 ("part 1", trained(history=AT))]
    if reverse:
        trainings.reverse()
    lines = []
    assert bench.off_fixed_point(CYCLE, trainings, lines.append) == 1
    assert lines == ["# away from the fixed point, part 0: 3 LSB, taps held [0, 24, -3, 0]: 512"]


def test_a_counted_out_training_is_away_from_the_fixed_point():
    trainings = [("nominal part", trained(history=AT)),
                 ("part 0", trained(history=AT, left_active=True, reason="left ACTIVE after 300 words (TRAIN 5)")),
                 ("part 1", {"failure": "TrainingError: no record", "seed": 2, "cpu_s": 1.0}),
                 ("part 2", trained(reached_active=False, lock=None, history=[], reason="never reached ACTIVE"))]
    lines = []
    assert bench.off_fixed_point(CYCLE, trainings, lines.append) == 3
    assert [line.split(":")[0] for line in lines] == ["# away from the fixed point, part 0",
                                                      "# away from the fixed point, part 1",
                                                      "# away from the fixed point, part 2"]
    assert "left ACTIVE after 300 words" in lines[0]


def test_the_fixed_point_of_an_open_eye_is_the_cold_start_and_counts_the_trainings():
    lines = []
    figures = bench.fixed_point_figures(pulse(), THRESHOLDS, 0.01, trained(history=AT),
                                        [trained(history=AWAY), trained(history=AT)], lines.append)
    assert figures == {"trainings_off_fixed_point": 1}
    assert lines[0].startswith("# good fixed point of the marginal LMS at the nominal lock 1000.0 ps: [0, 24, 0, 0]")
    assert lines[1].startswith("# away from the fixed point, part 0: 3 LSB")


def test_a_garbled_tap_history_or_pulse_fails_the_fixed_point_count():
    with pytest.raises(eye.EyeError):
        bench.off_fixed_point(CYCLE, [("part 0", trained(history=[([0, 24, 0], 512)]))], print)
    broken = pulse()
    broken["h"] = broken["h"] * np.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        bench.fixed_point_figures(broken, THRESHOLDS, 0.01, trained(), [trained()], print)


# POOL AND FILES

def worker_and_job(job):
    return bench._worker["number"], job


def test_the_pool_keeps_the_order_of_the_jobs_on_four_workers():
    results = bench.pool_map(worker_and_job, list(range(12)))
    assert [job for _, job in results] == list(range(12))
    assert {number for number, _ in results} <= set(range(bench.PART_WORKERS))
    assert bench.PART_WORKERS == 4


def test_parts_file_and_the_worst_parts_column(tmp_path):
    parts = [{**judged_part(0.3), "jittered": np.zeros(3)}]
    bench.write_parts(tmp_path / "parts.json", parts, trained())
    data = json.loads((tmp_path / "parts.json").read_text())
    assert "jittered" not in data["parts"][0] and data["parts"][0]["margin"] == 0.3
    assert data["nominal"]["lock_phase_s"] == LOCK

    np.savetxt(tmp_path / "bathtub.txt", np.ones((3, 3)), header="offset_from_lock_ui ber_noise ber_noise_and_jitter")
    bench.add_column(tmp_path / "bathtub.txt", [1e-3, 2e-3, 3e-3], "ber_worst_part_noise_and_jitter")
    lines = (tmp_path / "bathtub.txt").read_text().splitlines()
    assert lines[0] == "# offset_from_lock_ui ber_noise ber_noise_and_jitter ber_worst_part_noise_and_jitter"
    assert np.loadtxt(tmp_path / "bathtub.txt")[:, 3].tolist() == [1e-3, 2e-3, 3e-3]


# THE BENCH'S RUN SELECTIONS

CASE = Path(__file__).resolve().parent / "cases" / "logic" / "frontend_tt.json"


def measured_from_case():
    """Block measurements as measure_front_end gives them, taken from the committed front-end case."""
    from figrix.model.frontend import load

    front = load(CASE)
    grid = front.pulse_t0 + front.pulse_dt * np.arange(front.pulse.size)
    return {
        "grid": grid, "h": front.pulse, "steps": {cursor: 0.0 for cursor in range(-1, 7)}, "bench_phase": 2.76e-9,
        "offset": front.v_offset, "ctle_noise": 6e-4, "cpu": {"slice": 1.0},
        "phase": {"codes": front.phase_codes.tolist(), "ck0_edge": front.phase_edges % front.clock_period,
                  "reference_edge": 0.0, "skew": front.skew, "duty": 0.5},
        "slice": {"thresholds": front.thresholds[0], "beyond_swing": [], "hysteresis": 0.0, "pedestal": 0.0,
                  "kickback": 0.0, "wakeup_s": 30e-9},
    }


def self_trained(model, folder, thresholds=None, seed=1, name=None, runs_dir=None):
    """A part's training as train_part returns it: the nominal part locks at the eye's centre, and a
    drawn part locks later the larger its seed. The centring moves the lock further in CENTRE than
    in ACTIVE, and the third drawn part's ended before ACTIVE. The second drawn part holds post1
    at -2, off the fixed point [0, 24, 0, 0] of the open eye."""
    from figrix.model import eye as eye_module
    from figrix.model.frontend import load

    front = load(CASE)
    grid = front.pulse_t0 + front.pulse_dt * np.arange(front.pulse.size)
    _, centre = eye_module.pda_eye_height(grid, front.pulse)
    drawn = thresholds is not None
    lock = centre + (0.04 * seed * UI if drawn else 0.0)
    history = [([0, 24, -2 if drawn and seed == 2 else 0, 0], 512)]
    sides = [] if drawn and seed == 3 else [side(lock - 0.1 * UI, history), side(lock + 0.1 * UI, history)]
    centre_sides = [side(lock - 0.15 * UI, history), side(lock + 0.15 * UI, history)]
    return {"reached_active": True, "left_active": False, "centred": True, "reason": None,
            "centred_after_words": 0, "active_words": 512, "words": 512, "lock_phase_s": lock,
            "tap_history": history, "taps": history[0][0], "dither_pp_codes": 2, "taps_distinct_active": 1,
            "tap_ranges_active": [[value, value] for value in history[0][0]], "lock_offset": 9, "sides": sides,
            "centre_sides": centre_sides, "centre_words": 2000, "seed": seed, "cpu_s": 1.0}


def refuse(*args, **options):
    raise RuntimeError("this run is not stubbed")


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    from figrix.model import blocks, training

    monkeypatch.setattr(blocks, "measure_front_end", lambda bench_, log: measured_from_case())
    monkeypatch.setattr(training, "train_part", self_trained)
    monkeypatch.setattr(training, "idle_exit", refuse)
    monkeypatch.setattr(training, "cold_start", refuse)
    return blocks.Bench(tmp_path / "header", tmp_path / "netlist", tmp_path, "tt", 1.8)


def test_model_bench_trains_and_judges_each_part_at_its_own_lock(stubbed, tmp_path):
    lines, outcomes = [], {}
    figures, _, _, _, failure = bench.run_model(stubbed, lines.append, 0.0, outcomes, parts=3,
                                                runs=("nominal part",))
    assert failure is None
    assert figures["parts"] == 3 and figures["parts_left_active"] == 0 and figures["parts_not_centred"] == 0

    # Part 2 locks furthest from the centre, so it is the worst, and each part's margin is its own
    margins = figures["part_margins_ui"]
    assert figures["worst_part"] == 2 and margins[2] < margins[1] < margins[0]
    assert figures["timing_margin_ui"] == pytest.approx(min(margins), abs=1e-3)
    assert figures["worst_part_lock_ps"] == pytest.approx(1e12 * outcomes["parts"][2]["lock_phase_s"])
    assert figures["timing_margin_centring_ui"] <= min(part["margin_centring"] for part in outcomes["parts"])
    assert figures["timing_margin_nominal_ui"] > figures["timing_margin_ui"]
    assert [part["seed"] for part in outcomes["parts"]] == [1, 2, 3]
    assert sum(line.startswith("# part ") for line in lines) == 3
    assert sum(line.startswith("# nominal part, seed 1: ") for line in lines) == 1

    # The third part's centring ended before ACTIVE, and CENTRE moves the lock further than ACTIVE
    third = outcomes["parts"][2]
    assert not third["centring_in_active"] and third["margin_centring"] == third["margin"]
    assert "1 of 4 trainings ended the centring before ACTIVE" in "\n".join(lines)
    assert figures["timing_margin_centre_state_ui"] < figures["timing_margin_centring_ui"]
    assert figures["timing_margin_centre_state_ui"] == min(part["margin_centre_state"]
                                                           for part in outcomes["parts"] + [outcomes["nominal part"]])

    # Only the second part holds taps off the fixed point
    assert figures["trainings_off_fixed_point"] == 1
    good = [line for line in lines if line.startswith("# good fixed point of the marginal LMS")]
    assert len(good) == 1 and ": [0, 24, 0, 0] (" in good[0]
    assert [line for line in lines if line.startswith("# away")] == [
        "# away from the fixed point, part 1: 2 LSB, taps held [0, 24, -2, 0]: 512"]

    saved = json.loads((tmp_path / "parts.json").read_text())
    assert [part["lock_phase_s"] for part in saved["parts"]] == [part["lock_phase_s"] for part in outcomes["parts"]]
    header = (tmp_path / "bathtub.txt").read_text().splitlines()[0]
    assert header.endswith("ber_worst_part_noise_and_jitter")


@pytest.mark.parametrize("runs", [(), ("idle exit",)])
def test_lane_and_idle_selections_train_no_part(stubbed, monkeypatch, tmp_path, runs):
    from figrix.model import training

    ran = []
    monkeypatch.setattr(training, "train_part", lambda *args, **options: ran.append(options) or {})
    lines = []
    figures, _, _, _, failure = bench.run_model(stubbed, lines.append, 0.0, {}, runs=runs)
    assert not ran
    assert "timing_margin_nominal_ui" not in figures and "parts" not in figures
    assert figures["pda_eye_height_mv"] > 0
    assert (failure is None) == (runs == ())
    assert not (tmp_path / "training" / "parts").exists()
