import dataclasses
import json
import logging
import os
import sys
from pathlib import Path

import numpy as np

from figrix.model import eye
from figrix.model.frontend import check, load

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
TOP = "logic_tb"
TEST_MODULE = "logic_scenarios"
RUN_BITS = 127                  # consecutive error-free decisions that count as trained
WORD_NS = 16
LATENCY_SEARCH = 1024           # samples between a sample and its decision, at most
ACTIVE = 5
TRAIN = 3
IDLE = 6
CENTRE_STATE = 7
TAP_NAMES = ("tap_pre", "tap_main", "tap_post1", "tap_post2")
CENTRE, CENTRE_OFFSET = 0x18, 0x1A  # registers of the lock centring
CENTRED = 0x4                   # CENTRE bit
CENTRING_WORDS = 4096           # ACTIVE words for the lock centring: about 2,200 from the default start on the
                                # model and 2,600 from ten units off it in the logic bench
HELD_RATE = 0x1C                # register of the held rate, the longest span measured in bits 15:13
RATE_SPANS = (None, 128, 256, 512, 1024)  # words between the blocks of that span
RATE_WINDOW_WORDS = 1216        # ACTIVE words to the end of rx_rate_hold's first whole window: 128 to settle,
                                # then two blocks of 64 words whose starts are 1,024 apart
LONG_ACTIVE_WORDS = CENTRING_WORDS + RATE_WINDOW_WORDS  # the centring ends, then a whole window
SHORT_ACTIVE_WORDS = 512        # ACTIVE shorter than the window: the held rate is measured over 256 words
FALLBACK_MARGIN_WORDS = 6       # from the warm CDR_LOCK's time-out to its end after the exit: synchroniser and
                                # state register, BIAS_SETTLE and the word of the fallback
PHASE_BLOCK_WORDS = 64          # ACTIVE words whose mean phase is the lock before the idle and after the exit
PART_WORDS = 512                # ACTIVE words from the centring's end on which a part is judged
PART_LIMIT_WORDS = 8192         # ACTIVE words without the centring's end, after which the last PART_WORDS count
PART_AFTER_WORDS = 64           # words kept after a part leaves ACTIVE, to show where it went
SIDE_MIN_WORDS = 16             # a shorter run of one offset is the offset passing through, as in ACTIVE's first word

DEFAULTS = {
    "train_words": 10500,       # beyond the cold path's time-outs and CENTRE's limit together, less the
                                # common-mode wait
    "active_words": 64,
    "exit_words": 128,          # ACTIVE words after an idle exit
}


class TrainingError(RuntimeError):
    pass


# SIMULATION

def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise TrainingError("no logic sources in rtl/")
    return files + [BENCH / "logic_tb.sv"]


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise TrainingError(f"cocotb is not installed: {error}") from None
    runner = get_runner("icarus")

    # The runner's own log says only which commands it ran and that a build was up to date.
    runner.log.setLevel(logging.ERROR)
    return runner


def build(build_dir):
    """Compile the logic and its testbench into build_dir/sim."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir / "sim",
                     timescale=("1ps", "1ps"), log_file=build_dir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the logic did not compile ({error}); see {build_dir / 'build.log'}") from None
    return runner


def simulate(scenario, frontend, build_dir, options=None, seed=1, offset_ppm=None, far_end="prbs7",
             max_ns=None, name=None, runs_dir=None):
    """Run one scenario of the harness and return its Record. The run's folder is placed in
    runs_dir, or beside the logic's build in build_dir."""
    build_dir = Path(build_dir).resolve()  # the simulator runs from its own folder
    frontend = load(frontend)
    folder = Path(runs_dir or build_dir).resolve() / (name or f"{scenario}_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("record.npz", "record.json"):
        (folder / stale).unlink(missing_ok=True)
    options = {**DEFAULTS, **(options or {})}

    # Cold start waits for the input common mode before anything else happens
    options["train_words"] += int(np.ceil(frontend.cm_wait_ns / WORD_NS))
    if max_ns is None:
        max_ns = WORD_NS * (sum(value for key, value in options.items() if key.endswith("_words")) + 256)
        max_ns += sum(value for key, value in options.items() if key.endswith("_ns"))
    frontend_path = folder / "frontend.json"
    frontend_path.write_text(json.dumps(frontend.as_dict()))
    setup = {
        "scenario": scenario, "options": options, "seed": seed, "far_end": far_end, "max_ns": max_ns,
        "offset_ppm": frontend.offset_ppm if offset_ppm is None else offset_ppm,
        "frontend": str(frontend_path),
    }
    (folder / "setup.json").write_text(json.dumps(setup, indent=1))

    runner = build(build_dir)
    before = os.times()
    # The runner hands its own sys.path to the simulator's Python.
    paths = [str(BENCH), str(ROOT)]
    sys.path[:0] = paths
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build_dir / "sim", test_dir=folder,
                    extra_env={"FIGRIX_LOGIC_RUN": str(folder)}, log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"simulation of {scenario} failed ({error}); see {folder / 'sim.log'}") from None
    finally:
        for path in paths:
            sys.path.remove(path)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return Record.read(folder, cpu)


