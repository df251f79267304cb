import dataclasses
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from figrix import measure, picode, prbs, spicedata, tx
from figrix.model import frontend, training
from figrix.model.blocks import CELLS, OPERATING_POINT_OPTIONS, bench_clock_lines, prepare_run_folder

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
PERIOD = 4 * UI
PREAMBLE_BITS = 12
COMPARED_BITS = 127
TRAILING_BITS = 4  # the last compared bit's pre-cursor sample and the replay's held last line
TAIL_UI = 8  # channel delay, the capture edge and the replay of the last compared sample
LSB = 0.1
TX_COMMON_MODE = 0.9
T_START = 2e-9
CAP_LIMIT_MV = 5.0

# The header sets reltol=1e-4 for the block benches. The lane decks run at 1e-3 with
# a 12 ps largest step. At 1e-3 the step sits at its largest most of the time, and a
# 20 ps step moved the sampled CTLE values by 2.8 mV against 1e-4 (benches/lane_tolerance.py).
# Device bypass is left off, because at ff it held the clock buffers at their start-up
# balance point for 48 ns.
LANE_OPTIONS = "reltol=1e-3"
LANE_STEP = "12p"


class LaneError(RuntimeError):
    pass


@dataclass
class Setup:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    includes: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise LaneError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_VDD"]))

    def prepare(self):
        self.includes = [self.header, self.netlist, ROOT / "spice" / "rx_afe.spice",
                         ROOT / "channel" / "channel.spice"]
        prepare_run_folder(self.workdir, self.includes, self.netlist, LaneError)

    def include_lines(self):
        return "\n".join(f".include {path}" for path in self.includes)


