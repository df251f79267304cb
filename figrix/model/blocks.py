import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from figrix import measure, picode, prbs, spicedata, tx
from figrix.model import budget
from figrix.model.eye import mm_lock_phase
from figrix.netlist import missing_subckts

ROOT = Path(__file__).resolve().parent.parent.parent
UI = 500e-12
PERIOD = 4 * UI
T_LAUNCH = 2e-9  # bit n leaves the transmitter at T_LAUNCH + n UI
CELLS = ["rx_pad", "rx_termination", "rx_ctle", "rx_track_hold", "flash_slice",
         "phase_interpolator", "clock_buffer"]
TX_COMMON_MODE = 0.9
CTLE_COMMON_MODE = 1.2  # held at the ladder centre by the CTLE's common-mode feedback
IDEAL_THRESHOLDS = [(j - 3) * 0.1 for j in range(7)]
WORD = 32 * UI

# Decks run at reltol=1e-3 after the header's 1e-4. In the lane deck this moved clock edges
# by 2.2 ps and the sampled eye by 1.8 mV. The looser abstol and vntol on top moved the clocked
# pulse's cursors by at most 0.2 mV at tt against reltol=1e-3 alone.
TOLERANCE_OPTIONS = ".options reltol=1e-3 abstol=1e-10 vntol=1e-5"

# Device bypass keeps a transistor's last evaluation while its terminal voltages stay within
# the tolerances above. It takes a third to a half off the pulse runs and moves their cursors
# by at most 0.4 mV. The phase deck runs without it, because at ff it moved the clock edges by
# 1.7 ps, and the loop on the model settles on another lock for a shift of 1 ps.
BYPASS_OPTION = ".options bypass=1"

# With the extracted slice the first direct Newton attempt at the operating point of the lane
# and of the slice deck overshoots into voltages where the kit's resistor expressions overflow,
# and ngspice prints an error. Gmin stepping from the start reaches the operating point without it.
OPERATING_POINT_OPTIONS = ".options noopiter"


class BlockError(RuntimeError):
    pass


# RUN SET-UP

