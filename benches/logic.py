import dataclasses
import importlib.util
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"

# signoff starts python3 from PATH, which lacks cocotb outside make, so the
# bench moves to the project's environment when it has one.
if importlib.util.find_spec("cocotb_tools") is None and VENV_PYTHON.exists() \
        and Path(sys.prefix).resolve() != VENV_PYTHON.parent.parent.resolve():
    os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])

sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from figrix.model import frontend as frontends  # noqa: E402
from figrix.model.training import (ACTIVE, CENTRE, CENTRE_OFFSET, CENTRE_STATE, HELD_RATE, IDLE,  # noqa: E402
                                   RATE_SPANS, RATE_WINDOW_WORDS, SHORT_ACTIVE_WORDS, TRAIN, TrainingError, centring, exit_phase,
                                   peak_to_peak, signed8, simulate, sources)

CASE = ROOT / "tests" / "cases" / "logic" / "frontend_tt.json"
RESET_TB = ROOT / "benches" / "logic" / "reset_tb.sv"
PHASE_LOOP = ROOT / "rtl" / "rx_phase_loop.sv"

TRAINING_ROW_NS = 2000          # the specification's training time from idle exit
DITHER_LIMIT_CODES = 4          # the timing budget's two steps each side
DITHER_WORDS = 512
SETTLE_WORDS = 64               # ACTIVE words before a case's own checks
LOCK_OFFSET = 0x16
CENTRE_START_SHIFT = -10        # the centring case starts this far from LOCK_OFFSET's default, later in the eye
CENTRE_AGREEMENT = 3            # detector units between the centres found from the two starts, at most
CENTRE_ENABLE = 0x1             # CENTRE bit that turns the centring on
CENTRE_RESTART = 0x2            # CENTRE bit that starts the centring again
CENTRE_STEP_SHIFT = 4           # CENTRE bits 7:4, the first step either side
CENTRE_LIMIT_WORDS = 8192       # CENTRE ends after this many words without the centring's end
DEFAULT_LOCK_OFFSET = 5
# The cases that are not about the centring run it with 32-word sides (CENTRE at its reset value
# but for bits 10:8), which takes about a quarter of the default's words; each of them would
# otherwise spend 15 to 25 CPU-s in CENTRE.
SHORT_CENTRE = [(CENTRE, 0x4221)]
OFF, BIAS_SETTLE, CDR_LOCK, DECISION_DIRECTED = 0, 1, 2, 4
TAPS = ("tap_pre", "tap_main", "tap_post1", "tap_post2")
REACH_STRETCH = 4               # the channel beyond reach spreads the pulse over four times its length
STATUS, TIMEOUT_BIAS, TIMEOUT_CDR, TIMEOUT_TRAIN, TIMEOUT_DD = 0x01, 0x0C, 0x0D, 0x0E, 0x0F
STATUS_TIMEOUT_BIT = 3

# Held rate through a long idle: the far end this far off either way, after a long and a short ACTIVE
RATE_PPM = 100
RATE_IDLE_NS = 20000
RATE_CASES = {"long": (RATE_WINDOW_WORDS + 64, 1024),   # ACTIVE words, and the span that the held rate must have
              "short": (SHORT_ACTIVE_WORDS, 256)}       # shorter than the window: a span of 256 words
HELD_RATE_KEYS = ("long_plus", "long_minus", "short_plus", "short_minus")
HALF_UI_STEPS = 16              # the sampling clocks move this far while idle: the detector's unstable zero

# Loop delay: single code steps, one a word at random, and the detector's mean response to one step
STEP_WORDS = 1600               # words of steps: at the centred lock at tt a step moves the error by about
                                # 1.6, each lag's response is then known to about 0.13, and half a step is 6 of those
STEP_SPAN = 3                   # the applied code stays within this many codes of the loop's lock
STEP_LEAD = 2                   # lags before a step, where the error must not respond yet
STEP_LAGS = 12                  # a step's response is taken as settled this many words after it
STEP_MARGIN = 3.0               # standard errors between each lag's response and half the step
MIN_STEPS = 20                  # steps each way, at least

# Quiet to data: the detector's word and the stale error of a word without data
QUIET_CHANGES = 2
QUIET_WORDS = 12
DATA_WORDS = 24
WORD_SAMPLES = 32
MIDDLE_CODES = (3, 4)           # a quiet line, as rx_quiet_detector reads it
MAX_DETECTOR_LAG = 8            # words from the word register to the detector's error, at most
ERROR_LIMITS = (-512, 511)      # the detector's 10-bit error saturates
# The harness's columns of the loop's inner signals, and their value in a run that did not ask for them
INNER_COLUMNS = ("detector_error", "detector_offset", "quiet", "loop_update", "rate_span", "small_count", "loop_locked",
                 "codes0", "codes1", "codes2")
NOT_RECORDED = -(1 << 40)


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed)))
        print(f"# {self.name}: {'ok  ' if passed else 'FAIL'} {label}" + (f" ({detail})" if detail else ""))
        return bool(passed)

    @property
    def failures(self):
        return sum(1 for _, passed in self.checks if not passed)


# COMMON CHECKS

def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def taps_at(record, row):
    return [int(record[name][row]) for name in TAPS]


def lines_sound(case, record):
    """The run ended as planned, and the interpolator lines decode at every word after reset with Q 32 steps on."""
    case.check("scenario ran to its end", not record.errors, "; ".join(record.errors))
    rows = np.flatnonzero(record["time_ps"] >= record.event("reset") + 100_000)
    case.check("every output known after reset", np.all(record["unknown"][rows] == 0))
    case.check("interpolator lines decode, Q code = I code + 32",
               np.all(record["q_ok"][rows] == 1), f"{np.sum(record['q_ok'][rows] != 1)} words wrong")
    case.check("phase_code equals the code on the lines",
               np.all(record["phase_code"][rows] == record["line_code"][rows]))
    steps = np.abs((np.diff(record["line_code"][rows]) + 64) % 128 - 64)
    case.check("applied code moves at most one step a word", steps.size == 0 or steps.max() <= 1,
               f"largest step {steps.max() if steps.size else 0}")