# RECORD OF A RUN

class Record:
    """Words seen by the harness (one row per word clock edge) and the bit each sample should give."""

    def __init__(self, words, columns, expected, events, reads=(), errors=(), cpu_s=0.0, folder=None):
        self.words = np.asarray(words, dtype=np.int64).reshape(-1, len(columns))
        self.columns = {name: index for index, name in enumerate(columns)}
        self.expected = np.asarray(expected, dtype=np.int8)
        self.events = dict(events)
        self.reads = [tuple(read) for read in reads]
        self.errors = list(errors)
        self.cpu_s = cpu_s
        self.folder = folder

    @classmethod
    def read(cls, folder, cpu_s=0.0):
        folder = Path(folder)
        if not (folder / "record.json").is_file() or not (folder / "record.npz").is_file():
            raise TrainingError(f"the harness wrote no record in {folder}; see {folder / 'sim.log'}")
        meta = json.loads((folder / "record.json").read_text())
        arrays = np.load(folder / "record.npz")
        return cls(arrays["words"], meta["columns"], arrays["expected"], meta["events"], meta["reads"],
                   meta["errors"], cpu_s, folder)

    def __getitem__(self, name):
        return self.words[:, self.columns[name]]

    def event(self, name):
        if name not in self.events:
            raise TrainingError(f"the run never reached {name}")
        return self.events[name]

    def first(self, condition, after_ps=0):
        """Index of the first word at or after after_ps where condition (a boolean array) holds, or None."""
        hits = np.flatnonzero(condition & (self["time_ps"] >= after_ps))
        return int(hits[0]) if hits.size else None

    # DECISIONS

    def decisions(self, rows):
        """Bits and sample numbers of the decisions in the given word rows, earliest first."""
        rows = np.asarray(rows, dtype=np.int64)
        data = self["rx_data"][rows]
        bits = ((data[:, None] >> np.arange(32)) & 1).ravel()
        samples = (4 * self["period"][rows][:, None] + np.arange(32)).ravel()
        return bits, samples

    def align(self, rows):
        """Latency in samples that best matches the decisions of `rows` with the transmitted bits."""
        bits, samples = self.decisions(rows)
        if bits.size == 0:
            raise TrainingError("no decisions to align")
        best = None
        for latency in range(min(LATENCY_SEARCH, int(samples.min()) + 1)):
            index = samples - latency
            expected = self.expected[np.clip(index, 0, self.expected.size - 1)]
            errors = int(np.sum(expected != bits))
            if best is None or errors < best[1]:
                best = (latency, errors)
        return best[0]

    def correct(self, rows, latency):
        """One flag per decision of `rows`: it equals the bit sent."""
        bits, samples = self.decisions(rows)
        index = samples - latency
        inside = (index >= 0) & (index < self.expected.size)
        expected = np.where(inside, self.expected[np.clip(index, 0, self.expected.size - 1)], -3)
        return expected == bits

    def error_free(self, after_ps, latency, run=RUN_BITS, stop_ps=None):
        """Time of the word holding the first of `run` error-free decisions in ACTIVE after after_ps.

        Returns (time_ps or None, errors after that decision up to stop_ps or the end of the run).
        """
        window = (self["rx_valid"] == 1) & (self["time_ps"] >= after_ps)
        if stop_ps is not None:
            window &= self["time_ps"] < stop_ps
        rows = np.flatnonzero(window)
        if rows.size == 0:
            return None, 0
        flags = self.correct(rows, latency)

        # Decisions of words that are not consecutive cannot make one run.
        periods = np.repeat(self["period"][rows], 32)
        broken = np.concatenate(([False], np.diff(periods) > 8))
        good = 0
        for index, flag in enumerate(flags):
            good = good + 1 if flag and not broken[index] else int(flag)
            if good >= run:
                start = index - run + 1
                return int(self["time_ps"][rows[start // 32]]), int(np.sum(~flags[start:]))
        return None, int(np.sum(~flags))

    def last_read(self, address):
        """The value that the run last read back from a register, or None where it never read it."""
        values = [value for _, read_address, value in self.reads if read_address == address]
        return values[-1] if values else None

    def unwrapped_codes(self, rows):
        codes = self["line_code"][rows]
        if np.any(codes < 0):
            raise TrainingError("interpolator lines that no code gives")
        steps = (np.diff(codes) + 64) % 128 - 64
        return np.concatenate(([codes[0]], codes[0] + np.cumsum(steps)))


def peak_to_peak(values):
    values = np.asarray(values)
    if values.size == 0:
        raise TrainingError("no values for a peak-to-peak figure")
    return int(values.max() - values.min())


# FIGURES FOR CALLERS

def _trained(record, start_ps, window_words=32):
    """Alignment from the last words of ACTIVE, then the first error-free run after start_ps."""
    active = np.flatnonzero((record["rx_valid"] == 1) & (record["time_ps"] >= start_ps))
    if active.size < 8:
        return None, None, 0
    latency = record.align(active[-window_words:])
    time_ps, errors = record.error_free(start_ps, latency)
    return time_ps, latency, errors


def cold_start(frontend, build_dir, seed=1, offset_ppm=None, active_words=None):
    """Power-up request to the first of 127 error-free decisions, with the taps and code of the
    last word, after active_words of ACTIVE (the harness's default unless given)."""
    options = None if active_words is None else {"active_words": active_words}
    record = simulate("cold_start", frontend, build_dir, options=options, seed=seed, offset_ppm=offset_ppm)
    request = record.event("request")
    time_ps, latency, errors = _trained(record, request)
    last = record.words[-1]
    return {
        "cold_start_training_ns": None if time_ps is None else round((time_ps - request) / 1e3),
        "taps": [int(last[record.columns[name]]) for name in TAP_NAMES],
        "phase_code": int(last[record.columns["phase_code"]]),
        "timeout": bool(record["timeout"].max() == 1),
        "errors_after": errors,
        "latency_samples": latency,
        "cpu_s": round(record.cpu_s, 1),
        "run": str(record.folder),
    }


def exit_enables(record, exit_ps):
    """en_afe's rise after exit_ps and en_clk's after en_afe, in ns, as the sequencer raised them, or None."""
    afe_row = record.first(record["en_afe"] == 1, exit_ps)
    if afe_row is None:
        return None, None
    afe_ps = record["time_ps"][afe_row]
    clock_row = record.first(record["en_clk"] == 1, afe_ps)
    clock = None if clock_row is None else float(record["time_ps"][clock_row] - afe_ps) / 1e3
    return float(afe_ps - exit_ps) / 1e3, clock


def exit_phase(record, frontend, offset_ppm, block=PHASE_BLOCK_WORDS):
    """The held code's phase against the far end at the exit, in interpolator steps, and the bits
    that the lock after the exit lies from the lock before the idle.

    The phase is the ck[0] edge of the applied code less the far end's drift, offset_ppm times the
    time, so that a loop that follows the far end holds it steady. The lock before the idle is its mean over the
    last `block` words of ACTIVE before it, and the lock after the exit its mean over the first
    `block` words of ACTIVE after it. Returns (error in steps, slip in bits or None where the exit
    never reached ACTIVE for `block` words).
    """
    frontend = load(frontend)
    idle = np.flatnonzero(record["state"] == IDLE)
    if idle.size == 0:
        raise TrainingError("the run never reached IDLE")
    before = np.flatnonzero((record["rx_valid"] == 1) & (np.arange(len(record.words)) < idle[0]))[-block:]
    if before.size < block:
        raise TrainingError(f"{before.size} words of ACTIVE before the idle, short of {block}")
    exit_ps = record.event("exit")
    exit_row = record.first(record["time_ps"] >= exit_ps)
    after = np.flatnonzero((record["rx_valid"] == 1) & (record["time_ps"] > exit_ps))[:block]
    end = int(after[-1]) if after.size == block else exit_row
    rows = np.arange(before[0], end + 1)
    codes = record.unwrapped_codes(rows)
    edges = np.array([frontend.edge_unwrapped(int(code)) for code in codes])
    phase = edges - 1e-6 * offset_ppm * 1e-12 * record["time_ps"][rows]
    lock = float(np.mean(phase[before - rows[0]]))
    error_steps = (phase[exit_row - rows[0]] - lock) / (frontend.clock_period / 128)
    slip = None
    if after.size == block:
        slip = int(np.rint((np.mean(phase[after - rows[0]]) - lock) / frontend.ui))
    return float(error_steps), slip


def idle_exit(frontend, build_dir, idle_ns=20000, seed=1, offset_ppm=None, active_words=LONG_ACTIVE_WORDS,
              absent=False, name=None):
    """link_en rising out of IDLE to the first of 127 error-free decisions, with the held codes, after
    active_words of ACTIVE ahead of the idle. With absent, the far end stays quiet from the exit until
    the warm CDR_LOCK has timed out, so the exit falls back to cold training on the same channel.

    The input common mode is taken as settled from the start: its wait only
    delays the cold start ahead of the idle, and the figure counts from the exit.
    """
    frontend = dataclasses.replace(load(frontend), cm_wait_ns=0.0)
    offset_ppm = frontend.offset_ppm if offset_ppm is None else offset_ppm
    options = {"idle_ns": idle_ns, "active_words": active_words, "reads_before_idle": [HELD_RATE]}
    if absent:
        options.update(absent_at_exit=True, absent_margin_words=FALLBACK_MARGIN_WORDS)
    record = simulate("idle_exit", frontend, build_dir, options=options, seed=seed, offset_ppm=offset_ppm,
                      name=name)
    if "exit" not in record.events:
        # cold training ahead of the idle never reached ACTIVE
        return {"idle_exit_training_ns": None, "held_taps": None, "fallback": False,
                "timeout": bool(record["timeout"].max() == 1), "errors_after": 0, "latency_samples": None,
                "cpu_s": round(record.cpu_s, 1), "run": str(record.folder)}
    exit_ps = record.event("exit")
    time_ps, latency, errors = _trained(record, exit_ps)
    after = record["time_ps"] >= exit_ps
    idle_row = record.first(record["state"] == IDLE)
    held = None if idle_row is None else [int(record[name][idle_row]) for name in TAP_NAMES]
    held_code = None
    if idle_row is not None and record["line_code"][idle_row] >= 0:
        held_code = int(record["line_code"][idle_row])

    afe_after_exit, clock_after_afe = exit_enables(record, exit_ps)
    held_rate = record.last_read(HELD_RATE)
    if held_rate is None:
        raise TrainingError("the idle-exit run did not read back the held rate")
    phase_error, slip = exit_phase(record, frontend, offset_ppm)
    return {
        "idle_exit_training_ns": None if time_ps is None else round((time_ps - exit_ps) / 1e3),
        "phase_error_steps": round(phase_error, 1),
        "slip_bits": slip,
        "rate_span_words": RATE_SPANS[held_rate >> 13],
        "held_rate": signed11(held_rate & 0x7FF),
        "active_words": active_words,
        "exit_states": exit_states(record, exit_ps),
        "held_taps": held,
        "held_phase_code": held_code,
        "idle_entry_ns": None if idle_row is None else float(record["time_ps"][idle_row]) / 1e3,
        "afe_after_exit_ns": afe_after_exit,
        "clock_after_afe_ns": clock_after_afe,
        "offset_ppm": offset_ppm,
        "idle_ns": idle_ns,
        "fallback": bool(np.any(record["state"][after] == TRAIN)),
        "timeout": bool(record["timeout"].max() == 1),
        "errors_after": errors,
        "latency_samples": latency,
        "cpu_s": round(record.cpu_s, 1),
        "run": str(record.folder),
    }


def tap_history(record, rows):
    """The tap sets applied over the given word rows, each with the words it was held, most held first."""
    taps = np.column_stack([record[name][rows] for name in TAP_NAMES])
    if taps.shape[0] == 0:
        raise TrainingError("no words for a tap history")
    sets, counts = np.unique(taps, axis=0, return_counts=True)
    history = [([int(value) for value in taps_held], int(count)) for taps_held, count in zip(sets, counts)]
    return sorted(history, key=lambda entry: (-entry[1], entry[0]))


def signed8(value):
    return value - 256 if value & 0x80 else value


def centring(record):
    """The centre and the centred flag that a run read back from the lock centring's registers, or
    None and False for a run that read neither, as one that never reached ACTIVE."""
    offset, control = record.last_read(CENTRE_OFFSET), record.last_read(CENTRE)
    if offset is None or control is None:
        return None, False
    return signed8(offset & 0xFF), bool(control & CENTRED)


def signed11(value):
    return value - 2048 if value & 0x400 else value


STATE_NAMES = ("OFF", "BIAS_SETTLE", "CDR_LOCK", "TRAIN", "DECISION_DIRECTED", "ACTIVE", "IDLE", "CENTRE")


def exit_states(record, exit_ps):
    """The states from the exit to the first word of ACTIVE, each with its words, as (name, words) pairs."""
    rows = np.flatnonzero(record["time_ps"] >= exit_ps)
    states = []
    for state in record["state"][rows]:
        if state == ACTIVE:
            break
        if states and states[-1][0] == STATE_NAMES[state]:
            states[-1][1] += 1
        else:
            states.append([STATE_NAMES[state], 1])
    return [tuple(pair) for pair in states]


# PARTS

PART_COLUMNS = ("period", "state", "timeout", "line_code", "centred", "detector_offset", "unknown") + TAP_NAMES


def train_part(frontend, build_dir, thresholds=None, seed=1, name=None, runs_dir=None, words=PART_WORDS,
               limit_words=PART_LIMIT_WORDS):
    """One part's own cold start with the far end at the receiver's frequency, judged on `words` of
    ACTIVE from the end of its lock centring (part_result).

    thresholds, four rows of seven (one a slice), replace the front end's, and seed sets the part's
    noise and jitter. The input common mode is taken as settled, because its wait has no bearing
    on ACTIVE.
    """
    data = load(frontend).as_dict()
    data["cm_wait_ns"] = 0.0
    if thresholds is not None:
        data["thresholds_v"] = np.asarray(thresholds, dtype=float).tolist()
    frontend = check(data)
    options = {"active_words": 0, "limit_words": limit_words, "tail_words": words, "after_words": PART_AFTER_WORDS,
               "final_reads": [CENTRE, CENTRE_OFFSET]}
    record = simulate("part", frontend, build_dir, options=options, seed=seed, offset_ppm=0.0,
                      name=name or f"part_{seed}", runs_dir=runs_dir)
    result = part_result(record, frontend, words)
    result.update(seed=seed, cpu_s=round(record.cpu_s, 1), run=str(record.folder))
    return result


def part_result(record, frontend, words=PART_WORDS):
    """Lock, taps and dither of a part over `words` of ACTIVE from the word in which its lock
    centring reported its end, or over its last `words` of ACTIVE where it never did, and the
    centring's sides before that.

    The centring runs in the CENTRE words that lead into ACTIVE, and the centring's words
    (centred_after_words) count from the first of them, or from ACTIVE's first word where the
    lane had none. A part that never reached ACTIVE or left it has a reason, and one that left
    keeps whatever lock it held before. A record that lacks a column, holds unknown or missing
    words in CENTRE or ACTIVE, or is cut short fails.
    """
    missing = [name for name in PART_COLUMNS if name not in record.columns]
    if missing:
        raise TrainingError("the part's record lacks " + ", ".join(missing))
    result = {"reached_active": False, "left_active": False, "centred": False, "reason": None, "active_words": 0,
              "centred_after_words": None, "lock_phase_s": None, "tap_history": None, "taps": None,
              "dither_pp_codes": None, "taps_distinct_active": None, "tap_ranges_active": None, "lock_offset": None,
              "sides": [], "words": 0}
    states = record["state"]
    active = np.flatnonzero(states == ACTIVE)
    everything = np.arange(len(record.words))
    if active.size == 0:
        result["reason"] = "never reached ACTIVE (" + state_summary(record, everything) + ")"
        return result
    result["reached_active"] = True

    # CENTRE ahead of ACTIVE, and ACTIVE up to its end or to the end of the run
    first = int(active[0])
    outside = np.flatnonzero(states[first:] != ACTIVE)
    end = first + int(outside[0]) if outside.size else len(record.words)
    span = np.arange(first, end)
    start = first
    while start > 0 and states[start - 1] == CENTRE_STATE:
        start -= 1
    rows = np.arange(start, end)
    if np.any(record["unknown"][rows] != 0):
        raise TrainingError("unknown outputs in CENTRE or ACTIVE")
    if np.any(np.diff(record["period"][rows]) != 8):
        raise TrainingError("the words of CENTRE and ACTIVE are not consecutive")
    if np.any(record["line_code"][rows] < 0):
        raise TrainingError("interpolator lines that no code gives in CENTRE or ACTIVE")
    if not np.all(np.isin(record["centred"][rows], (0, 1))):
        raise TrainingError("the centred flag holds values other than 0 and 1")
    offsets = record["detector_offset"][rows]
    if np.any(offsets < -128) or np.any(offsets > 127):
        raise TrainingError("the detector offset was not recorded in CENTRE or ACTIVE")
    result["active_words"] = int(span.size)
    if outside.size:
        result["left_active"] = True
        result["reason"] = (f"left ACTIVE after {span.size} words ("
                            + state_summary(record, everything[end:]) + ")")

    # WINDOW
    flags = np.flatnonzero(record["centred"][rows] == 1)
    if flags.size:
        result["centred"] = True
        result["centred_after_words"] = int(flags[0])
        opening = max(int(flags[0]) - (first - start), 0)
        window = span[opening:opening + words]
        before = rows[:flags[0]]
    else:
        window = span[-words:]
        before = rows
    if window.size < words and not result["left_active"]:
        raise TrainingError(f"{window.size} words of ACTIVE for the part's lock, short of {words}")
    if window.size:
        codes = record.unwrapped_codes(window)
        history = tap_history(record, window)
        result.update({
            "lock_phase_s": eye.loop_lock_phase(frontend, codes),
            "tap_history": history,
            "taps": history[0][0],
            "dither_pp_codes": peak_to_peak(codes),
            "taps_distinct_active": len(history),
            "tap_ranges_active": [[int(record[name][window].min()), int(record[name][window].max())]
                                  for name in TAP_NAMES],
            "words": int(window.size),
        })
    result["sides"] = centring_sides(record, before, frontend)

    centre, _ = centring(record)
    if centre is None:
        raise TrainingError("the part's run did not read back the lock centring")
    result["lock_offset"] = centre
    return result


def centring_sides(record, rows, frontend, minimum=SIDE_MIN_WORDS):
    """The runs of one detector offset among `rows` (words of CENTRE and ACTIVE, in order), each with its
    first word counted from rows[0], its length, and the lock and tap sets over its second half,
    where the loop has settled to the offset. Runs shorter than `minimum` are left out."""
    rows = np.asarray(rows, dtype=np.int64)
    if rows.size == 0:
        return []
    offsets = record["detector_offset"][rows]
    starts = np.concatenate(([0], np.flatnonzero(np.diff(offsets) != 0) + 1))
    stops = np.append(starts[1:], rows.size)
    sides = []
    for start, stop in zip(starts, stops):
        if stop - start < minimum:
            continue
        settled = rows[start + (stop - start) // 2:stop]
        sides.append({
            "offset": int(offsets[start]),
            "first_word": int(start),
            "words": int(stop - start),
            "lock_phase_s": eye.loop_lock_phase(frontend, record.unwrapped_codes(settled)),
            "tap_history": tap_history(record, settled),
        })
    return sides


def state_summary(record, rows):
    """The states over `rows` as runs of words, with a set time-out flag named."""
    runs = []
    for state in record["state"][rows]:
        name = STATE_NAMES[state] if 0 <= state < len(STATE_NAMES) else "unknown"
        if runs and runs[-1][0] == name:
            runs[-1][1] += 1
        else:
            runs.append([name, 1])
    text = ", ".join(f"{name} {count}" for name, count in runs) or "no words"
    if np.any(record["timeout"][rows] == 1):
        text += ", time-out"
    return text