def prepare_run_folder(workdir, includes, netlist, error):
    """Write the folder's .spiceinit and check that every include and every cell is there."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    for path in includes:
        if not path.exists():
            raise error(f"missing file {path}")
    missing = missing_subckts(netlist, CELLS)
    if missing:
        raise error(f"the corner's netlist {netlist} lacks " + ", ".join(missing))


@dataclass
class Bench:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    temperature: float = 27.0
    includes: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
        bench = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                    float(os.environ["SIGNOFF_VDD"]))
        bench.temperature = header_temperature(bench.header.read_text())
        return bench

    def prepare(self):
        self.includes = [self.header, self.netlist, ROOT / "channel" / "channel.spice"]
        prepare_run_folder(self.workdir, self.includes, self.netlist, BlockError)

    def deck(self, title, body, klu=True, bypass=True, options=None):
        lines = [f"* figrix model {title}"]
        lines += [f".include {path}" for path in self.includes]
        lines.append(TOLERANCE_OPTIONS)
        if bypass:
            lines.append(BYPASS_OPTION)
        if klu:
            lines.append(".options klu")
        if options:
            lines.append(options)
        return "\n".join(lines) + "\n" + body + "\n.end\n"


def header_temperature(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise BlockError("the corner header has no .temp line")


def run_decks(bench, decks, jobs=2):
    """Run named decks, at most jobs at once, and return each one's ngspice CPU seconds."""
    pending = list(decks.items())
    running = {}
    cpu = {}
    failures = []
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            deck = bench.workdir / f"{name}.sp"
            deck.write_text(text)
            log = bench.workdir / f"{name}.log"
            process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=bench.workdir,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                       stderr=subprocess.DEVNULL)
            running[process.pid] = (name, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log = running.pop(pid)
        cpu[name] = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        problem = log_problem(log.read_text(errors="replace") if log.exists() else None)
        if code != 0:
            failures.append(f"{name} (exit {code})")
        elif problem:
            failures.append(f"{name} ({problem})")
    if failures:
        raise BlockError("ngspice failed on " + ", ".join(failures) + f"; logs in {bench.workdir}")
    return cpu


def log_problem(text):
    if text is None:
        return "no log"
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        # a stop condition ends the analysis with a message of its own, and resume carries on
        if line.startswith("doAnalyses:") and (line.endswith("pause requested")
                                                or (index and "condition met: stop" in lines[index - 1])):
            continue
        for bad in ("Error:", "error:", "Timestep too small", "doAnalyses:", "simulation(s) aborted"):
            if bad in line:
                return f"log reports '{line[:80]}'"
    return None


# BENCH SOURCES

def supply_lines(en_afe="{vdd}", en_clk="{vdd}"):
    return "\n".join([
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iibias vdd ibias 20u",
        "vrefp refp_s 0 1.4",
        "rrefp refp_s refp 5",
        "vrefn refn_s 0 1.0",
        "rrefn refn_s refn 5",
        f"ven_afe en_afe_s 0 {en_afe}",
        "ren_afe en_afe_s en_afe 1k",
        f"ven_clk en_clk_s 0 {en_clk}",
        "ren_clk en_clk_s en_clk 1k",
    ])


def phase_lines(first_edge):
    """Four bench sampling phases ck0..ck3 through 50 ohm, ck[k] rising at first_edge + k UI.

    A phase that is high at t = 0 starts high, so that one track-and-hold is in track at the
    operating point. With all four in hold, their floating hold nodes let ngspice settle on
    an operating point with the CTLE outputs several volts outside the rails.
    """
    lines = []
    for k in range(4):
        start = (first_edge + k * UI) % PERIOD
        if start > PERIOD / 2:
            source = f"pulse({{vdd}} 0 {start - PERIOD / 2:.5e} 100p 100p 900p 2n)"
        else:
            source = f"pulse(0 {{vdd}} {start:.5e} 100p 100p 900p 2n)"
        lines.append(f"vck{k} ck{k}_s 0 {source}")
        lines.append(f"rck{k} ck{k}_s ck{k} 50")
    return "\n".join(lines)


def bench_clock_lines():
    """Bench I and Q clocks for the interpolators, as the lane drives them once they run.

    Every clock starts high and falls first at its own steady falling edge, so that both
    inputs of each interpolator pair are high at the operating point. Started low, the pairs'
    tails kicked vbn up by about 20 mV as the clocks began, and its slow recovery held the
    clock edges up to 6 ps off their steady values through the whole phase run.
    """
    lines = []
    for name, delay in (("cki_p", 0.0), ("cki_n", 1e-9), ("ckq_p", 0.5e-9), ("ckq_n", 1.5e-9)):
        fall = (delay + 1e-9 + PERIOD / 2) % PERIOD
        lines.append(f"v{name} {name}_s 0 pulse({{vdd}} 0 {fall:.4e} 100p 100p 900p 2n)")
        lines.append(f"r{name} {name}_s {name} 50")
    return "\n".join(lines)


def code_pwl_lines(codes, dwell, start=0.0):
    """Interpolator code lines through 1 kohm, stepping to the next code at start + i dwell; Q runs 32 ahead."""
    lines = []
    for side, offset in (("i", 0), ("q", 32)):
        tables = [picode.code_to_lines((code + offset) % 128) for code in codes]
        nets = [f"pi_quad_{side}0", f"pi_quad_{side}1"] + [f"pi_weight_{side}{i}" for i in range(31)]
        for index, net in enumerate(nets):
            levels = [(table[0], table[1], *table[2])[index] for table in tables]
            points = [(0.0, levels[0])]
            for step in range(1, len(codes)):
                if levels[step] != levels[step - 1]:
                    points.append((start + step * dwell, levels[step - 1]))
                    points.append((start + step * dwell + 50e-12, levels[step]))
            pairs = " ".join(f"{t:.5e} {'{vdd}' if level else 0}" for t, level in points)
            lines.append(f"v{net} {net}_s 0 pwl({pairs})")
            lines.append(f"r{net} {net}_s {net} 1k")
    return "\n".join(lines)


def tx_lines(bits, t_stop):
    legs = tx.tx_pwl(bits, ui=UI, edge_20_80=60e-12, v_cm=TX_COMMON_MODE, v_swing_diff_pp=2.0,
                     t_start=T_LAUNCH, t_stop=t_stop)
    lines = []
    for name, points in zip(("txp", "txn"), legs):
        pairs = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
        lines.append(f"v{name} {name}_s 0 pwl({pairs})")
        lines.append(f"r{name} {name}_s {name} 50")
    lines.append("xch txp txn rxp rxn 0 channel")
    return "\n".join(lines)


def front_lines(pads=True):
    """Pads, termination and CTLE with its wire, as rx_afe places them."""
    lines = ["xpadp rxp vdd vss rx_pad", "xpadn rxn vdd vss rx_pad"] if pads else []
    return "\n".join(lines + [
        "xterm rxp rxn vdd vss rx_termination",
        "xctle rxp rxn ctlep ctlen refp refn ibias vbn en_afe vdd vss rx_ctle",
        "cwctlep ctlep vss 25f",
        "cwctlen ctlen vss 25f",
    ])


def slice_lines(k):
    """Flash slice k behind its track-and-hold, with the logic's flip-flop inputs on its latches."""
    outputs = " ".join(f"d{k}_{j}" for j in range(7))
    lines = [f"xsl{k} s{k}p s{k}n refp refn ckc{k} {outputs} vdd vss flash_slice"]
    lines += [f"cld{k}_{j} d{k}_{j} 0 8f" for j in range(7)]
    return "\n".join(lines)


# The four slices in the pulse deck are stood in for by their input and clock load, because a
# slice's comparators fire while its hold capacitor is cut off from the CTLE and cost most of
# the run's time. Seven input devices of 2 um by 0.6 um per side, with their wire.
SLICE_INPUT_LOAD = "60f"
SLICE_CLOCK_LOAD = "80f"


def track_hold_lines(present=(0, 1, 2, 3)):
    lines = []
    for k in present:
        previous = (k - 1) % 4
        lines.append(f"xth{k} ctlep ctlen s{k}p s{k}n ck{previous} ck{k} en_afe en_clk ckc{k} vdd vss "
                     f"rx_track_hold")
        lines.append(f"cslp{k} s{k}p vss {SLICE_INPUT_LOAD}")
        lines.append(f"csln{k} s{k}n vss {SLICE_INPUT_LOAD}")
        lines.append(f"cslc{k} ckc{k} vss {SLICE_CLOCK_LOAD}")
    return "\n".join(lines)


def wrdata_control(filename, vectors, analysis):
    names = " ".join(vectors)
    return f"""
.save {names}
.control
{analysis}
set wr_singlescale
set wr_vecnames
wrdata {filename} {names}
.endc
"""


def read_table(bench, filename, names):
    path = bench.workdir / filename
    if not path.exists():
        raise BlockError(f"ngspice wrote no {filename}")
    data = spicedata.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise BlockError(f"{filename} lacks {', '.join(missing)}")
    return data


# PULSE RESPONSE

FLIPPED_BIT = 4  # history ahead of the flipped bit
PULSE_SPAN_UI = 30  # pulse kept after the flipped bit's launch
CLOCKED_SPAN_UI = 12  # the track-and-holds' charge sharing has died out well before this
CLOCK_EDGE_DELAY = 50e-12  # bench phase start to its 50 % point
PULSE_MARGIN = 10e-12  # kept past the span, so that rounding never shortens it


def pulse_patterns(span_ui=PULSE_SPAN_UI):
    """Two PRBS7 patterns that differ in bit FLIPPED_BIT only: (pattern with a one, with a zero)."""
    bits = prbs.prbs7(FLIPPED_BIT + span_ui)
    one = bits.copy()
    zero = bits.copy()
    one[FLIPPED_BIT] = 1
    zero[FLIPPED_BIT] = 0
    return one, zero


def pulse_stop(span_ui=PULSE_SPAN_UI):
    return T_LAUNCH + (FLIPPED_BIT + span_ui) * UI + 2 * PULSE_MARGIN


def static_track_lines():
    """Track-and-hold 0 held in track, with no clock edges."""
    return "\n".join(["vckhigh ckhigh 0 {vdd}", "rckhigh ckhigh ck3 50",
                      "vcklow cklow 0 0", "rcklow0 cklow ck0 50", "rcklow1 cklow ck1 50",
                      "rcklow2 cklow ck2 50"])


def pulse_deck(bench, bits, name, sample_phase=None, span_ui=PULSE_SPAN_UI):
    """CTLE output for one pattern. The four track-and-holds sample at sample_phase after each
    launch, or, when sample_phase is None, track-and-hold 0 alone stands still in track.

    The three others are left out of the still deck, because held still they cost ngspice
    three times the whole rest of the run, and an open switch loads the CTLE with a few fF.
    """
    t_stop = pulse_stop(span_ui)
    if sample_phase is None:
        loads = [track_hold_lines(present=(0,)), static_track_lines()]
    else:
        loads = [track_hold_lines(), phase_lines(T_LAUNCH + sample_phase - CLOCK_EDGE_DELAY)]
    body = "\n".join([tx_lines(bits, t_stop), front_lines(), *loads, supply_lines()])
    body += wrdata_control(f"{name}.txt", ["v(ctlep)", "v(ctlen)"], f"tran 20p {t_stop:.5e}")
    return bench.deck(f"pulse response, {name}", body)


def pulse_from_runs(time_one, diff_one, time_zero, diff_zero, t_flip, span, step=1e-12):
    """Half the difference of the two runs, on a grid from the flipped bit's launch.

    Returns (grid relative to the launch, h in volts).
    """
    for label, time, diff in (("first", time_one, diff_one), ("second", time_zero, diff_zero)):
        if time is None or diff is None or len(time) < 2 or len(time) != len(diff):
            raise BlockError(f"{label} pulse run is missing or garbled")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))):
            raise BlockError(f"{label} pulse run holds a value that is not finite")
        if np.any(np.diff(time) < 0):
            raise BlockError(f"{label} pulse run's time is not increasing")
        if time[-1] < t_flip + span:
            raise BlockError(f"{label} pulse run ends at {time[-1]:g} s, before {t_flip + span:g} s")
    grid = step * np.arange(int(round(span / step)) + 1)
    one = np.interp(t_flip + grid, time_one, diff_one)
    zero = np.interp(t_flip + grid, time_zero, diff_zero)
    return grid, (one - zero) / 2