def error_free(case, record, start_ps, label, limit_ns=None, stop_ps=None):
    """127 error-free decisions after start_ps, none wrong after them up to stop_ps; returns the time in ns."""
    window = (record["rx_valid"] == 1) & (record["time_ps"] >= start_ps)
    if stop_ps is not None:
        window &= record["time_ps"] < stop_ps
    active = np.flatnonzero(window)
    if not case.check(f"{label}: ACTIVE reached", active.size >= 8):
        return None
    latency = record.align(active[-32:])
    time_ps, errors = record.error_free(start_ps, latency, stop_ps=stop_ps)
    time_ns = None if time_ps is None else (time_ps - start_ps) / 1e3
    case.check(f"{label}: 127 error-free decisions", time_ns is not None,
               "" if time_ns is None else f"{time_ns:.0f} ns")
    case.check(f"{label}: no error after them", time_ns is not None and errors == 0, f"{errors} errors")
    if limit_ns is not None:
        case.check(f"{label}: within {limit_ns} ns", time_ns is not None and time_ns <= limit_ns,
                   "never" if time_ns is None else f"{time_ns:.0f} ns")
    return time_ns


def states_after(record, start_ps):
    """States in the order they were entered after start_ps, repeats removed."""
    states = record["state"][record["time_ps"] >= start_ps]
    return [int(state) for index, state in enumerate(states) if index == 0 or state != states[index - 1]]


def centring_rows(record, start_ps):
    """The rows of CENTRE that lead into the first entry to ACTIVE after the word at start_ps, none where
    the lane entered ACTIVE without it. CENTRE must be one run of words ending right before ACTIVE."""
    states = record["state"]
    after = np.flatnonzero(record["time_ps"] >= start_ps)[1:]
    entries = after[(states[after] == ACTIVE) & (states[after - 1] != ACTIVE)]
    if entries.size == 0:
        raise MeasureError("no entry to ACTIVE after the start")
    active = entries[0]
    rows = after[(after < active) & (states[after] == CENTRE_STATE)]
    if rows.size and (rows[-1] != active - 1 or np.any(np.diff(rows) != 1)):
        raise MeasureError("CENTRE is not one run of words right before ACTIVE")
    return rows


def checked_centring_rows(case, record, start_ps):
    """centring_rows, or None with a failed check where CENTRE does not lead into ACTIVE."""
    try:
        return centring_rows(record, start_ps)
    except MeasureError as error:
        case.check("CENTRE leads into ACTIVE", False, str(error))
        return None


