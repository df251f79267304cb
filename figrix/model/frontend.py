import json
import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import ndtri

from figrix.prbs import prbs7

SLICES = 4
COMPARATORS = 7
CODES = 128
FIRST_LAUNCH_S = 2e-9
PULSE_SPAN_UI = 30
PRBS7_SYMBOLS = 2 * prbs7(127).astype(np.int8) - 1

KEYS = ("generated_by", "corner", "ui_s", "pulse", "v_offset_v", "thresholds_v", "noise_rms_v",
        "pedestal_v", "kickback_v", "phase", "skew_s", "rj_rms_s", "wakeup_ns", "cm_wait_ns",
        "offset_ppm")
PULSE_KEYS = ("t0_s", "dt_s", "h_v")
PHASE_KEYS = ("codes", "ck0_edge_s")


class FrontEndError(ValueError):
    pass


# INPUT CHECKS

def _number(value, name, minimum=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FrontEndError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FrontEndError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise FrontEndError(f"{name} must be above zero, got {value:g}")
    if minimum is not None and value < minimum:
        raise FrontEndError(f"{name} must be at least {minimum:g}, got {value:g}")
    return value


def _numbers(values, name, length=None, minimum_length=1):
    if isinstance(values, (str, bytes, Mapping)) or not hasattr(values, "__len__"):
        raise FrontEndError(f"{name} must be a list of numbers")
    if length is not None and len(values) != length:
        raise FrontEndError(f"{name} must hold {length} numbers, got {len(values)}")
    if len(values) < minimum_length:
        raise FrontEndError(f"{name} must hold at least {minimum_length} numbers, got {len(values)}")
    return np.array([_number(value, f"{name}[{index}]") for index, value in enumerate(values)])


def _section(data, key, keys):
    section = data[key]
    if not isinstance(section, Mapping):
        raise FrontEndError(f"{key} must be an object")
    missing = [name for name in keys if name not in section]
    if missing:
        raise FrontEndError(f"{key} lacks " + ", ".join(missing))
    return section


def _reject_constant(name):
    raise FrontEndError(f"non-finite number {name} in the front-end file")


# PARAMETERS

@dataclass(frozen=True)
class FrontEnd:
    corner: str
    generated_by: str
    ui: float
    pulse_t0: float
    pulse_dt: float
    pulse: np.ndarray
    v_offset: float
    thresholds: np.ndarray           # [slice, comparator], ascending
    noise_rms: float
    pedestal: float
    kickback: float
    phase_codes: np.ndarray
    phase_edges: np.ndarray          # unwrapped, so they rise with the code
    skew: np.ndarray
    rj_rms: float
    wakeup_ns: float
    cm_wait_ns: float
    offset_ppm: float

    @property
    def clock_period(self):
        return SLICES * self.ui

    def h(self, tau):
        """Single-bit response at delay tau after the launch, zero outside the stored span."""
        tau = np.asarray(tau, dtype=float)
        grid = self.pulse_t0 + self.pulse_dt * np.arange(self.pulse.size)
        return np.interp(tau, grid, self.pulse, left=0.0, right=0.0)

    def edge_unwrapped(self, code):
        """ck[0] edge for an interpolator code counted through its turns, so the edge never jumps."""
        turns, step = divmod(int(code), CODES)
        period = self.clock_period
        codes = np.concatenate(([self.phase_codes[-1] - CODES], self.phase_codes,
                                [self.phase_codes[0] + CODES]))
        edges = np.concatenate(([self.phase_edges[-1] - period], self.phase_edges,
                                [self.phase_edges[0] + period]))
        return float(np.interp(step, codes, edges)) + turns * period

    def edge(self, code):
        """e0(code): ck[0] rising edge within one clock period."""
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
            raise FrontEndError(f"interpolator code must be an integer in 0..{CODES - 1}, got {code!r}")
        return self.edge_unwrapped(code) % self.clock_period


    def as_dict(self):
        """The parameters in the contract file's form."""
        return {
            "generated_by": self.generated_by, "corner": self.corner, "ui_s": self.ui,
            "pulse": {"t0_s": self.pulse_t0, "dt_s": self.pulse_dt, "h_v": self.pulse.tolist()},
            "v_offset_v": self.v_offset, "thresholds_v": self.thresholds.tolist(),
            "noise_rms_v": self.noise_rms, "pedestal_v": self.pedestal, "kickback_v": self.kickback,
            "phase": {"codes": self.phase_codes.tolist(),
                      "ck0_edge_s": (self.phase_edges % self.clock_period).tolist()},
            "skew_s": self.skew.tolist(), "rj_rms_s": self.rj_rms, "wakeup_ns": self.wakeup_ns,
            "cm_wait_ns": self.cm_wait_ns, "offset_ppm": self.offset_ppm,
        }


def check(data):
    """Front-end parameters from a parsed contract file, or FrontEndError."""
    if not isinstance(data, Mapping):
        raise FrontEndError("front-end parameters must be a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise FrontEndError("front-end file lacks " + ", ".join(missing))
    for key in ("generated_by", "corner"):
        if not isinstance(data[key], str) or not data[key]:
            raise FrontEndError(f"{key} must be a non-empty string")

    ui = _number(data["ui_s"], "ui_s", positive=True)
    period = SLICES * ui

    # PULSE
    pulse = _section(data, "pulse", PULSE_KEYS)
    t0 = _number(pulse["t0_s"], "pulse.t0_s")
    dt = _number(pulse["dt_s"], "pulse.dt_s", positive=True)
    h = _numbers(pulse["h_v"], "pulse.h_v", minimum_length=2)
    if t0 + (h.size - 1) * dt < PULSE_SPAN_UI * ui - dt / 2:
        raise FrontEndError(f"pulse.h_v ends {1e9 * (t0 + (h.size - 1) * dt):.2f} ns after the launch, "
                            f"short of {PULSE_SPAN_UI} UI")

    # THRESHOLDS
    rows = data["thresholds_v"]
    if isinstance(rows, (str, bytes, Mapping)) or not hasattr(rows, "__len__") or len(rows) != SLICES:
        raise FrontEndError(f"thresholds_v must hold {SLICES} rows")
    thresholds = np.array([_numbers(row, f"thresholds_v[{k}]", length=COMPARATORS)
                           for k, row in enumerate(rows)])
    if np.any(np.diff(thresholds, axis=1) <= 0):
        raise FrontEndError("thresholds_v must ascend within each slice")

    # PHASE
    phase = _section(data, "phase", PHASE_KEYS)
    codes = _numbers(phase["codes"], "phase.codes", minimum_length=2)
    edges = _numbers(phase["ck0_edge_s"], "phase.ck0_edge_s", length=codes.size)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= CODES):
        raise FrontEndError(f"phase.codes must be integers in 0..{CODES - 1}")
    if np.any(np.diff(codes) <= 0):
        raise FrontEndError("phase.codes must ascend")
    if np.any(edges < 0) or np.any(edges >= period):
        raise FrontEndError(f"phase.ck0_edge_s must lie within [0, {1e9 * period:g} ns)")

    # A larger code moves the edge later, so each measured edge is taken
    # after the one before it, modulo the clock period.
    unwrapped = edges[0] + np.concatenate(([0.0], np.cumsum(np.diff(edges) % period)))
    if unwrapped[-1] - unwrapped[0] >= period:
        raise FrontEndError("phase.ck0_edge_s turns more than one clock period over the codes")

    return FrontEnd(
        corner=data["corner"],
        generated_by=data["generated_by"],
        ui=ui,
        pulse_t0=t0,
        pulse_dt=dt,
        pulse=h,
        v_offset=_number(data["v_offset_v"], "v_offset_v"),
        thresholds=thresholds,
        noise_rms=_number(data["noise_rms_v"], "noise_rms_v", minimum=0),
        pedestal=_number(data["pedestal_v"], "pedestal_v"),
        kickback=_number(data["kickback_v"], "kickback_v"),
        phase_codes=codes.astype(int),
        phase_edges=unwrapped,
        skew=_numbers(data["skew_s"], "skew_s", length=SLICES),
        rj_rms=_number(data["rj_rms_s"], "rj_rms_s", minimum=0),
        wakeup_ns=_number(data["wakeup_ns"], "wakeup_ns", minimum=0),
        cm_wait_ns=_number(data["cm_wait_ns"], "cm_wait_ns", minimum=0),
        offset_ppm=_number(data["offset_ppm"], "offset_ppm"),
    )


def load(source):
    """Front-end parameters from a path, a parsed dict or a FrontEnd."""
    if isinstance(source, FrontEnd):
        return source
    if isinstance(source, Mapping):
        return check(source)
    path = Path(source)
    if not path.is_file():
        raise FrontEndError(f"no front-end file at {path}")
    return check(parse(path.read_text(), path.name))


def parse(text, name="front-end file"):
    """The JSON text as a dict, refusing NaN and infinities, which Python's reader would take."""
    try:
        return json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise FrontEndError(f"{name} is not valid JSON: {error}") from None


# FAR END

class Transmitter:
    """Far-end symbols b_n in {-1, 0, +1}, launched at 2 ns + n UI of its own clock.

    segments holds (first bit, kind) pairs in order, kind one of "prbs7"
    (one PRBS7 sequence indexed by the bit number, so a return to it picks
    the sequence up where it would have been), "random" (seeded, not PRBS)
    and "quiet" (no differential signal).
    """

    KINDS = ("prbs7", "random", "quiet")

    def __init__(self, ui, bits, offset_ppm=0.0, segments=((0, "prbs7"),), seed=1):
        self.ui = _number(ui, "ui", positive=True) * (1 + 1e-6 * _number(offset_ppm, "offset_ppm"))
        bits = int(bits)
        if bits < 1:
            raise FrontEndError("a transmitter needs at least one bit")
        if not segments or int(segments[0][0]) != 0:
            raise FrontEndError("segments must start at bit 0")

        self.random = np.random.default_rng(seed)
        self.symbols = np.zeros(bits, dtype=np.int8)
        self.segments = []
        for start, kind in segments:
            self.switch(start, kind)

    def switch(self, start, kind):
        """From bit `start` on, send `kind` instead."""
        if kind not in self.KINDS:
            raise FrontEndError(f"unknown transmitter segment {kind!r}")
        if self.segments and start <= self.segments[-1][0]:
            raise FrontEndError("segments must ascend")
        start = min(int(start), self.symbols.size)
        stop = self.symbols.size
        if kind == "prbs7":
            self.symbols[start:] = PRBS7_SYMBOLS[np.arange(start, stop) % 127]
        elif kind == "random":
            self.symbols[start:] = 2 * self.random.integers(0, 2, stop - start, dtype=np.int8) - 1
        else:
            self.symbols[start:] = 0
        self.segments.append((start, kind))

    def launch(self, n):
        return FIRST_LAUNCH_S + np.asarray(n) * self.ui

    def expected(self, times, delay):
        """Bits 0/1 whose response peaks `delay` after launch nearest each time, -1 where none was sent."""
        n = np.rint((np.asarray(times) - FIRST_LAUNCH_S - delay) / self.ui).astype(np.int64)
        inside = (n >= 0) & (n < self.symbols.size)
        symbols = np.where(inside, self.symbols[np.clip(n, 0, self.symbols.size - 1)], 0)
        return np.where(symbols == 0, -1, (symbols + 1) // 2).astype(np.int8)


def ctle_output(frontend, transmitter, times):
    """v(t) = v_offset + sum over n of b_n h(t - t_n)."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    span = frontend.pulse_t0 + (frontend.pulse.size - 1) * frontend.pulse_dt
    first = np.ceil((times - FIRST_LAUNCH_S - span) / transmitter.ui).astype(int)
    last = np.floor((times - FIRST_LAUNCH_S - frontend.pulse_t0) / transmitter.ui).astype(int)
    count = int(np.max(last - first)) + 1 if times.size else 0
    values = np.full(times.shape, frontend.v_offset)
    if count <= 0:
        return values
    n = first[:, None] + np.arange(count)[None, :]
    inside = (n >= 0) & (n < transmitter.symbols.size) & (n <= last[:, None])
    symbols = np.where(inside, transmitter.symbols[np.clip(n, 0, transmitter.symbols.size - 1)], 0)
    tau = times[:, None] - transmitter.launch(n)
    return values + np.sum(symbols * frontend.h(tau), axis=1)


# SLICES

def thermometer(value, thresholds):
    """Seven comparator outputs as an integer, bit j set when the value lies above threshold j."""
    return int(sum(1 << j for j, level in enumerate(thresholds) if value > level))


def stretched(frontend, factor):
    """The pulse spread over `factor` times its length and delay, at 1/sqrt(factor) of its height."""
    frontend = load(frontend)
    t = frontend.pulse_t0 + frontend.pulse_dt * np.arange(int(round(frontend.pulse.size * factor)))
    data = frontend.as_dict()
    data["generated_by"] += f", pulse stretched {factor:g} times"
    data["pulse"]["h_v"] = (frontend.h(t / factor) / np.sqrt(factor)).tolist()
    return check(data)


# NOISE BY SAMPLE NUMBER

GOLDEN = 0x9E3779B97F4A7C15
JITTER_STREAM, NOISE_STREAM = 1, 2


def mix64(values):
    """splitmix64's finaliser on unsigned 64-bit integers."""
    z = np.asarray(values, dtype=np.uint64)
    with np.errstate(over="ignore"):
        z = (z ^ (z >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
        z = (z ^ (z >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
    return z ^ (z >> np.uint64(31))


def gaussian(seed, stream, index):
    """Standard normal values, one for each sample number in index, that depend only on the seed,
    the stream and that number."""
    index = np.asarray(index)
    if not np.issubdtype(index.dtype, np.integer):
        raise FrontEndError("sample numbers must be integers")
    with np.errstate(over="ignore"):
        key = mix64(mix64(np.uint64(seed) + np.uint64(GOLDEN)) ^ np.uint64(stream))
        bits = mix64(key + (index.astype(np.uint64) + np.uint64(1)) * np.uint64(GOLDEN))
    uniform = ((bits >> np.uint64(11)).astype(np.float64) + 0.5) / 2.0 ** 53
    return ndtri(uniform)


def sample_numbers(period):
    """Number of each slice's sample in one clock period, or in each of an array of them: 4 x period + slice."""
    periods = np.rint(np.asarray(period, dtype=float)).astype(np.int64)
    return SLICES * periods[..., None] + np.arange(SLICES)


class Sampler:
    """The four slices of the front end, sampling v(t) at the edges that an interpolator code sets.

    The jitter and noise of a sample follow from its sample number and the seed alone, so they do
    not change with the periods sampled before it or with how the periods are grouped into calls.
    """

    def __init__(self, frontend, transmitter, seed=1):
        self.frontend = load(frontend)
        self.transmitter = transmitter
        self.seed = int(seed)

    def sample_times(self, period, code):
        """Edges of ck[0..3] in one clock period, or in each of an array of them, with jitter.

        The code is counted through its turns, so a code that has rotated
        once samples one clock period later.
        """
        frontend = self.frontend
        periods = np.asarray(period, dtype=float)
        nominal = (periods[..., None] * frontend.clock_period + frontend.edge_unwrapped(code)
                   + frontend.ui * np.arange(SLICES) + frontend.skew)
        return nominal + frontend.rj_rms * gaussian(self.seed, JITTER_STREAM, sample_numbers(period))

    def sample(self, period, code):
        """Times, decided values and thermometers of the four slices in one or more clock periods."""
        frontend = self.frontend
        times = self.sample_times(period, code)
        values = ctle_output(frontend, self.transmitter, times.ravel()).reshape(times.shape)
        values = (values + np.sign(values) * (frontend.pedestal + frontend.kickback)
                  + frontend.noise_rms * gaussian(self.seed, NOISE_STREAM, sample_numbers(period)))
        above = values[..., None] > frontend.thresholds
        codes = np.sum(above * (1 << np.arange(COMPARATORS)), axis=-1)
        return times, values, codes.tolist()