def clocked_correction(grid, smooth, clocked, phase, ui=UI):
    """Pulse with the clocked track-and-holds' effect carried as a constant per cursor.

    The clocked run's charge sharing moves with the sampling clocks, so it is taken at the
    sampling instants phase + k UI, where the clocked run was sampled, and added to the smooth
    pulse over the UI centred on each instant. The smooth pulse keeps its shape when the model
    samples at another phase. A clocked pulse shorter than the smooth one leaves the cursors past
    its end as the smooth pulse has them.
    """
    grid = np.asarray(grid, dtype=float)
    smooth = np.asarray(smooth, dtype=float)
    clocked = np.asarray(clocked, dtype=float)
    if grid.shape != smooth.shape or grid.size < 2 or clocked.ndim != 1 or not 2 <= clocked.size <= grid.size:
        raise BlockError("the smooth pulse and the start of the clocked one must share one grid")
    clocked = np.concatenate([clocked, smooth[clocked.size:]])
    if not 0 <= phase < grid[-1]:
        raise BlockError(f"sampling phase {phase:g} s lies outside the pulse")
    nearest = np.floor((grid - phase) / ui + 0.5).astype(int)
    instants = phase + ui * nearest
    inside = (instants >= grid[0]) & (instants <= grid[-1])
    correction = np.zeros_like(grid)
    correction[inside] = (np.interp(instants[inside], grid, clocked)
                          - np.interp(instants[inside], grid, smooth))
    cursors = np.arange(int(np.ceil((grid[0] - phase) / ui)), int(np.floor((grid[-1] - phase) / ui)) + 1)
    steps = np.interp(phase + ui * cursors, grid, clocked) - np.interp(phase + ui * cursors, grid, smooth)
    return smooth + correction, dict(zip(cursors.tolist(), steps.tolist()))