def hold_words(path=PHASE_LOOP):
    """The phase loop's HOLD_WORDS, the update words after a filtered step whose errors it leaves out."""
    found = re.findall(r"^\s*localparam\s+int\s+HOLD_WORDS\s*=\s*(\d+)\s*;", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{Path(path).name}: {len(found)} values of HOLD_WORDS, not one")
    return int(found[0])


# LOOP DELAY

class MeasureError(ValueError):
    """A record that does not give the measurement: missing, garbled or too noisy."""


@dataclasses.dataclass
class StepResponse:
    lags: np.ndarray                # words after the word in which the code stepped
    response: np.ndarray            # mean change of the detector error per code step, at each lag
    covariance: np.ndarray
    words: int                      # the delay found: the first lag past half the step


def _series(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name}: one value a word is needed, got shape {values.shape}")
    if values.dtype.kind not in "iuf" or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: not all finite numbers")
    if values.dtype.kind == "f" and np.any(values != np.round(values)):
        raise MeasureError(f"{name}: codes and errors are whole numbers")
    return values.astype(float)


def step_response(codes, errors, lead=STEP_LEAD, lags=STEP_LAGS):
    """The detector error's mean response to one step of the applied code, at lags -lead to lags.

    codes and errors hold one value a word over consecutive words: the applied
    code (unwrapped) of the word and the detector's error in that word. The
    code moves by one step a word at most. Each error is fitted by least
    squares as a level, plus R_j times the code's step into the word j words
    earlier for j from -lead to lags - 1, plus R_lags times the code lags
    words earlier (the response to every older step). R_j is then the mean
    change of the error j words after a single step, taken from every step
    of the run at once, so the steps may follow each other word by word.
    Returns the lags, R and its covariance.
    """
    codes, errors = _series(codes, "codes"), _series(errors, "errors")
    if codes.size != errors.size:
        raise MeasureError(f"{codes.size} codes against {errors.size} errors")
    steps = np.diff(codes)
    if np.any(np.abs(steps) > 1):
        raise MeasureError(f"the applied code moves by up to {int(np.abs(steps).max())} steps in a word, not one")
    ups, downs = int(np.sum(steps > 0)), int(np.sum(steps < 0))
    if min(ups, downs) < MIN_STEPS:
        raise MeasureError(f"{ups} steps up and {downs} down, fewer than {MIN_STEPS} each way")
    into = np.concatenate(([0.0], steps))       # into[r]: the step from word r - 1 to word r
    rows = np.arange(lags, codes.size - lead)
    columns = [into[rows - j] for j in range(-lead, lags)] + [codes[rows - lags], np.ones(rows.size)]
    matrix = np.column_stack(columns)
    freedom = rows.size - matrix.shape[1]
    if freedom < matrix.shape[1]:
        raise MeasureError(f"{codes.size} words are too few for {matrix.shape[1]} fitted values")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the steps do not tell the lags apart")
    fit, *_ = np.linalg.lstsq(matrix, errors[rows], rcond=None)
    residual = errors[rows] - matrix @ fit
    covariance = residual @ residual / freedom * np.linalg.inv(matrix.T @ matrix)
    size = lead + lags + 1
    return np.arange(-lead, lags + 1), fit[:size], covariance[:size, :size]


def loop_delay(codes, errors, lead=STEP_LEAD, lags=STEP_LAGS, margin=STEP_MARGIN):
    """Words from the word in which the applied code steps to the first word whose detector error reflects it.

    That is the first lag at which the step response (step_response) is past
    half of its settled value R_lags. Every lag must lie clear of the half,
    by `margin` standard errors, the lags before it on the near side and every
    lag from it on the far side, or the record does not give one delay.
    """
    lag, response, covariance = step_response(codes, errors, lead, lags)
    final = response[-1]
    spread = float(np.sqrt(covariance[-1, -1]))
    if abs(final) < 2 * margin * spread:
        raise MeasureError(f"the error does not follow the code: a step moves it by {final:.2f} +- {spread:.2f}")
    past = np.sign(final) * (response - final / 2)
    variance = np.diag(covariance) + covariance[-1, -1] / 4 - covariance[:, -1]
    unclear = np.flatnonzero(np.abs(past) < margin * np.sqrt(variance))
    if unclear.size:
        raise MeasureError(f"the response at lags {lag[unclear].tolist()} lies within {margin:g} standard errors "
                           f"of half the step ({final:.2f})")
    first = int(np.argmax(past > 0))
    if not np.all(past[first:] > 0):
        raise MeasureError("the response passes half the step and falls back")
    if lag[first] < 0:
        raise MeasureError(f"the error responds {-lag[first]} words before the code steps")
    if first == lag.size - 1:
        raise MeasureError(f"no response within {lags - 1} words of a step")
    return StepResponse(lag, response, covariance, int(lag[first]))


def recorded_inner(record, rows):
    """Fail unless the run recorded the loop's inner signals (scenario option inner_signals) in `rows`."""
    for name in INNER_COLUMNS:
        if np.any(record[name][rows] == NOT_RECORDED):
            raise MeasureError(f"the run did not record {name}: run its scenario with inner_signals")


def recorded_loop_delay(record):
    """The loop delay from the words between steps_start and steps_end of a loop_step run."""
    rows = np.flatnonzero((record["time_ps"] >= record.event("steps_start"))
                          & (record["time_ps"] < record.event("steps_end")))
    if rows.size == 0:
        raise MeasureError("no word between steps_start and steps_end")
    if np.any(record["unknown"][rows] != 0):
        raise MeasureError("unknown outputs among the words of steps")
    recorded_inner(record, rows)
    return loop_delay(record.unwrapped_codes(rows), record["detector_error"][rows])


# DETECTOR WORDS

def word_codes(record, rows):
    """The 32 ADC codes of the word register in each of `rows`, sample 0 first."""
    parts = [np.asarray(record[f"codes{index}"][rows], dtype=np.int64) & 0xFFFFFFFF for index in range(3)]
    bits = np.concatenate([(part[:, None] >> np.arange(32)) & 1 for part in parts], axis=1)
    return bits.reshape(-1, WORD_SAMPLES, 3) @ np.array([1, 2, 4])


def with_previous(codes):
    """Each word's codes after the last code of the word before, for every word but the first."""
    return np.concatenate((codes[:-1, -1:], codes[1:]), axis=1)


def mm_errors(codes, offset):
    """The detector's error of each word from its codes (the previous word's last code first): the
    Mueller-Muller sum of x[n] d[n-1] - x[n-1] d[n], x = 2 c - 7 and d the sign of x, less the offset."""
    x = 2 * np.asarray(codes, dtype=np.int64) - 7
    d = np.where(x > 0, 1, -1)
    total = np.sum(x[:, 1:] * d[:, :-1] - x[:, :-1] * d[:, 1:], axis=1)
    return np.clip(total - offset, *ERROR_LIMITS)


def without_data(codes):
    """Words (the previous word's last code first) whose detector sum is zero for want of data: every
    code in the middle, as a quiet line gives, or every code the same, as held slices give."""
    codes = np.asarray(codes)
    return np.all(np.isin(codes, MIDDLE_CODES), axis=1) | np.all(codes == codes[:, :1], axis=1)


def consecutive_words(record, rows):
    rows = np.asarray(rows)
    if rows.size < 2 * MAX_DETECTOR_LAG:
        raise MeasureError(f"{rows.size} words are too few")
    if np.any(np.diff(rows) != 1) or np.any(np.diff(record["period"][rows]) != 8):
        raise MeasureError("the words are not consecutive")
    if np.any(record["unknown"][rows] != 0):
        raise MeasureError("unknown outputs among the words")
    recorded_inner(record, rows)
    return rows


def detector_lag(record, rows):
    """Words from a word in the word register to the detector error of that word, found by recomputing
    every error from the recorded codes; exactly one lag must match every word."""
    rows = consecutive_words(record, rows)
    offsets = np.unique(record["detector_offset"][rows])
    if offsets.size != 1:
        raise MeasureError(f"the lock offset changes during the run: {offsets.tolist()}")
    expected = mm_errors(with_previous(word_codes(record, rows)), int(offsets[0]))
    errors = record["detector_error"][rows]
    matching = [lag for lag in range(MAX_DETECTOR_LAG + 1)
                if np.array_equal(errors[1 + lag:], expected[:expected.size - lag])]
    if len(matching) != 1:
        raise MeasureError(f"the detector's errors match its words' codes at lags {matching}, not at one lag")
    return matching[0]


def stale_words(record, rows, lag):
    """Rows whose detector error is that of a word without data: the error is the stale -LOCK_OFFSET."""
    rows = consecutive_words(record, rows)
    source = np.flatnonzero(without_data(with_previous(word_codes(record, rows)))) + 1
    source = source[source + lag < rows.size]
    return rows[source + lag]


def stale_updates(record, rows):
    """The detector's lag, the rows of stale errors, and those of them on which the loop took an update."""
    lag = detector_lag(record, rows)
    stale = stale_words(record, rows, lag)
    return lag, stale, stale[record["loop_update"][stale] == 1]


# CASES

def cold_start(frontend, folder):
    case = Case("cold start")
    record = simulate("cold_start", frontend, folder, offset_ppm=0.0,
                      options={"active_words": DITHER_WORDS, "final_reads": [CENTRE, CENTRE_OFFSET]})
    request = record.event("request")
    lines_sound(case, record)
    time_ns = error_free(case, record, request, "cold start")
    order = states_after(record, request)
    case.check("states run OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE, ACTIVE",
               order == [OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE_STATE, ACTIVE], str(order))
    case.check("no time-out", record["timeout"].max() == 0)
    cdr = record.first(record["state"] == CDR_LOCK, request)
    wait_ns = frontends.load(frontend).cm_wait_ns
    case.check(f"CDR_LOCK only after the {wait_ns:g} ns common-mode wait",
               cdr is not None and record["time_ps"][cdr] - request >= 1e3 * wait_ns,
               "never" if cdr is None else f"{(record['time_ps'][cdr] - request) / 1e3:.0f} ns")
    afe = record.first(record["en_afe"] == 1)
    clocks = record.first(record["en_clk"] == 1)
    case.check("en_clk two words or more after en_afe",
               afe is not None and clocks is not None and clocks - afe >= 2,
               "" if afe is None or clocks is None else f"{clocks - afe} words")
    case.check("en_clk only with en_afe", np.all(record["en_afe"][record["en_clk"] == 1] == 1))

    # The lock centring ends in CENTRE, so the dither is taken from ACTIVE's first word
    words = None
    try:
        rows = centring_rows(record, request)
        words = rows.size
        case.check(f"lock centring ended in CENTRE within {CENTRE_LIMIT_WORDS} words",
                   0 < words <= CENTRE_LIMIT_WORDS and record["centred"][rows[-1] + 1] == 1, f"{words} words")
    except MeasureError as error:
        case.check(f"lock centring ended in CENTRE within {CENTRE_LIMIT_WORDS} words", False, str(error))
    active = np.flatnonzero(record["rx_valid"] == 1)
    rows = active[:DITHER_WORDS]
    dither = None
    if case.check(f"ACTIVE held {DITHER_WORDS} words", rows.size == DITHER_WORDS):
        dither = peak_to_peak(record.unwrapped_codes(rows))
        case.check(f"dither within {DITHER_LIMIT_CODES} codes peak to peak", dither <= DITHER_LIMIT_CODES,
                   f"{dither} codes")
    centre, centred = centring(record)
    case.check("lock centring read back as ended", centred, "not read back" if centre is None else f"centre {centre}")
    last = record.words.shape[0] - 1
    print(f"# cold start: taps {taps_at(record, last)}, code {int(record['line_code'][last])}, "
          f"lock offset {centre} after {words} words of CENTRE, {record.cpu_s:.1f} CPU-s")
    return case, {"cold_start_training_ns": time_ns, "dither_pp_codes": dither, "lock_offset": centre,
                  "centre_words": words}


def lock_centring(frontend, folder, centre=None):
    """From a lock offset well off the centre, with the far end off frequency, the centring ends in
    CENTRE near the centre found from the default start, every decision meanwhile correct, and ACTIVE
    then holds that centre."""
    case = Case("lock centring")
    start = DEFAULT_LOCK_OFFSET + CENTRE_START_SHIFT
    record = simulate("cold_start", frontend, folder, name="lock_centring",
                      options={"active_words": SETTLE_WORDS, "writes": [[LOCK_OFFSET, start & 0xFF]],
                               "final_reads": [CENTRE, CENTRE_OFFSET]})
    lines_sound(case, record)
    request = record.event("request")
    error_free(case, record, request, "cold start")
    if not case.check("ACTIVE reached", "active" in record.events):
        return case, {}
    order = states_after(record, request)
    case.check("the centring runs in CENTRE, and ACTIVE holds after it",
               order[-3:] == [DECISION_DIRECTED, CENTRE_STATE, ACTIVE] and order.count(CENTRE_STATE) == 1, str(order))
    case.check("no time-out", record["timeout"].max() == 0)
    rows = checked_centring_rows(case, record, request)
    if rows is None:
        return case, {}
    words = rows.size
    case.check(f"CENTRE ended on the centring's end within {CENTRE_LIMIT_WORDS} words",
               0 < words <= CENTRE_LIMIT_WORDS and record["centred"][rows[-1] + 1] == 1, f"{words} words")

    # The decisions in CENTRE are not payload, but the lock stays on the data
    active = np.flatnonzero(record["rx_valid"] == 1)
    if words:
        wrong = int(np.sum(~record.correct(rows, record.align(active[-32:]))))
        case.check("every decision correct in CENTRE", wrong == 0, f"{wrong} of {32 * words} wrong")
    found, centred = centring(record)
    if not case.check("centring read back", found is not None):
        return case, {}
    case.check("centring read back as ended", centred, f"from {start} to {found}")
    offsets = np.unique(record["detector_offset"][active])
    case.check("the detector keeps the centre throughout ACTIVE", offsets.tolist() == [found], str(offsets.tolist()))
    case.check(f"centre moved from its start by more than {CENTRE_AGREEMENT}", abs(found - start) > CENTRE_AGREEMENT,
               f"{found - start:+d}")
    case.check(f"centre within {CENTRE_AGREEMENT} of the one found from {DEFAULT_LOCK_OFFSET}",
               centre is not None and abs(found - centre) <= CENTRE_AGREEMENT, f"{found} against {centre}")
    print(f"# lock centring: from {start} to {found} at {frontend.offset_ppm:g} ppm in {words} words of CENTRE, "
          f"{record.cpu_s:.1f} CPU-s")
    return case, {"centring_start": start, "centring_centre": found, "centring_words": words}


def centre_restart(frontend, folder):
    """A restart of the centring written in ACTIVE: CENTRE again from LOCK_OFFSET with the taps at rest,
    a centre near the one it had, and ACTIVE error-free after it."""
    case = Case("centre restart")
    record = simulate("centre_restart", frontend, folder, offset_ppm=0.0,
                      options={"active_words": SETTLE_WORDS, "final_reads": [CENTRE, CENTRE_OFFSET]})
    lines_sound(case, record)
    error_free(case, record, record.event("request"), "cold start", stop_ps=record.events.get("restart"))
    if not case.check("restart written in ACTIVE", "restart" in record.events):
        return case, {}
    restart = record.event("restart")
    order = states_after(record, restart)
    case.check("ACTIVE, CENTRE, then ACTIVE again", order == [ACTIVE, CENTRE_STATE, ACTIVE], str(order))
    case.check("no time-out", record["timeout"].max() == 0)
    rows = checked_centring_rows(case, record, restart)
    if rows is None:
        return case, {}
    if not case.check("CENTRE after the restart", rows.size > 0):
        return case, {}
    control = record.last_read(CENTRE)
    step = None if control is None else (control >> CENTRE_STEP_SHIFT) & 0xF
    first = [int(offset) for offset in record["detector_offset"][rows[:4]]]
    case.check("the centring starts again from LOCK_OFFSET",
               step is not None and set(first) <= {DEFAULT_LOCK_OFFSET, DEFAULT_LOCK_OFFSET + step}
               and DEFAULT_LOCK_OFFSET + step in first, f"offsets {first}, step {step}")
    case.check(f"CENTRE ended on the centring's end within {CENTRE_LIMIT_WORDS} words",
               rows.size <= CENTRE_LIMIT_WORDS and record["centred"][rows[-1] + 1] == 1, f"{rows.size} words")
    before = taps_at(record, rows[0])
    held = all(taps_at(record, row) == before for row in range(rows[0], rows[-1] + 2))
    case.check("taps rest through CENTRE", held, f"{before}")
    error_free(case, record, record["time_ps"][rows[-1] + 1], "after the restart")
    reads = [value for _, address, value in record.reads if address == CENTRE_OFFSET]
    centre = None if len(reads) < 2 else signed8(reads[0])
    found, centred = centring(record)
    case.check(f"centre within {CENTRE_AGREEMENT} of the one before the restart",
               found is not None and centre is not None and centred and abs(found - centre) <= CENTRE_AGREEMENT,
               f"{found} against {centre}")
    print(f"# centre restart: {rows.size} words of CENTRE, centre {found}, {record.cpu_s:.1f} CPU-s")
    return case, {}


def idle_case(name, frontend, folder, limit_ns, offset_ppm, **options):
    """Train, go idle, exit; checks shared by every idle-exit case. Returns the case, record and time."""
    case = Case(name)
    options = {"writes": SHORT_CENTRE, **options}
    record = simulate("idle_exit", frontend, folder, options=options, offset_ppm=offset_ppm,
                      name=name.replace(" ", "_"))
    lines_sound(case, record)
    request = record.event("request")
    stop = min(record.events.get(name, np.inf) for name in ("far_end_quiet", "idle_request"))
    error_free(case, record, request, "cold start", stop_ps=stop)
    if not case.check("IDLE reached", "idle" in record.events):
        return case, record, None
    exit_ps = record.event("exit")
    time_ns = error_free(case, record, exit_ps, "exit", limit_ns)
    return case, record, time_ns


def held_codes(case, record):
    """Taps stay as they were held through IDLE, the exit starts from them and skips TRAIN."""
    rows = np.flatnonzero(record["state"] == IDLE)
    held = taps_at(record, rows[0])
    case.check("taps held through IDLE", all(taps_at(record, row) == held for row in rows), f"held {held}")
    exit_ps = record.event("exit")
    first = record.first(record["time_ps"] >= exit_ps)
    case.check("exit starts from the held taps", first is not None and taps_at(record, first) == held,
               "" if first is None else f"{taps_at(record, first)}")
    after = record["time_ps"] >= exit_ps
    case.check("no fallback to TRAIN after the exit", not np.any(record["state"][after] == TRAIN))
    case.check("no CENTRE after the exit", not np.any(record["state"][after] == CENTRE_STATE))
    case.check("no time-out", record["timeout"].max() == 0)


def idle_exit(frontend, folder):
    case, record, time_ns = idle_case("idle exit", frontend, folder, TRAINING_ROW_NS, 0.0,
                                      idle_ns=2000)
    if "idle" in record.events:
        held_codes(case, record)
    return case, {"idle_exit_training_ns": time_ns}


def held_rate_case(frontend, folder, length, sign):
    """20 us of IDLE with the far end 100 ppm off, after a long or a short ACTIVE: the held code meets
    the far end's phase at the exit, and the lock after it lies on the same bits as the one before."""
    active_words, span = RATE_CASES[length]
    ppm = sign * RATE_PPM
    name = f"held rate {length} {'plus' if sign > 0 else 'minus'}"
    case, record, time_ns = idle_case(name, frontend, folder, TRAINING_ROW_NS, ppm, idle_ns=RATE_IDLE_NS,
                                      active_words=active_words, reads_before_idle=[HELD_RATE])
    if "idle" not in record.events:
        return case, {}
    held_codes(case, record)
    held = record.last_read(HELD_RATE)
    measured = None if held is None else RATE_SPANS[held >> 13]
    case.check(f"held rate measured over {span} words", measured == span,
               "not read back" if held is None else f"over {measured} words")
    error, slip = exit_phase(record, frontend, ppm)
    case.check("no bit slipped against the alignment before the idle", slip == 0,
               "no ACTIVE after the exit" if slip is None else f"{slip} bits")
    rows = np.flatnonzero(record["state"] == IDLE)
    turn = record.unwrapped_codes(rows)
    print(f"# {name}: far end at {ppm:+g} ppm, {active_words} words of ACTIVE, held code turned "
          f"{turn[-1] - turn[0]} steps in IDLE, {error:+.1f} steps from the far end at the exit")
    key = f"{length}_{'plus' if sign > 0 else 'minus'}"
    return case, {f"idle_exit_phase_error_steps_{key}": error, f"idle_exit_slip_bits_{key}": slip,
                  f"idle_exit_training_ns_{key}": time_ns}


def held_rate_long_plus(frontend, folder):
    return held_rate_case(frontend, folder, "long", 1)


def held_rate_long_minus(frontend, folder):
    return held_rate_case(frontend, folder, "long", -1)


def held_rate_short_plus(frontend, folder):
    return held_rate_case(frontend, folder, "short", 1)


def held_rate_short_minus(frontend, folder):
    return held_rate_case(frontend, folder, "short", -1)


def half_ui_exit(frontend, folder):
    """The sampling clocks move half a UI while idle, onto the detector's unstable zero: the exit must
    not take that for lock, so ACTIVE starts only on error-free data (failure note False warm lock)."""
    case, record, time_ns = idle_case("half UI exit", frontend, folder, TRAINING_ROW_NS, 0.0, idle_ns=2000,
                                      shift_after_idle_steps=HALF_UI_STEPS)
    if "idle" not in record.events:
        return case, {}
    exit_ps = record.event("exit")
    first = record.first(record["rx_valid"] == 1, exit_ps)
    active = np.flatnonzero((record["rx_valid"] == 1) & (record["time_ps"] >= exit_ps))
    if case.check("ACTIVE after the exit", first is not None and active.size >= 8):
        flags = record.correct(active[:4], record.align(active[-32:]))
        case.check("the first four words of ACTIVE error-free", bool(np.all(flags)),
                   f"{int(np.sum(~flags))} errors")
    case.check("no time-out", record["timeout"].max() == 0)
    order = states_after(record, exit_ps)
    print(f"# half UI exit: clocks {HALF_UI_STEPS} steps later at the exit, states {order}")
    return case, {"half_ui_exit_training_ns": time_ns}


def quiet_before_idle(frontend, folder):
    # ACTIVE long enough for a measured held rate, which turns the code while the far end is quiet
    case, record, time_ns = idle_case("quiet before idle", frontend, folder, TRAINING_ROW_NS, 0.0,
                                      idle_ns=1000, quiet_before_idle_ns=1000, active_words=SHORT_ACTIVE_WORDS)
    if "idle" not in record.events:
        return case, {}

    # Taps once a whole word of decisions is quiet, to the exit
    active = np.flatnonzero(record["rx_valid"] == 1)
    latency = record.align(active[-32:])
    quiet_ps = record.event("far_end_quiet")
    rows = np.flatnonzero(record["time_ps"] >= quiet_ps)
    quiet_rows = [row for row in rows if record["en_afe"][row] == 1
                  and np.all(record.expected[record.decisions([row])[1] - latency] == -1)]
    if case.check("far end quiet seen in the decisions", len(quiet_rows) > 0):
        reference = taps_at(record, quiet_rows[0])
        exit_ps = record.event("exit")
        span = np.flatnonzero((record["time_ps"] >= record["time_ps"][quiet_rows[0]])
                              & (record["time_ps"] < exit_ps))
        moved = [taps_at(record, row) for row in span if taps_at(record, row) != reference]
        case.check("taps frozen from the first quiet word to the exit", not moved,
                   f"{reference}, then {moved[0]}" if moved else f"{reference}")
    exit_ps = record.event("exit")
    case.check("no fallback to TRAIN after the exit",
               not np.any(record["state"][record["time_ps"] >= exit_ps] == TRAIN))
    return case, {"quiet_idle_exit_training_ns": time_ns}


def failed_exit(frontend, folder):
    case, record, _ = idle_case("failed exit", frontend, folder, None, 0.0, idle_ns=1000, absent_at_exit=True,
                                absent_margin_words=48)
    if "idle" not in record.events:
        return case, {}
    exit_ps = record.event("exit")
    order = states_after(record, exit_ps)
    case.check("exactly one fallback to cold training", order.count(TRAIN) == 1, str(order))
    case.check("no return to OFF", OFF not in order, str(order))
    case.check("the training after the fallback skips CENTRE", CENTRE_STATE not in order, str(order))
    case.check("no time-out flag", record["timeout"].max() == 0)
    case.check("ends in ACTIVE", order[-1] == ACTIVE, str(order))

    # The fallback keeps the centre that the cold start found, and its end
    rows = np.flatnonzero(record["time_ps"] >= record.event("idle"))
    offsets = np.unique(record["detector_offset"][rows])
    case.check("the centre and its end kept from the idle to the end",
               offsets.size == 1 and np.all(record["centred"][rows] == 1),
               f"offsets {offsets.tolist()}, centred in {int(np.sum(record['centred'][rows]))} of {rows.size} words")
    return case, {}


def beyond_reach(frontend, folder):
    case = Case("beyond reach")
    far = frontends.stretched(frontend, REACH_STRETCH)
    eye = best_ffe_eye(far)
    case.check("no 4-tap FFE opens the stretched pulse", eye < 0, f"best eye {eye:.2f} of the main cursor")
    record = simulate("cold_start", far, folder, name="beyond_reach", offset_ppm=0.0)
    request = record.event("request")
    lines_sound(case, record)
    case.check("timeout set", record["timeout"].max() == 1)
    row = record.first(record["timeout"] == 1)
    case.check("back in OFF after the time-out", row is not None and np.all(record["state"][row:] == OFF))
    case.check("never in ACTIVE", not np.any(record["state"][record["time_ps"] >= request] == ACTIVE))
    status = record.last_read(STATUS)
    case.check("status register shows the time-out",
               status is not None and (status >> STATUS_TIMEOUT_BIT) & 1 == 1,
               "not read" if status is None else f"status {status:#06x}")
    if row is not None:
        print(f"# beyond reach: time-out {(record['time_ps'][row] - request) / 1e3:.0f} ns after the request, "
              f"states {states_after(record, request)}")
    return case, {"timeout_case_ok": int(case.failures == 0)}


def payload(frontend, folder):
    case = Case("payload")
    record = simulate("payload", frontend, folder, options={"payload_words": 256, "writes": SHORT_CENTRE},
                      offset_ppm=0.0)
    lines_sound(case, record)
    error_free(case, record, record.event("request"), "cold start")
    if not case.check("payload sent in ACTIVE", "payload" in record.events):
        return case, {}
    switch = record.event("payload")
    after = record["time_ps"] >= switch
    case.check("ACTIVE throughout the payload", np.all(record["state"][after] == ACTIVE),
               f"states {sorted(set(record['state'][after].tolist()))}")
    rows = np.flatnonzero(after & (record["rx_valid"] == 1))[8:]
    if case.check("payload decisions recorded", rows.size > 64):
        latency = record.align(rows)
        wrong = int(np.sum(~record.correct(rows, latency)))
        case.check("payload decisions match the random data", wrong == 0,
                   f"{wrong} of {32 * rows.size} wrong")
    return case, {}


def reset_in_training(frontend, folder):
    case = Case("reset in training")
    record = simulate("reset_in_training", frontend, folder, options={"train_for_words": 16, "writes": SHORT_CENTRE},
                      offset_ppm=0.0)
    case.check("TRAIN reached before the reset", "train_seen" in record.events)
    released = record.event("reset_released")
    first = record.first(record["time_ps"] >= released)
    case.check("OFF with the taps of the first reset after the second",
               first is not None and record["state"][first] == OFF and taps_at(record, first) == taps_at(record, 0),
               "" if first is None else f"state {record['state'][first]}, taps {taps_at(record, first)} "
               f"against {taps_at(record, 0)}")
    lines_sound(case, record)
    error_free(case, record, record.event("request"), "cold start after reset")
    case.check("no time-out", record["timeout"].max() == 0)
    return case, {}


def override(frontend, folder):
    case = Case("override")
    record = simulate("override", frontend, folder, options={"override_offset": 10, "override_words": 64, "writes": SHORT_CENTRE},
                      offset_ppm=0.0)
    lines_sound(case, record)
    if not case.check("override set in ACTIVE", "override_target" in record.events):
        return case, {}
    target = record.event("override_target")
    loop_code = None
    for phase, start, stop in (("set", "override_set", "override_release"),
                               ("release", "override_release", "override_done")):
        rows = np.flatnonzero((record["time_ps"] >= record.event(start)) & (record["time_ps"] < record.event(stop)))
        codes = record.unwrapped_codes(rows)

        # The first row is the word whose edge took the write. The loop code
        # stays put under the override, and the loop takes over again once
        # the release has walked back to it.
        if phase == "set":
            loop_code = int(codes[0]) % 128
        goal = target if phase == "set" else loop_code
        distance = (goal - int(codes[0]) + 64) % 128 - 64
        steps = np.diff(codes)
        moving = np.flatnonzero(steps)
        lead = int(moving[0]) if moving.size else 0
        walk = steps[lead:lead + abs(distance)]
        case.check(f"{phase}: one step every word from {int(codes[0]) % 128} to {goal}",
                   distance != 0 and lead <= 2 and walk.size == abs(distance) and np.all(walk == np.sign(distance)),
                   f"{lead} words before the first step, then {walk.tolist()}")
    return case, {}


def active_hold(frontend, folder):
    case = Case("active hold")
    record = simulate("active_hold", frontend, folder, offset_ppm=0.0, options={"writes": SHORT_CENTRE})
    lines_sound(case, record)
    limits = [record.last_read(address) for address in (TIMEOUT_CDR, TIMEOUT_TRAIN, TIMEOUT_DD)]
    bias = record.last_read(TIMEOUT_BIAS)
    case.check("time-outs read", None not in limits and bias == max(limits),
               f"CDR_LOCK, TRAIN, DECISION_DIRECTED {limits}, BIAS_SETTLE {bias}")
    if "hold_start" not in record.events:
        case.check("ACTIVE reached", False)
        return case, {}
    rows = np.flatnonzero((record["time_ps"] >= record.event("hold_start"))
                          & (record["time_ps"] <= record.event("hold_end")))
    words = rows.size
    case.check("held longer than every time-out", words > max(limits), f"{words} words")
    case.check("ACTIVE throughout", np.all(record["state"][rows] == ACTIVE))
    latency = record.align(rows[-32:])
    wrong = int(np.sum(~record.correct(rows, latency)))
    case.check("no error while held", wrong == 0, f"{wrong} wrong")
    return case, {}


def loop_step(frontend, folder):
    case = Case("loop delay")
    record = simulate("loop_step", frontend, folder, offset_ppm=0.0,
                      options={"active_words": SETTLE_WORDS, "step_words": STEP_WORDS, "step_span": STEP_SPAN,
                               "lags": STEP_LAGS, "inner_signals": True, "writes": SHORT_CENTRE})
    lines_sound(case, record)
    if not case.check("steps taken in ACTIVE", "steps_end" in record.events):
        return case, {}
    rows = np.flatnonzero((record["time_ps"] >= record.event("steps_start"))
                          & (record["time_ps"] < record.event("steps_end")))
    case.check("ACTIVE throughout the steps", np.all(record["state"][rows] == ACTIVE))
    case.check("the loop takes no update under the override", np.all(record["loop_update"][rows] == 0),
               f"{int(np.sum(record['loop_update'][rows]))} words")
    try:
        found = recorded_loop_delay(record)
    except (MeasureError, TrainingError) as error:
        case.check("one step's response gives one delay", False, str(error))
        return case, {}
    words = found.words
    steps = int(np.sum(np.diff(record.unwrapped_codes(rows)) != 0))
    case.check("one step's response gives one delay", True, f"{words} words, from {steps} steps")
    print(f"# loop delay: error per code step at lags {found.lags[0]} to {found.lags[-1]}: "
          f"{np.round(found.response, 2).tolist()}, +-{np.sqrt(np.diag(found.covariance)).max():.2f}")

    # After a filtered step ACTIVE's gear leaves out the errors of HOLD_WORDS
    # update words, so the first error it sums is HOLD_WORDS words after the
    # code stepped and must already speak of the new code.
    try:
        hold = hold_words()
    except (MeasureError, OSError) as error:
        case.check("the filtered gear holds for the loop's delay", False, str(error))
        return case, {"loop_delay_words": words}
    case.check("the filtered gear holds for the loop's delay", hold >= words,
               f"{hold} words held against a delay of {words}")
    return case, {"loop_delay_words": words}


def quiet_to_data(frontend, folder):
    case = Case("quiet to data")
    record = simulate("quiet_to_data", frontend, folder, offset_ppm=0.0,
                      options={"active_words": SETTLE_WORDS // 2, "changes": QUIET_CHANGES,
                               "quiet_words": QUIET_WORDS, "data_words": DATA_WORDS, "inner_signals": True,
                               # the detector's errors are recomputed with one offset for the whole run
                               "clear_bits": [[CENTRE, CENTRE_ENABLE]]})
    lines_sound(case, record)
    changes = [record.events.get(f"far_end_quiet_{change}") for change in range(QUIET_CHANGES)]
    if not case.check(f"far end quiet and back {QUIET_CHANGES} times in ACTIVE", None not in changes):
        return case, {}
    time = record["time_ps"]
    case.check("ACTIVE from the first quiet word to the end", np.all(record["state"][time >= changes[0]] == ACTIVE))

    # Every word after reset, training included, where held slices give words without data too
    rows = np.flatnonzero((time >= record.event("reset") + 100_000) & (record["unknown"] == 0))
    try:
        lag, stale, taken = stale_updates(record, rows)
    except MeasureError as error:
        case.check("detector errors recomputed from the word register's codes", False, str(error))
        return case, {}
    case.check("detector errors recomputed from the word register's codes", True, f"{lag} words after the word")
    first = f", first at {time[taken[0]] / 1e3:.0f} ns" if taken.size else ""
    case.check("no loop update on a stale detector word", taken.size == 0, f"{taken.size} of {stale.size} taken{first}")

    # Each quiet stretch reaches the detector, and the loop takes the data again after it
    resumed = []
    for change, start in enumerate(changes):
        stop = changes[change + 1] if change + 1 < len(changes) else np.inf
        inside = stale[(time[stale] >= start) & (time[stale] < stop)]
        if not case.check(f"quiet {change + 1}: stale detector words", inside.size > 0, f"{inside.size} words"):
            continue
        later = np.flatnonzero((np.arange(time.size) > inside[-1]) & (time < stop) & (record["loop_update"] == 1))
        case.check(f"quiet {change + 1}: loop updates again once data is back", later.size > 0,
                   f"{count(later[0] - inside[-1], 'word')} after the last stale one" if later.size else "never")
        if later.size:
            resumed.append(int(later[0] - inside[-1]))

    back = record.event(f"far_end_back_{QUIET_CHANGES - 1}")
    data = np.flatnonzero((time >= back) & (record["rx_valid"] == 1))[8:]
    if case.check("decisions recorded after the last quiet stretch", data.size >= 8):
        latency = record.align(data)
        wrong = int(np.sum(~record.correct(data, latency)))
        case.check("decisions match the sent bits after it", wrong == 0, f"{wrong} of {32 * data.size} wrong")
    print(f"# quiet to data: detector error {lag} words after its word, {stale.size} stale words, "
          f"{taken.size} taken by the loop, updates again {resumed} words after the last stale one")
    return case, {}


# CHANNEL BEYOND REACH

def best_ffe_eye(frontend, phases=32):
    """Best peak-distortion eye after a least-squares 4-tap FFE, as a share of the equalised main cursor."""
    ui = frontend.ui
    span = frontend.pulse_t0 + frontend.pulse_dt * (frontend.pulse.size - 1)
    best = -np.inf
    for offset in np.arange(phases) * ui / phases:
        cursors = frontend.h(frontend.pulse_t0 + offset + ui * np.arange(int(span / ui)))
        matrix = np.zeros((cursors.size + 3, 4))
        for tap in range(4):
            matrix[tap:tap + cursors.size, tap] = cursors
        for main in range(1, cursors.size):
            if abs(cursors[main]) < 0.05 * np.abs(cursors).max():
                continue
            target = np.zeros(cursors.size + 3)
            target[main + 1] = 1.0
            weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
            response = matrix @ weights
            peak = response[main + 1]
            if peak > 0:
                best = max(best, (2 * peak - np.sum(np.abs(response))) / peak)
    return best


# RESET TEST

def reset_test(folder):
    case = Case("reset")
    image = Path(folder) / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *map(str, sources()[:-1]),
                               str(RESET_TB)], capture_output=True, text=True)
    if not case.check("reset testbench compiles", compiled.returncode == 0, compiled.stderr.strip()[-300:]):
        return case, {}
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figures = {name: int(value) for name, value in
               re.findall(r"^(reset_unknown_bits|reset_checked_bits) = (\d+)$", run.stdout, re.M)}
    for line in run.stdout.splitlines():
        if line.startswith("unknown after reset"):
            print(f"# reset: {line}")
    complete = run.returncode == 0 and set(figures) == {"reset_unknown_bits", "reset_checked_bits"}
    case.check("reset test ran to its figures", complete, run.stderr.strip()[-300:])
    if complete:
        case.check("no unknown output bit", figures["reset_unknown_bits"] == 0,
                   f"{figures['reset_unknown_bits']} of {figures['reset_checked_bits']}")
    return case, figures


