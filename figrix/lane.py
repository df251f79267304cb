"""The lane bench: block measurements, first-cut codes, the transistor deck and the comparison."""

import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from figrix import measure, picode, prbs, spicedata, tx
from figrix.netlist import strip_subckts

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
PERIOD = 4 * UI
PREAMBLE_BITS = 33
COMPARED_BITS = 127
LSB = 0.1
CELLS = ["rx_pad", "rx_termination", "rx_ctle", "rx_track_hold", "strongarm", "sr_latch",
         "phase_interpolator", "clock_buffer"]
TX_COMMON_MODE = 0.9
T_START = 2e-9
CAP_LIMIT_MV = 5.0

# The header sets reltol=1e-4 for the block benches. The lane decks run at 1e-3,
# which moved the clock edges and the sampled eye by less than the bounds of the
# tolerance run (benches/lane_tolerance.py) and cuts the lane's CPU time by three.
LANE_OPTIONS = "reltol=1e-3"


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
        """Write the parents above the listed cells into the run folder, without copies of the cells."""
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
        slice_path = ROOT / "build" / "xschem" / "flash_slice.spice"
        if not slice_path.exists():
            raise LaneError(f"missing netlist {slice_path.relative_to(ROOT)}: run make netlists")
        parents = self.workdir / "parents.spice"
        parents.write_text(strip_subckts(slice_path.read_text(), CELLS))
        self.includes = [self.header, self.netlist, parents, ROOT / "spice" / "rx_afe.spice",
                         ROOT / "channel" / "channel.spice"]
        for path in self.includes:
            if not path.exists():
                raise LaneError(f"missing file {path}")

    def include_lines(self):
        return "\n".join(f".include {path}" for path in self.includes)


def run_ngspice(setup, name, body, options=LANE_OPTIONS):
    deck = setup.workdir / f"{name}.sp"
    deck.write_text(f"* figrix lane {name}\n{setup.include_lines()}\n.options klu {options}\n{body}\n.end\n")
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

def supply_lines(en_clk=True, en_afe=True):
    level = "{vdd}"
    lines = [
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iibias vdd ibias 20u",
        "vrefp refp_s 0 1.4",
        "rrefp refp_s refp 5",
        "vrefn refn_s 0 1.0",
        "rrefn refn_s refn 5",
        f"ven_afe en_afe_s 0 {level if en_afe else 0}",
        "ren_afe en_afe_s en_afe 1k",
        f"ven_clk en_clk_s 0 {level if en_clk else 0}",
        "ren_clk en_clk_s en_clk 1k",
    ]
    return "\n".join(lines)