def pulse_decks(bench, label, sample_phase, span_ui=PULSE_SPAN_UI):
    one, zero = pulse_patterns(span_ui)
    return {f"{label}_one": pulse_deck(bench, one, f"{label}_one", sample_phase, span_ui),
            f"{label}_zero": pulse_deck(bench, zero, f"{label}_zero", sample_phase, span_ui)}


def check_rails(data, names, vdd, margin=0.3):
    """Reject a run whose nodes leave the supply rails by more than margin."""
    for name in names:
        low, high = float(np.min(data[name])), float(np.max(data[name]))
        if low < -margin or high > vdd + margin:
            raise BlockError(f"{name} spans {low:.2f} to {high:.2f} V, outside the rails: "
                             "the run settled on a false operating point")


def read_pulse(bench, label, span_ui=PULSE_SPAN_UI):
    """(grid, h, CTLE offset) from the two runs of one pulse measurement."""
    columns = ["v(ctlep)", "v(ctlen)"]
    runs = [read_table(bench, f"{label}_{which}.txt", columns) for which in ("one", "zero")]
    for run in runs:
        check_rails(run, columns, bench.vdd)
    diffs = [(run["time"], run["v(ctlep)"] - run["v(ctlen)"]) for run in runs]
    t_flip = T_LAUNCH + FLIPPED_BIT * UI
    grid, h = pulse_from_runs(*diffs[0], *diffs[1], t_flip, span_ui * UI + PULSE_MARGIN)
    return grid, h, ctle_offset(*diffs[0])


def ctle_offset(time, diff):
    before = (time > 0.2e-9) & (time < T_LAUNCH)
    if np.count_nonzero(before) < 3:
        raise BlockError("too few points before the first bit to read the CTLE offset")
    return float(np.median(diff[before]))


# INTERPOLATOR PHASE

PHASE_CODES = [0, 32, 64]
PHASE_DWELL = 6.5e-9  # each code's stretch; the last edge is read, and the one before it must agree
PHASE_START = 4.5e-9  # start-up of the clocks on the first code, ahead of its stretch

# The phase deck goes straight to source stepping for its operating point. Dynamic gmin
# stepping took 1,200 Newton iterations (8 CPU-s) at ff and gave the same node voltages within
# 1.2 mV at every corner. Source stepping warns of a singular matrix at the CTLE's vcm on its
# first, unpowered step, and then converges.
PHASE_OPERATING_POINT = ".options noopiter gminsteps=0"


def phase_windows(count, dwell=PHASE_DWELL):
    return [(PHASE_START + index * dwell, PHASE_START + (index + 1) * dwell) for index in range(count)]