def run_ngspice(setup, name, body, options=LANE_OPTIONS):
    deck = setup.workdir / f"{name}.sp"
    deck.write_text(f"* figrix lane {name}\n{setup.include_lines()}\n.options klu {options}\n"
                    f"{OPERATING_POINT_OPTIONS}\n{body}\n.end\n")
    log = setup.workdir / f"{name}.log"
    before = os.times()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=setup.workdir,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = os.times()
    if result.returncode != 0:
        raise LaneError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    text = log.read_text(errors="replace")
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses:"):
        if bad in text:
            raise LaneError(f"ngspice reported '{bad.strip(':')}' in {name}; see {log}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


# SOURCES

SUPPLY_GROUPS = ("termination", "ctle", "track_hold", "slices", "interpolators", "clock_buffers")
ENABLE_EDGE = 100e-12


def enable_source(state):
    """An enable held at a level (True or False), or rising at a time in seconds."""
    if state is True or state is False:
        return "{vdd}" if state else "0"
    rise = float(state)
    return f"pwl(0 0 {rise:.5e} 0 {rise + ENABLE_EDGE:.5e} {{vdd}})"


def supply_lines(en_clk=True, en_afe=True):
    # One source for each block group's supply port, and vvdd for the bias current alone
    lines = [f"vsupply_{group} vdd_{group} 0 {{vdd}}" for group in SUPPLY_GROUPS]
    lines += [
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iibias vdd ibias 20u",
        "vrefp refp_s 0 1.4",
        "rrefp refp_s refp 5",
        "vrefn refn_s 0 1.0",
        "rrefn refn_s refn 5",
        f"ven_afe en_afe_s 0 {enable_source(en_afe)}",
        "ren_afe en_afe_s en_afe 1k",
        f"ven_clk en_clk_s 0 {enable_source(en_clk)}",
        "ren_clk en_clk_s en_clk 1k",
    ]
    return "\n".join(lines)


def code_lines(code_i):
    """Static interpolator codes through 1 kohm bench resistors; Q runs 32 steps ahead."""
    lines = []
    for side, code in (("i", code_i), ("q", (code_i + 32) % 128)):
        q0, q1, weights = picode.code_to_lines(code)
        levels = [(f"pi_quad_{side}0", q0), (f"pi_quad_{side}1", q1)]
        levels += [(f"pi_weight_{side}{index}", bit) for index, bit in enumerate(weights)]
        for net, bit in levels:
            lines.append(f"v{net} {net}_s 0 {'{vdd}' if bit else 0}")
            lines.append(f"r{net} {net}_s {net} 1k")
    return "\n".join(lines)


def afe_instance():
    weights_i = " ".join(f"pi_weight_i{i}" for i in range(31))
    weights_q = " ".join(f"pi_weight_q{i}" for i in range(31))
    outputs = " ".join(f"d{k}_{j}" for k in range(4) for j in range(7))
    supplies = " ".join(f"vdd_{group}" for group in SUPPLY_GROUPS)
    return (f"xafe rxp rxn {supplies} vss ibias refp refn cki_p cki_n ckq_p ckq_n "
            f"pi_quad_i0 pi_quad_i1 {weights_i} pi_quad_q0 pi_quad_q1 {weights_q} "
            f"en_afe en_clk {outputs} ck0 ck1 ck2 ck3 rx_afe")


def logic_loads():
    """Each latch output and clock copy sees a flip-flop input and its wire."""
    lines = [f"cld{k}_{j} d{k}_{j} 0 8f" for k in range(4) for j in range(7)]
    lines += [f"clck{k} ck{k} 0 10f" for k in range(4)]
    return "\n".join(lines)


def tx_lines(bits, t_start, t_stop):
    legs = tx.tx_pwl(bits, ui=UI, edge_20_80=60e-12, v_cm=TX_COMMON_MODE,
                     v_swing_diff_pp=2.0, t_start=t_start, t_stop=t_stop)
    lines = []
    for name, points in zip(("txp", "txn"), legs):
        pairs = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
        lines.append(f"v{name} {name}_s 0 pwl({pairs})")
        lines.append(f"r{name} {name}_s {name} 50")
    lines.append("xch txp txn rxp rxn 0 channel")
    return "\n".join(lines)


# THE LANE

def lane_deck(setup, code, bits, name="lane", t_start=T_START, en_afe=True, en_clk=True):
    t_stop = t_start + (len(bits) + TAIL_UI) * UI
    body = "\n".join([tx_lines(bits, t_start, t_stop), bench_clock_lines(), code_lines(code),
                      supply_lines(en_clk, en_afe), afe_instance(), logic_loads()])
    vectors = " ".join([f"v(d{k}_{j})" for k in range(4) for j in range(7)]
                       + [f"v(ck{k})" for k in range(4)]
                       + ["v(xch.linep)", "v(xch.linen)", "v(rxp)", "v(rxn)",
                          "v(xafe.ctlep)", "v(xafe.ctlen)", "v(refp)", "v(refn)", "v(en_afe)", "v(en_clk)",
                          "i(vvdd)", "i(vrefp)", "i(vrefn)"]
                       + [f"i(vsupply_{group})" for group in SUPPLY_GROUPS])
    body += f"""
.save {vectors}
.tran {LANE_STEP} {t_stop:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
"""
    return body, t_stop


def read_samples(data, vdd):
    """Each slice's thermometer at its capture edge, grouped by 2 ns period."""
    t = data["time"]
    half = vdd / 2
    edges = [measure.rising_edges(t, data[f"v(ck{k})"], half) for k in range(4)]
    rows, sample_times = [], []
    for start in edges[0]:
        row, times = [], []
        for k in range(4):
            sampling = edges[k][(edges[k] >= start - 1e-12) & (edges[k] < start + PERIOD - 1e-12)]
            if len(sampling) == 0:
                break
            capture_clock = edges[(k + 3) % 4]
            capture = capture_clock[capture_clock > sampling[0] + 1.0e-9]
            if len(capture) == 0 or capture[0] > sampling[0] + 2.0e-9:
                break
            bits = [measure.sample_at_edges(t, data[f"v(d{k}_{j})"], [capture[0]], half)[0]
                    for j in range(7)]
            row.append(bits)
            times.append(sampling[0])
        if len(row) < 4:
            continue
        rows.append(row)
        sample_times.extend(times)
    return rows, np.array(sample_times)


def write_replay(rows, path):
    with open(path, "w") as handle:
        handle.write("# slice 0..3 thermometers at their capture edges, bit 6 first\n")
        for row in rows:
            handle.write(" ".join("".join(str(int(b)) for b in reversed(bits)) for bits in row) + "\n")


def replay(setup, rows, taps):
    samples = setup.workdir / "samples.txt"
    write_replay(rows, samples)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LaneError("no logic sources in rtl/")
    binary = setup.workdir / "replay.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "replay_tb", "-o", str(binary), *sources,
                                  str(ROOT / "benches" / "replay_tb.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LaneError("logic replay did not compile: " + compile_run.stderr[-2000:])
    out = setup.workdir / "decisions.txt"
    run = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}", f"+out={out}",
                          "+taps=" + ",".join(str(t) for t in taps)],
                         cwd=setup.workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (setup.workdir / "replay.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "fatal" in run.stderr.lower():
        raise LaneError("logic replay failed; see replay.log")
    return read_decisions(out)


def read_decisions(path):
    lines = Path(path).read_text().split("\n")
    decisions = {}
    ended = False
    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line == "end":
            ended = True
            break
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit() or fields[1] not in ("0", "1"):
            raise LaneError(f"garbled decision line: {line!r}")
        decisions[int(fields[0])] = int(fields[1])
    if not ended:
        raise LaneError("decision file has no end line")
    return decisions


def evaluate(setup, data, bits, taps, offset):
    """Replay, alignment, energy and eye of one lane run."""
    t = data["time"]
    cap_diff = ((np.interp(T_START, t, data["v(xch.linep)"]) - np.interp(T_START, t, data["v(rxp)"]))
                - (np.interp(T_START, t, data["v(xch.linen)"]) - np.interp(T_START, t, data["v(rxn)"])))

    rows, sample_times = read_samples(data, setup.vdd)
    decisions = replay(setup, rows, taps)

    # The last two decisions may see the replay's held last line as their pre-cursor.
    reliable = min(max(decisions) - 1, len(sample_times) - 1)
    first = int(np.argmin(np.abs(sample_times - (T_START + PREAMBLE_BITS * UI + offset))))
    sent = np.array(bits[PREAMBLE_BITS:PREAMBLE_BITS + COMPARED_BITS])
    low, high = first - 3, min(first + 3 + COMPARED_BITS, reliable)
    if low < 0 or high - low < COMPARED_BITS + 1 or any(index not in decisions for index in range(low, high)):
        raise LaneError(f"decisions {low} to {high} do not cover the compared bits")
    received = np.array([decisions[index] for index in range(low, high)])
    shift, errors, inverted = measure.align_bits(received, sent, COMPARED_BITS)
    if inverted:
        raise LaneError("decisions match the inverted sequence: a sign is swapped")
    compared = low + shift

    t0 = sample_times[compared]
    t1 = sample_times[compared + COMPARED_BITS]
    energy = measure.energy_pj_per_bit(t, supply_sources(data, setup.vdd), t0, t1, COMPARED_BITS)
    split = energy_split(data, setup.vdd, t0, t1, COMPARED_BITS)

    diff = data["v(xafe.ctlep)"] - data["v(xafe.ctlen)"]
    eye_times = sample_times[compared:compared + COMPARED_BITS]
    eye_height = measure.eye_height(np.interp(eye_times, t, diff), sent)

    figures = {
        "bit_errors": int(errors),
        "bits_compared": COMPARED_BITS,
        "afe_energy_pj_per_bit": round(energy, 3),
        **{f"energy_{name}_pj_per_bit": round(value, 3) for name, value in split.items()},
        "coupling_cap_diff_mv": round(1e3 * abs(cap_diff), 3),
        "transistor_eye_height_mv": round(1e3 * eye_height, 2),
    }
    figures.update(latch_timing(data, setup.vdd, t0))
    return figures, eye_times


# SUPPLY SPLIT

def supply_sources(data, vdd):
    """Every supply of the front end as (voltage, delivered current): the block groups, the bias and the references."""
    t = data["time"]
    volts = data["v(vdd)"] if "v(vdd)" in data else np.full_like(t, vdd)
    sources = {group: (volts, measure.delivered_current(data[f"i(vsupply_{group})"])) for group in SUPPLY_GROUPS}
    sources["bias"] = (volts, measure.delivered_current(data["i(vvdd)"]))
    sources["refp"] = (data["v(refp)"], measure.delivered_current(data["i(vrefp)"]))
    sources["refn"] = (data["v(refn)"], measure.delivered_current(data["i(vrefn)"]))
    return sources


def energy_split(data, vdd, t0, t1, bits):
    """Energy per bit of each block group, the bias and the references; they add up to the total."""
    sources = supply_sources(data, vdd)
    references = {name: sources.pop(name) for name in ("refp", "refn")}
    split = {name: measure.energy_pj_per_bit(data["time"], {name: pair}, t0, t1, bits)
             for name, pair in sources.items()}
    split["references"] = measure.energy_pj_per_bit(data["time"], references, t0, t1, bits)
    return split


def latch_timing(data, vdd, t_first):
    """Each slice's earliest and latest latch change after its sampling edge, from the first compared bit on."""
    t = data["time"]
    figures = {}
    for k in range(4):
        edges = measure.rising_edges(t, data[f"v(ck{k})"], vdd / 2)
        edges = edges[edges >= t_first - PERIOD]
        outputs = [data[f"v(d{k}_{j})"] for j in range(7)]
        earliest, latest = measure.latch_change_window(t, outputs, edges, vdd / 2, PERIOD)
        figures[f"latch_earliest_ps_slice{k}"] = round(1e12 * earliest, 1)
        figures[f"latch_latest_ps_slice{k}"] = round(1e12 * latest, 1)
    return figures


def check_rails(data, vdd, margin=0.3):
    """A node far outside the supplies marks a false operating point or a diverged run."""
    for name in ("v(xafe.ctlep)", "v(xafe.ctlen)", "v(ck0)", "v(d0_0)"):
        values = data[name]
        if values.max() > vdd + margin or values.min() < -margin:
            raise LaneError(f"{name} spans {values.min():.2f} V to {values.max():.2f} V, outside the supplies")


def codes_from_model(frontend_path, folder):
    """Cold start of the real logic on the corner's model, the far end at the receiver's frequency,
    with the codes of the last word after the lock centring and SETTLED_WORDS of ACTIVE.

    The common-mode wait only delays the start, so it is left out here.
    """
    model = dataclasses.replace(frontend.load(frontend_path), cm_wait_ns=0.0)
    result = training.cold_start(model, folder, offset_ppm=0.0, active_words=training.SETTLED_WORDS)
    if result["timeout"] or result["cold_start_training_ns"] is None:
        raise LaneError("the logic found no error-free codes on the model")
    return result


def run_transistor_lane(setup, code, bits):
    """The whole front end on transistors with static codes; returns the waveforms and ngspice's CPU time."""
    body, _ = lane_deck(setup, code, bits)
    cpu = run_ngspice(setup, "lane", body)
    data = spicedata.read_wrdata(setup.workdir / "lane.txt")
    check_rails(data, setup.vdd)
    return data, cpu


# IDLE

IDLE_LEAD_PERIODS = 2       # idle on transistors ahead of the exit
WAKE_BITS = 24              # en_clk to the first clean bit, at most
IDLE_BITS = 12              # length of the idle-current run, 12 ns with the tail
AVERAGE_PERIODS = 2         # averaged at the end of that run
SETTLED_SHARE = 0.02        # last period against the one before


def far_end_shift(offset_ppm, at_s):
    """How late a far end offset_ppm fast or slow launches its bits at at_s, against one on frequency, within a UI."""
    ratio = 1e-6 * offset_ppm
    return ((at_s - frontend.FIRST_LAUNCH_S) * ratio / (1 + ratio)) % UI


def idle_exit_bits(clock_on, t_start):
    """PRBS7 from the far end's first launch to past the last compared bit behind en_clk."""
    count = int(np.ceil((clock_on - t_start) / UI)) + WAKE_BITS + COMPARED_BITS + TRAILING_BITS
    return prbs.prbs7(count)


def run_idle_exit(setup, code, bits, t_start, afe_on, clock_on):
    """The lane from idle with held codes, en_afe rising at afe_on and en_clk at clock_on."""
    body, _ = lane_deck(setup, code, bits, name="idle_exit", t_start=t_start, en_afe=afe_on, en_clk=clock_on)
    cpu = run_ngspice(setup, "idle_exit", body)
    data = spicedata.read_wrdata(setup.workdir / "idle_exit.txt")
    check_rails(data, setup.vdd)
    return data, cpu


def evaluate_idle_exit(setup, data, bits, taps, t_start, offset):
    """Time from en_afe rising to the first of 127 error-free bits through the logic's FFE."""
    t = data["time"]
    rises = measure.rising_edges(t, data["v(en_afe)"], setup.vdd / 2)
    if len(rises) != 1:
        raise LaneError(f"en_afe rose {len(rises)} times in the idle-exit run")
    afe_rise = float(rises[0])

    rows, sample_times = read_samples(data, setup.vdd)
    decisions = replay(setup, rows, taps)

    # The last two decisions may see the replay's held last line as their pre-cursor.
    reliable = min(max(decisions) - 1, len(sample_times) - 1)
    if any(index not in decisions for index in range(reliable + 1)):
        raise LaneError("the replay left out decisions")
    nominal = np.rint((sample_times[:reliable + 1] - t_start - offset) / UI).astype(int)

    # The alignment looks three bits either side, so the last decisions keep three sent bits behind them.
    inside = np.flatnonzero(nominal + 3 < len(bits))
    if inside.size == 0:
        raise LaneError("no decision samples a sent bit")
    reliable = int(inside[-1])
    nominal = nominal[:reliable + 1]
    received = np.array([decisions[index] for index in range(reliable + 1)])

    # alignment from the last 127 decisions, which the lane samples awake
    tail = np.arange(reliable + 1 - COMPARED_BITS, reliable + 1)
    first_bit = nominal[tail[0]] - 3
    if tail[0] < 0 or first_bit < 0 or first_bit + COMPARED_BITS + 6 > len(bits):
        raise LaneError("the run's last decisions do not cover 127 sent bits")
    shift, _, inverted = measure.align_bits(bits[first_bit:first_bit + COMPARED_BITS + 6], received[tail],
                                            COMPARED_BITS)
    if inverted:
        raise LaneError("decisions match the inverted sequence: a sign is swapped")
    sent = nominal + shift - 3

    # search from the first decision sampled after the exit
    start = int(np.searchsorted(sample_times, afe_rise))
    start = max(start, int(np.searchsorted(sent, 0)))
    expected = np.array(bits)[sent[start:]]
    clean = start + measure.first_clean_run(received[start:], expected, COMPARED_BITS)
    errors = int(np.count_nonzero(received[clean:] != np.array(bits)[sent[clean:]]))
    return {
        "idle_exit_transistor_ns": round(1e9 * float(sample_times[clean] - afe_rise), 1),
        "idle_exit_bit_errors": errors,
        "idle_exit_bits_compared": int(reliable + 1 - clean),
        "idle_exit_bits_simulated": len(bits),
    }, afe_rise, sample_times[clean]


def run_idle(setup, code):
    """The lane held in idle, both enables low, with the bench clocks and the far end running."""
    body, _ = lane_deck(setup, code, prbs.prbs7(IDLE_BITS), name="idle", en_afe=False, en_clk=False)
    cpu = run_ngspice(setup, "idle", body)
    data = spicedata.read_wrdata(setup.workdir / "idle.txt")
    check_rails(data, setup.vdd)
    return data, cpu


def idle_currents(data, vdd, periods=AVERAGE_PERIODS):
    """Mean current of each block group, the bias and refp over the run's last whole periods, in A.

    The vdd current's last period must agree with the one before, so that a run still waking fails.
    """
    t = data["time"]
    t1 = float(t[-1])
    t0 = t1 - periods * PERIOD
    sources = supply_sources(data, vdd)
    means = {name: measure.mean_over(t, sources[name][1], t0, t1) for name in (*SUPPLY_GROUPS, "bias", "refp")}

    supply = sum(sources[name][1] for name in (*SUPPLY_GROUPS, "bias"))
    last = measure.mean_over(t, supply, t1 - PERIOD, t1)
    before = measure.mean_over(t, supply, t1 - 2 * PERIOD, t1 - PERIOD)
    if abs(last - before) > SETTLED_SHARE * abs(last):
        raise LaneError(f"the idle supply current still moves: {1e6 * before:.1f} uA, then {1e6 * last:.1f} uA")

    power = sum(np.asarray(voltage) * np.asarray(current) for voltage, current in sources.values())
    means["power"] = measure.mean_over(t, power, t0, t1)
    means["vdd"] = measure.mean_over(t, supply, t0, t1)
    return means