def clock_lines(first_edge=1e-9):
    """Bench I and Q clocks, 60 ps 20-80 % edges through 50 ohm."""
    lines = []
    for name, delay in (("cki_p", 0.0), ("cki_n", 1e-9), ("ckq_p", 0.5e-9), ("ckq_n", 1.5e-9)):
        start = first_edge + delay
        lines.append(f"v{name} {name}_s 0 pulse(0 {{vdd}} {start:.4e} 100p 100p 900p 2n)")
        lines.append(f"r{name} {name}_s {name} 50")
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
    return (f"xafe rxp rxn vdd vss ibias refp refn cki_p cki_n ckq_p ckq_n "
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


# BLOCK MEASUREMENTS

def pulse_pwl(t_pulse, t_stop, amplitude=1.0):
    """Both legs at the common mode, then one UI of amplitude volts differential (Thevenin), edges as the transmitter's."""
    ramp = 100e-12
    shape = [(0.0, 0.0), (t_pulse, 0.0), (t_pulse + ramp, 1.0), (t_pulse + UI, 1.0),
             (t_pulse + UI + ramp, 0.0), (t_stop, 0.0)]
    positive = [(t, TX_COMMON_MODE + amplitude / 2 * level) for t, level in shape]
    negative = [(t, TX_COMMON_MODE - amplitude / 2 * level) for t, level in shape]
    return positive, negative


def pulse_response(setup):
    """CTLE output for a one-UI pulse of 1.0 V (Thevenin, differential) through TX and channel."""
    t_pulse = 2e-9
    t_stop = 22e-9
    legs = pulse_pwl(t_pulse, t_stop)
    lines = []
    for name, points in zip(("txp", "txn"), legs):
        pairs = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
        lines.append(f"v{name} {name}_s 0 pwl({pairs})")
        lines.append(f"r{name} {name}_s {name} 50")
    body = "\n".join(lines) + f"""
xch txp txn rxp rxn 0 channel
xpadp rxp vdd vss rx_pad
xpadn rxn vdd vss rx_pad
xterm rxp rxn vdd vss rx_termination
xctle rxp rxn ctlep ctlen refp refn ibias vbn en_afe vdd vss rx_ctle
cwctlep ctlep vss 25f
cwctlen ctlen vss 25f
"""
    for k in range(4):
        body += (f"xth{k} ctlep ctlen s{k}p s{k}n ckoff ckoff en_afe en_clk ckc{k} vdd vss "
                 f"rx_track_hold\n")
    body += "vckoff ckoff 0 0\n" + supply_lines(en_clk=False) + f"""
.save v(ctlep) v(ctlen)
.tran 10p {t_stop:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(ctlep) v(ctlen)
.endc
"""
    cpu = run_ngspice(setup, "pulse", body)
    data = spicedata.read_wrdata(setup.workdir / "pulse.txt")
    t = data["time"]
    diff = data["v(ctlep)"] - data["v(ctlen)"]
    baseline = np.median(diff[t < t_pulse])
    grid = np.arange(0, t_stop - t_pulse - 1e-9, 1e-12)
    response = np.interp(grid + t_pulse, t, diff) - baseline
    return grid, response, cpu


def sampling_edges(setup, code):
    """Rising edges of ck[3:0] at one interpolator code, relative to the bench I clock."""
    t_stop = 24e-9
    body = "\n".join([clock_lines(), code_lines(code), supply_lines()]) + "\n"
    body += "vin ctlep_s 0 1.25\nrin ctlep_s ctlep 300\nvinn ctlen_s 0 1.15\nrinn ctlen_s ctlen 300\n"
    body += ("xpii cki_p cki_n ckq_p ckq_n pi_quad_i0 pi_quad_i1 "
             + " ".join(f"pi_weight_i{i}" for i in range(31)) + " pii_p pii_n vbn vdd vss phase_interpolator\n")
    body += ("xpiq cki_p cki_n ckq_p ckq_n pi_quad_q0 pi_quad_q1 "
             + " ".join(f"pi_weight_q{i}" for i in range(31)) + " piq_p piq_n vbn vdd vss phase_interpolator\n")
    body += "xcbi pii_p pii_n ck0 ck2 vbn vdd vss clock_buffer\nxcbq piq_p piq_n ck1 ck3 vbn vdd vss clock_buffer\n"
    body += ("xctle rxp rxn ctlex ctlexn refp refn ibias vbn en_afe vdd vss rx_ctle\n"
             "vrxp rxp 0 1.1\nvrxn rxn 0 1.1\n")
    for k in range(4):
        previous = (k - 1) % 4
        body += (f"xth{k} ctlep ctlen s{k}p s{k}n ck{previous} ck{k} en_afe en_clk ckc{k} vdd vss "
                 f"rx_track_hold\n")
        body += f"cslice{k} ckc{k} vss 80f\n"
    body += "\n".join(f"cwck{k} ck{k} vss 30f\nclck{k} ck{k} 0 10f" for k in range(4))
    body += f"""
.save v(cki_p) v(ck0) v(ck1) v(ck2) v(ck3)
.tran 20p {t_stop:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata clocks.txt v(cki_p) v(ck0) v(ck1) v(ck2) v(ck3)
.endc
"""
    cpu = run_ngspice(setup, f"clocks_{code}", body)
    data = spicedata.read_wrdata(setup.workdir / "clocks.txt")
    t = data["time"]
    half = setup.vdd / 2
    reference = measure.rising_edges(t, data["v(cki_p)"], half)
    reference = reference[reference > t_stop - 8e-9]
    if len(reference) < 2:
        raise LaneError("bench I clock has too few edges in the clock run")
    offsets = []
    for k in range(4):
        edges = measure.rising_edges(t, data[f"v(ck{k})"], half)
        edges = edges[edges > t_stop - 8e-9]
        if len(edges) < 2:
            raise LaneError(f"ck{k} does not toggle at code {code}")
        offsets.append(float(np.median((edges - reference[0]) % PERIOD)))
    return offsets, cpu


# FIRST-CUT CHOICES

def equalised_eye(cursors, taps):
    """Peak-distortion eye of the FFE output for sampled cursors (pre-cursor first)."""
    response = np.convolve(cursors, taps)
    main = int(np.argmax(np.abs(response)))
    return response[main] - (np.sum(np.abs(response)) - abs(response[main])), response


def choose_phase_and_taps(grid, response, span=12):
    """Sampling offset in the pulse and FFE taps by least squares, best peak-distortion eye."""
    peak = float(grid[int(np.argmax(np.abs(response)))])
    best = None
    for offset in np.arange(peak - UI / 2, peak + UI / 2, UI / 32):
        times = offset + UI * np.arange(-1, span)
        if times[0] < 0 or times[-1] > grid[-1]:
            continue
        cursors = np.interp(times, grid, response) / (LSB / 2)
        length = len(cursors) + 3
        matrix = np.zeros((length, 4))
        for column in range(4):
            matrix[column:column + len(cursors), column] = cursors
        target = np.zeros(length)
        target[2] = 1.0
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        scaled = np.clip(np.round(solution * 24.0 / np.max(np.abs(solution))), -32, 31)
        eye, _ = equalised_eye(cursors, scaled)
        if best is None or eye > best[0]:
            best = (eye, float(offset), [int(t) for t in scaled], cursors)
    if best is None:
        raise LaneError("pulse response too short to choose a sampling phase")
    return best


def choose_code(offset, measured_zero):
    """Interpolator code whose slice-0 edge lands at the chosen offset within a UI."""
    target = (T_START + offset) % UI
    step = UI / 32
    code = int(round(((target - measured_zero[0]) % UI) / step)) % 128
    return code


# THE LANE

def lane_deck(setup, code, bits):
    t_stop = T_START + (len(bits) + 10) * UI
    body = "\n".join([tx_lines(bits, T_START, t_stop), clock_lines(), code_lines(code),
                      supply_lines(), afe_instance(), logic_loads()])
    vectors = " ".join([f"v(d{k}_{j})" for k in range(4) for j in range(7)]
                       + [f"v(ck{k})" for k in range(4)]
                       + ["v(xch.linep)", "v(xch.linen)", "v(rxp)", "v(rxn)",
                          "v(xafe.ctlep)", "v(xafe.ctlen)", "v(refp)", "v(refn)",
                          "i(vvdd)", "i(vrefp)", "i(vrefn)"])
    body += f"""
.save {vectors}
.tran 20p {t_stop:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata lane.txt {vectors}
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


def run_lane(setup, log=print):
    wall = time.time()
    setup.prepare()
    cpu = 0.0

    grid, response, used = pulse_response(setup)
    cpu += used
    eye, offset, taps, cursors = choose_phase_and_taps(grid, response)
    log(f"# pulse peak {1e3 * response.max():.1f} mV at {1e12 * grid[np.argmax(response)]:.0f} ps; "
        f"sampling offset {1e12 * offset:.0f} ps; taps {taps}; first-cut eye {eye:.2f} half-LSB")

    zero, used = sampling_edges(setup, 0)
    cpu += used
    code = choose_code(offset, zero)
    edges, used = sampling_edges(setup, code)
    cpu += used
    error = ((edges[0] - (T_START + offset)) % UI + UI / 2) % UI - UI / 2
    code = (code - int(round(error / (UI / 32)))) % 128
    log(f"# interpolator code {code} (ck0 edge {1e12 * zero[0]:.0f} ps at code 0, residual {1e12 * error:.0f} ps)")

    bits = prbs.prbs7(PREAMBLE_BITS + COMPARED_BITS + 6)
    body, t_stop = lane_deck(setup, code, bits)
    used = run_ngspice(setup, "lane", body)
    cpu += used
    data = spicedata.read_wrdata(setup.workdir / "lane.txt")
    figures, compared, t0 = evaluate(setup, data, bits, taps, offset)
    log(f"# compared bits start at sample {compared}, {t0 * 1e9:.2f} ns; lane run {used:.0f} CPU-s")
    figures.update({"interpolator_code": code, "simulated_bits": len(bits), "lane_cpu_s": round(cpu, 1),
                    "wall_s": round(time.time() - wall, 1)})
    return figures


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
    sources = {
        "vdd": (data["v(vdd)"] if "v(vdd)" in data else np.full_like(t, setup.vdd),
                measure.delivered_current(data["i(vvdd)"])),
        "refp": (data["v(refp)"], measure.delivered_current(data["i(vrefp)"])),
        "refn": (data["v(refn)"], measure.delivered_current(data["i(vrefn)"])),
    }
    energy = measure.energy_pj_per_bit(t, sources, t0, t1, COMPARED_BITS)

    diff = data["v(xafe.ctlep)"] - data["v(xafe.ctlen)"]
    eye_samples = np.interp(sample_times[compared:compared + COMPARED_BITS], t, diff)
    eye_height = measure.eye_height(eye_samples, sent)

    figures = {
        "bit_errors": int(errors),
        "bits_compared": COMPARED_BITS,
        "afe_energy_pj_per_bit": round(energy, 3),
        "coupling_cap_diff_mv": round(1e3 * abs(cap_diff), 3),
        "transistor_eye_height_mv": round(1e3 * eye_height, 2),
    }
    return figures, compared, t0