def phase_deck(bench, codes=PHASE_CODES, dwell=PHASE_DWELL):
    t_stop = PHASE_START + len(codes) * dwell
    weights = " ".join(f"pi_weight_i{i}" for i in range(31))
    weights_q = " ".join(f"pi_weight_q{i}" for i in range(31))
    lines = [bench_clock_lines(), code_pwl_lines(codes, dwell, PHASE_START), supply_lines(),
             f"xpii cki_p cki_n ckq_p ckq_n pi_quad_i0 pi_quad_i1 {weights} pii_p pii_n vbn vdd vss "
             "phase_interpolator",
             f"xpiq cki_p cki_n ckq_p ckq_n pi_quad_q0 pi_quad_q1 {weights_q} piq_p piq_n vbn vdd vss "
             "phase_interpolator",
             "xcbi pii_p pii_n ck0 ck2 vbn vdd vss clock_buffer",
             "xcbq piq_p piq_n ck1 ck3 vbn vdd vss clock_buffer",
             "xctle rxp rxn ctlex ctlexn refp refn ibias vbn en_afe vdd vss rx_ctle",
             "vrxp rxp 0 1.1", "vrxn rxn 0 1.1",
             f"vin ctlep_s 0 {CTLE_COMMON_MODE}", "rin ctlep_s ctlep 300",
             f"vinn ctlen_s 0 {CTLE_COMMON_MODE}", "rinn ctlen_s ctlen 300",
             track_hold_lines()]
    lines += [f"cwck{k} ck{k} vss 30f\nclck{k} ck{k} 0 10f" for k in range(4)]
    body = "\n".join(lines)
    vectors = ["v(cki_p)"] + [f"v(ck{k})" for k in range(4)]
    body += wrdata_control("phase.txt", vectors, f"tran 20p {t_stop:.5e}")
    return bench.deck("interpolator phase", body, bypass=False, options=PHASE_OPERATING_POINT)


# SLICE: WAKE-UP, THRESHOLDS, PEDESTAL AND KICKBACK

EN_AFE_TIME = 1e-9
EN_CLK_TIME = EN_AFE_TIME + 2 * WORD  # the sequencer's two words
WAKE_INPUT = 0.5  # V differential at the bench source, about +150 mV at the slice
SEARCH_START = 50e-9  # first sampling edge of the threshold search
SEARCH_STEPS = 5
SETTLE_STEPS = 1  # periods at each comparator's first level ahead of its search, never read
SEARCH_HALF_WIDTH = 0.25  # V at the bench source, about 75 mV at the slice
READ_DELAY = 0.9e-9  # sampling edge to latch read, past the slowest resolve
ALTER_LEAD = 1.1e-9  # input change ahead of the sampling edge, in the slice's hold phase
INPUT_COMMON_MODE = 1.1  # termination centre tap


def slice_stop():
    return SEARCH_START + (7 * (SETTLE_STEPS + SEARCH_STEPS) - 1) * PERIOD + READ_DELAY + 0.2e-9


def search_edge_rows():
    """Indices of the searched edges among the search stretch's sampling edges, comparator 0 first."""
    per = SETTLE_STEPS + SEARCH_STEPS
    return np.array([j * per + SETTLE_STEPS + step for j in range(7) for step in range(SEARCH_STEPS)])