# BENCH

def largest(values):
    """The value of the largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise ValueError("no values to take the largest of")
    return max(values, key=abs)


CASES = (cold_start, lock_centring, centre_restart, idle_exit, beyond_reach, payload, quiet_before_idle, failed_exit,
         reset_in_training, override, held_rate_long_plus, held_rate_long_minus, held_rate_short_plus,
         held_rate_short_minus, half_ui_exit, active_hold, loop_step, quiet_to_data)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="figrix-logic-"))
    folder.mkdir(parents=True, exist_ok=True)
    frontend = frontends.load(CASE)
    print(f"# front end: {CASE.relative_to(ROOT)} ({frontend.generated_by})")

    # Only the cold-start case waits for the input common mode. The others
    # start with it settled, because the wait bears on none of their checks
    # and would cost each of them a long stretch of simulated BIAS_SETTLE.
    settled = dataclasses.replace(frontend, cm_wait_ns=0.0)

    # Case names on the command line run those alone, while developing
    chosen = [run for run in CASES if not sys.argv[1:] or run.__name__ in sys.argv[1:]]
    cases, figures, crashed = [], {}, 0
    before = os.times()
    for run in chosen:
        try:
            if run is lock_centring:
                case, found = run(settled, folder, figures.get("lock_offset"))
            else:
                case, found = run(frontend if run is cold_start else settled, folder)
        except Exception as error:  # noqa: BLE001, a case that crashes is counted and the others still run
            case, found = Case(run.__name__.replace("_", " ")), {}
            case.check("ran to its end", False, f"{type(error).__name__}: {error}")
            crashed += 1
        cases.append(case)
        figures.update(found)

    reset, found = reset_test(folder)
    figures.update(found)
    after = os.times()
    cpu = sum(getattr(after, name) - getattr(before, name)
              for name in ("user", "system", "children_user", "children_system"))

    print(f"failures = {sum(case.failures for case in cases) + reset.failures}")
    print(f"cases = {len(cases)}")
    print(f"timeout_case_ok = {figures.get('timeout_case_ok', 0)}")
    for name in ("dither_pp_codes", "loop_delay_words", "lock_offset", "centre_words", "centring_start",
                 "centring_centre", "centring_words", "reset_unknown_bits", "reset_checked_bits"):
        if figures.get(name) is not None:
            print(f"{name} = {figures[name]}")
    for name in ("cold_start_training_ns", "idle_exit_training_ns", "quiet_idle_exit_training_ns",
                 "half_ui_exit_training_ns") + tuple(f"idle_exit_training_ns_{key}" for key in HELD_RATE_KEYS):
        if figures.get(name) is not None:
            print(f"{name} = {figures[name]:.0f}")
    for key in HELD_RATE_KEYS:
        for name in (f"idle_exit_phase_error_steps_{key}", f"idle_exit_slip_bits_{key}"):
            if figures.get(name) is not None:
                print(f"{name} = {figures[name]:.4g}" if isinstance(figures[name], float) else f"{name} = {figures[name]}")
    # The worst of the held-rate cases that ran
    errors = [figures[f"idle_exit_phase_error_steps_{key}"] for key in HELD_RATE_KEYS
              if figures.get(f"idle_exit_phase_error_steps_{key}") is not None]
    slips = [figures[f"idle_exit_slip_bits_{key}"] for key in HELD_RATE_KEYS
             if figures.get(f"idle_exit_slip_bits_{key}") is not None]
    if errors:
        print(f"idle_exit_phase_error_steps = {largest(errors):.4g}")
    if slips:
        print(f"idle_exit_slip_bits = {largest(slips)}")
    print(f"cpu_s = {cpu:.0f}")
    # A logic that never reaches ACTIVE gives no dither, which its failed checks already count.
    return 1 if crashed or any(name not in figures for name in ("reset_unknown_bits", "reset_checked_bits")) else 0


if __name__ == "__main__":
    sys.exit(main())