def slice_deck(bench):
    """CTLE, track-and-hold 0 and flash slice 0 from idle: en_afe, en_clk two words later, the
    wake-up input held, then a binary search for each threshold at the source, decided in hold.

    The pads are left out: with a DC source at the pin, the kit's ESD diode model stops
    ngspice's time step within a few ns. The diodes are reverse biased and carry no signal
    current here, and the deck starts from the termination.
    """
    t_stop = slice_stop()
    half = WAKE_INPUT / 2
    lines = [
        f"vinp inp_s 0 dc {INPUT_COMMON_MODE + half}", "rinp inp_s rxp 50",
        f"vinn inn_s 0 dc {INPUT_COMMON_MODE - half}", "rinn inn_s rxn 50",
        front_lines(pads=False),
        "xth0 ctlep ctlen s0p s0n ck3 ck0 en_afe en_clk ckc0 vdd vss rx_track_hold",
        slice_lines(0),
        phase_lines(-CLOCK_EDGE_DELAY),
        "cwck0 ck0 vss 30f", "cwck3 ck3 vss 30f",
        supply_lines(en_afe=f"pwl(0 0 {EN_AFE_TIME:.4e} 0 {EN_AFE_TIME + 100e-12:.4e} {{vdd}})",
                     en_clk=f"pwl(0 0 {EN_CLK_TIME:.4e} 0 {EN_CLK_TIME + 100e-12:.4e} {{vdd}})"),
    ]
    vectors = (["v(ctlep)", "v(ctlen)", "v(s0p)", "v(s0n)", "v(ck0)", "v(ck3)", "v(ckc0)", "v(en_afe)", "v(vdd)"]
               + [f"v(d0_{j})" for j in range(7)])
    names = " ".join(vectors)
    control = f"""
.save {names}
.control
let gain = 0
stop when time > {SEARCH_START - ALTER_LEAD - 0.1e-9:.4e}
tran 20p {t_stop:.4e}
let last = length(time) - 1
let gain = (v(ctlep)[last] - v(ctlen)[last]) / {WAKE_INPUT}
echo "wake_gain = $&gain"
let edge = {SEARCH_START:.4e}
foreach j 0 1 2 3 4 5 6
  let centre = ($j - 3) * 0.1 / gain
  let lo = centre - {SEARCH_HALF_WIDTH}
  let hi = centre + {SEARCH_HALF_WIDTH}
  let vp = {INPUT_COMMON_MODE} + centre / 2
  let vn = {INPUT_COMMON_MODE} - centre / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let edge = edge + {SETTLE_STEPS * PERIOD:.4e}
  repeat {SEARCH_STEPS}
    let mid = (lo + hi) / 2
    let vp = {INPUT_COMMON_MODE} + mid / 2
    let vn = {INPUT_COMMON_MODE} - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let tread = edge + {READ_DELAY + 0.1e-9:.4e}
    delete all
    stop when time > $&tread
    resume
    let last = length(time) - 1
    let q = v(d0_$j)[last] / v(vdd)[last]
    if q > 0.5
      let hi = mid
    else
      let lo = mid
    end
    let edge = edge + {PERIOD:.4e}
  end
end
set wr_singlescale
set wr_vecnames
wrdata slice.txt {names}
.endc
"""
    return bench.deck("wake-up and thresholds of slice 0", "\n".join(lines) + control,
                      options=OPERATING_POINT_OPTIONS)


def sampled_values(time, value, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise BlockError("a sampling instant lies outside the run")
    return np.interp(instants, time, value)


def search_thresholds(levels, decisions, steps=SEARCH_STEPS, saturation=3e-3, hysteresis=5e-3):
    """Thresholds from a search that took steps decisions per comparator, comparator 0 first.

    Each threshold is the midpoint between the highest level decided low and the lowest
    level decided high for its comparator. The two may cross by up to hysteresis, because
    the kickback left on the hold capacitor depends on the decision before, and then the
    midpoint of the crossing is taken. A comparator that decided one way throughout,
    while the CTLE output stood still within saturation over the last three levels, has its
    threshold beyond the CTLE's swing: it is given as the outermost level reached and listed.
    Returns (thresholds, comparators beyond the swing, largest crossing).
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != decisions.shape or levels.size != 7 * steps:
        raise BlockError(f"the search needs {7 * steps} levels and decisions, got {levels.size} "
                         f"and {decisions.size}")
    if not np.all(np.isfinite(levels)) or not np.all((decisions == 0) | (decisions == 1)):
        raise BlockError("search levels must be finite and decisions 0 or 1")
    thresholds = []
    beyond = []
    crossing = 0.0
    for j in range(7):
        level = levels[j * steps:(j + 1) * steps]
        high = decisions[j * steps:(j + 1) * steps] == 1
        if high.all() or not high.any():
            side = "high" if high.all() else "low"
            if np.ptp(level[-3:]) > saturation:
                raise BlockError(f"comparator {j} decided {side} over its whole search window")
            thresholds.append(level.min() if high.all() else level.max())
            beyond.append(j)
            continue
        below, above = level[~high].max(), level[high].min()
        if below - above > hysteresis:
            raise BlockError(f"comparator {j} decided high at {1e3 * above:.1f} mV and low at "
                             f"{1e3 * below:.1f} mV")
        crossing = max(crossing, below - above)
        thresholds.append((below + above) / 2)
    if np.any(np.diff(thresholds) <= 0):
        raise BlockError("measured thresholds do not ascend")
    return np.array(thresholds), beyond, crossing


def odd_part(values, signs):
    """Median of a term taken with the sign of the sample it was added to."""
    values = np.asarray(values, dtype=float)
    signs = np.sign(np.asarray(signs, dtype=float))
    keep = signs != 0
    if not np.any(keep):
        raise BlockError("no nonzero sample to take a sign from")
    return float(np.median(values[keep] * signs[keep]))


def measure_slice(bench, data):
    """Wake-up time, thresholds at the CTLE output, pedestal and kickback from the slice run."""
    from figrix import wakeup

    t = data["time"]
    check_rails(data, ["v(ctlep)", "v(ctlen)", "v(s0p)", "v(s0n)"], bench.vdd)
    if t[-1] < slice_stop() - 0.3e-9:
        raise BlockError(f"the slice run stopped at {1e9 * t[-1]:.1f} ns")
    half = bench.vdd / 2
    edges = measure.rising_edges(t, data["v(ck0)"], half)
    ctle = data["v(ctlep)"] - data["v(ctlen)"]
    held = data["v(s0p)"] - data["v(s0n)"]

    # wake-up, from the captures before the search moves the input
    captures = measure.rising_edges(t, data["v(ck3)"], half)
    quiet = captures[captures < SEARCH_START - ALTER_LEAD]
    bits = [data[f"v(d0_{j})"] for j in range(7)]
    times, codes = wakeup.captured_codes(t, bits, data["v(ck3)"], half)
    keep = times < SEARCH_START - ALTER_LEAD
    if len(quiet) != np.count_nonzero(keep):
        raise BlockError("capture edges and codes disagree in the wake-up stretch")
    try:
        valid, code = wakeup.valid_from(times[keep], [c for c, k in zip(codes, keep) if k], EN_CLK_TIME)
    except wakeup.WakeupError as error:
        raise BlockError(f"wake-up: {error}") from None
    if sum(code) in (0, 7):
        raise BlockError(f"wake-up settles at code {code}, at a rail of the slice")

    # threshold search
    stretch = edges[edges > SEARCH_START - 0.2e-9][:7 * (SETTLE_STEPS + SEARCH_STEPS)]
    if stretch.size != 7 * (SETTLE_STEPS + SEARCH_STEPS):
        raise BlockError(f"the search has {stretch.size} sampling edges, short of "
                         f"{7 * (SETTLE_STEPS + SEARCH_STEPS)}")
    search = stretch[search_edge_rows()]
    levels = sampled_values(t, ctle, search)
    decisions = np.zeros(search.size, dtype=int)
    for j in range(7):
        rows = slice(j * SEARCH_STEPS, (j + 1) * SEARCH_STEPS)
        decisions[rows] = sampled_values(t, data[f"v(d0_{j})"], search[rows] + READ_DELAY) > half
    thresholds, beyond, crossing = search_thresholds(levels, decisions)

    # held-value terms, as seen by the comparators
    before = sampled_values(t, held, search + 60e-12)
    after = sampled_values(t, held, search + READ_DELAY)
    return {
        "wakeup_s": valid - EN_AFE_TIME,
        "wake_code": code,
        "thresholds": thresholds,
        "beyond_swing": beyond,
        "hysteresis": crossing,
        "levels": levels,
        "decisions": decisions,
        "pedestal": odd_part(before - levels, levels),
        "kickback": odd_part(after - before, levels),
    }


def read_slice(bench):
    names = (["v(ctlep)", "v(ctlen)", "v(s0p)", "v(s0n)", "v(ck0)", "v(ck3)"]
             + [f"v(d0_{j})" for j in range(7)])
    return measure_slice(bench, read_table(bench, "slice.txt", names))


def edge_times_by_window(edges, windows, period=PERIOD, settle_limit=12e-12):
    """The last edge in each (start, end) window, modulo period, with its move from the edge before.

    A move above settle_limit means the clocks had not settled on the window's code.
    """
    edges = np.asarray(edges, dtype=float)
    result = []
    for start, end in windows:
        inside = edges[(edges >= start) & (edges < end)]
        if inside.size < 2:
            raise BlockError(f"fewer than two edges between {1e9 * start:.1f} and {1e9 * end:.1f} ns")
        move = ((inside[-1] - inside[-2]) - period + period / 2) % period - period / 2
        if abs(move) > settle_limit:
            raise BlockError(f"edges still move by {1e12 * move:.1f} ps at the end of the window "
                             f"from {1e9 * start:.1f} ns")
        result.append(inside[-1] % period)
    return np.array(result)


def edge_moves(edges, windows, period=PERIOD):
    moves = []
    for start, end in windows:
        inside = np.asarray(edges)[(np.asarray(edges) >= start) & (np.asarray(edges) < end)]
        moves.append(float(wrapped(inside[-1] - inside[-2] - period, period)))
    return np.array(moves)


def wrapped(value, period=PERIOD):
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def measure_phase(bench, data, codes=PHASE_CODES, dwell=PHASE_DWELL):
    """ck[0] edge per code, each phase's skew against ck[0] + k UI, and ck[0]'s duty cycle."""
    t = data["time"]
    half = bench.vdd / 2
    windows = phase_windows(len(codes), dwell)
    edges = [edge_times_by_window(measure.rising_edges(t, data[f"v(ck{k})"], half), windows)
             for k in range(4)]
    skews = [wrapped(edges[k] - edges[0] - k * UI) for k in range(4)]
    falls = measure.rising_edges(t, -data["v(ck0)"], -half)
    last = windows[-1]
    rises = measure.rising_edges(t, data["v(ck0)"], half)
    rises = rises[(rises >= last[0]) & (rises < last[1])]
    falls = falls[falls > rises[-2]]
    if falls.size == 0:
        raise BlockError("ck0 has no falling edge after its last rise but one")
    duty = (falls[0] - rises[-2]) / PERIOD
    reference = measure.rising_edges(t, data["v(cki_p)"], half)
    return {
        "codes": list(codes),
        "ck0_edge": edges[0],
        "skew": np.array([float(np.mean(skew)) for skew in skews]),
        "skew_spread": np.array([float(np.ptp(skew)) for skew in skews]),
        "duty": float(duty),
        "settle": np.array([edge_moves(measure.rising_edges(t, data["v(ck0)"], half), windows)]),
        "reference_edge": float(reference[-1] % PERIOD),
    }


def read_phase(bench):
    data = read_table(bench, "phase.txt", ["v(cki_p)"] + [f"v(ck{k})" for k in range(4)])
    return measure_phase(bench, data)


# CTLE NOISE

NOISE_START = 1e6
NOISE_STOP = 20e9


def noise_deck(bench):
    """Output noise of the CTLE, differential, with the bench transmitter's resistors, the
    channel and pads ahead of it and one track-and-hold in track. KLU is left out because
    it breaks .noise."""
    lines = ["vtxp txp_s 0 dc 0.9 ac 1", "rtxp txp_s txp 50", "vtxn txn_s 0 dc 0.9", "rtxn txn_s txn 50",
             "xch txp txn rxp rxn 0 channel", front_lines(), track_hold_lines(), static_track_lines(),
             supply_lines()]
    control = f"""
.control
noise v(ctlep,ctlen) vtxp dec 40 {NOISE_START:.3e} {NOISE_STOP:.3e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
"""
    return bench.deck("CTLE output noise", "\n".join(lines) + control, klu=False)


def integrated_noise(frequency, density):
    """RMS of a noise density in V/sqrt(Hz) over its frequency points, by the trapezoid rule on power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BlockError("noise spectrum is missing or garbled")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BlockError("noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BlockError("noise spectrum must have rising frequencies and no negative density")
    power = density ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def read_noise(bench):
    data = read_table(bench, "noise.txt", ["onoise_spectrum"])
    if "frequency" not in data:
        raise BlockError("noise.txt has no frequency column")
    return integrated_noise(data["frequency"], data["onoise_spectrum"])


# ALL BLOCKS OF THE MODEL

def measure_front_end(bench, log=print):
    cpu = {}
    cpu.update(run_decks(bench, pulse_decks(bench, "pulse_static", None)))
    grid, smooth, _ = read_pulse(bench, "pulse_static")
    bench_phase = mm_lock_phase(grid, smooth)
    log(f"# smooth pulse: peak {1e3 * smooth.max():.1f} mV, lock phase {1e12 * bench_phase:.0f} ps after "
        "launch; the clocked runs sample there")

    decks = {"phase": phase_deck(bench), "slice": slice_deck(bench),
             **pulse_decks(bench, "pulse_clocked", bench_phase % PERIOD, CLOCKED_SPAN_UI),
             "noise": noise_deck(bench)}
    cpu.update(run_decks(bench, decks))

    _, clocked, offset = read_pulse(bench, "pulse_clocked", CLOCKED_SPAN_UI)
    h, steps = clocked_correction(grid, smooth, clocked, bench_phase)
    return {
        "grid": grid, "h": h, "smooth": smooth, "clocked": clocked, "steps": steps,
        "bench_phase": bench_phase, "offset": offset,
        "phase": read_phase(bench), "slice": read_slice(bench),
        "ctle_noise": read_noise(bench), "cpu": cpu,
    }


def frontend_parameters(bench, measured, noise_rms, bench_name="model", script="benches/model.py"):
    """The front-end file's contents, from measure_front_end's results."""
    phase = measured["phase"]
    thresholds = [float(value) for value in measured["slice"]["thresholds"]]
    return {
        "generated_by": f"bench {bench_name} at corner {bench.corner} ({script})",
        "corner": bench.corner,
        "ui_s": UI,
        "pulse": {"t0_s": 0.0, "dt_s": float(measured["grid"][1] - measured["grid"][0]),
                  "h_v": [round(float(value), 7) for value in measured["h"]]},
        "v_offset_v": measured["offset"],
        "thresholds_v": [thresholds] * 4,
        "noise_rms_v": noise_rms,
        # both act on the held sample before the comparators decide, so the thresholds measured
        # behind the track-and-hold already hold them
        "pedestal_v": 0.0,
        "kickback_v": 0.0,
        "phase": {"codes": phase["codes"], "ck0_edge_s": [float(edge) for edge in phase["ck0_edge"]]},
        "skew_s": [float(value) for value in phase["skew"]],
        "rj_rms_s": budget.RANDOM_JITTER,
        "wakeup_ns": 1e9 * measured["slice"]["wakeup_s"],
        "cm_wait_ns": 1e9 * budget.CM_WAIT,
        "offset_ppm": budget.OFFSET_PPM,
    }
