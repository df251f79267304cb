import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from figrix import picode
from figrix.model.frontend import FIRST_LAUNCH_S, Sampler, Transmitter, load

PERIOD_PS = 2000
FIRST_EDGE_PS = 1000
WORD_PERIODS = 8
SLICE_BITS = 7
STOPPED_WORD_NS = 200           # no word edge for this long means the word clock stopped
OUTLASTED = "the run outlasted its transmitted bits"

OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, ACTIVE, IDLE, CENTRE = range(8)

# Registers of the logic
CONTROL, STATUS, PHASE, TIMEOUT_BIAS, TIMEOUT_CDR, TIMEOUT_TRAIN, TIMEOUT_DD = 0x00, 0x01, 0x06, 0x0C, 0x0D, 0x0E, 0x0F
TIMEOUT_WARM = 0x1B             # warm CDR_LOCK's time-out in its low byte
CENTRE_REGISTER, CENTRE_OFFSET = 0x18, 0x1A
PHASE_OVERRIDE = 0x4            # CONTROL bit
CENTRE_RESTART = 0x2            # CENTRE bit, written as one word

# Word record columns
COLUMNS = ("time_ps", "period", "state", "rx_valid", "en_afe", "en_clk", "timeout", "phase_code",
           "line_code", "q_ok", "tap_pre", "tap_main", "tap_post1", "tap_post2", "rx_data", "reg_rdata",
           "detector_error", "detector_offset", "quiet", "loop_update", "rate_span", "small_count", "loop_locked",
           "codes0", "codes1", "codes2", "centred", "unknown")
INNER_COLUMNS = COLUMNS[COLUMNS.index("detector_error"):COLUMNS.index("centred")]
NOT_RECORDED = -(1 << 40)       # an inner signal of a scenario that did not ask for them, outside every range


def signed6(value):
    return value - 64 if value & 32 else value


def signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def unpack_loop(value):
    """Fields of the testbench's loop view, LSB first as logic_tb packs them."""
    return {"detector_error": signed(value, 10), "detector_offset": signed(value >> 10, 8),
            "quiet": (value >> 18) & 1, "loop_update": (value >> 19) & 1, "rate_span": (value >> 20) & 7,
            "small_count": (value >> 23) & 7, "loop_locked": (value >> 26) & 1}


def unpack_centre(value):
    """The lock centring's end and its offset to the detector, as logic_tb packs them."""
    return {"detector_offset": signed(value, 8), "centred": (value >> 8) & 1}


def unpack(value):
    """Fields of the wrapper's monitor vector, LSB first as the wrapper packs them."""
    fields = {}
    for name, width in (("weight_i", 31), ("quad_i", 2), ("weight_q", 31), ("quad_q", 2), ("tap_post2", 6),
                        ("tap_post1", 6), ("tap_main", 6), ("tap_pre", 6), ("phase_code", 7), ("state", 3),
                        ("rx_valid", 1), ("en_afe", 1), ("en_clk", 1), ("timeout", 1), ("rx_data", 32),
                        ("reg_rdata", 16)):
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


class LineDecoder:
    """Interpolator lines to codes, remembered because a code changes at most once a word."""

    def __init__(self):
        self.known = {}

    def __call__(self, quad, weight):
        key = (quad, weight)
        if key not in self.known:
            try:
                self.known[key] = picode.lines_to_code(quad & 1, quad >> 1,
                                                       [(weight >> k) & 1 for k in range(picode.WEIGHT_LINES)])
            except ValueError:
                self.known[key] = -1
        return self.known[key]


class Bench:
    def __init__(self, dut, setup):
        self.dut = dut
        self.setup = setup
        self.frontend = load(setup["frontend"])
        periods = int(setup["max_ns"] * 1e3 / PERIOD_PS) + 64
        bits = 4 * periods + 4096
        self.transmitter = Transmitter(self.frontend.ui, bits, offset_ppm=setup["offset_ppm"],
                                       segments=[(0, setup.get("far_end", "prbs7"))], seed=setup["seed"] + 1000)
        self.sampler = Sampler(self.frontend, self.transmitter, seed=setup["seed"])
        self.delay = self.frontend.pulse_t0 + self.frontend.pulse_dt * int(np.argmax(np.abs(self.frontend.pulse)))
        self.code_shift = 0         # steps that the sampling clocks lag the applied code by, from an event on
        self.expected = np.full(4 * periods, -2, dtype=np.int8)
        self.decode = LineDecoder()
        self.rows = []
        self.events = {}
        self.reads = []
        self.errors = []
        self.word_event = Event()
        self.code_last = None
        self.code_unwrapped = 0
        self.afe_on_ps = None
        self.last = None
        self.mask = 0
        self.monitor = [getattr(dut, f"monitor{index}") for index in range(5)]
        # The phase loop's inner signals cost a fifth more reads a word, so only the scenarios that ask get them.
        self.inner = bool(setup["options"].get("inner_signals"))
        self.loop_view = dut.loop_view
        self.centre_view = dut.centre_view
        self.word_codes = [getattr(dut, f"word_codes{index}") for index in range(3)]
        self.batch = [getattr(dut, f"batch{slot}") for slot in range(WORD_PERIODS)]

    # DRIVER

    async def drive(self):
        dut = self.dut
        wakeup_ps = self.frontend.wakeup_ns * 1e3
        while True:
            await RisingEdge(dut.word_clk)
            await ReadOnly()
            now = get_sim_time("ps")
            period = int(round((now - FIRST_EDGE_PS) / PERIOD_PS))
            if not dut.monitor_known.value:
                self.record(now, period, None)
                await Timer(1, "ps")
                self.release_word()
                continue
            fields = unpack(sum((int(signal.value) & 0xFFFFFFFF) << (32 * index)
                                for index, signal in enumerate(self.monitor)))
            if self.inner:
                fields.update(unpack_loop(int(self.loop_view.value)))
                for index, signal in enumerate(self.word_codes):
                    fields[f"codes{index}"] = int(signal.value) & 0xFFFFFFFF
            else:
                fields.update(dict.fromkeys(INNER_COLUMNS, NOT_RECORDED))
            fields.update(unpack_centre(int(self.centre_view.value)))
            code = self.decode(fields["quad_i"], fields["weight_i"])
            code_q = self.decode(fields["quad_q"], fields["weight_q"])
            if code >= 0:
                if self.code_last is not None:
                    self.code_unwrapped += (code - self.code_last + 64) % 128 - 64
                else:
                    self.code_unwrapped = code
                self.code_last = code
            self.record(now, period, fields, code, code >= 0 and code_q == (code + 32) % 128)

            # Front end: valid decisions only once the bias has settled and the clocks run
            if fields["en_afe"] and self.afe_on_ps is None:
                self.afe_on_ps = now
            if not fields["en_afe"]:
                self.afe_on_ps = None
            # This word's periods start with the one of the word edge itself: its
            # slices take their entries 300 ps after their edges, after this write.
            periods = period + np.arange(WORD_PERIODS)
            valid = np.zeros(WORD_PERIODS, dtype=bool)
            if fields["en_afe"] and fields["en_clk"]:
                valid = FIRST_EDGE_PS + PERIOD_PS * periods >= self.afe_on_ps + wakeup_ps
            batch = [0] * WORD_PERIODS
            if valid.any():
                times, _, codes = self.sampler.sample(periods, self.code_unwrapped + self.code_shift)
                expected = self.transmitter.expected(times, self.delay)
                for slot in map(int, np.flatnonzero(valid)):
                    for k in range(4):
                        batch[slot] |= codes[slot][k] << (SLICE_BITS * k)
                    index = 4 * periods[slot]
                    if index + 4 <= self.expected.size:
                        self.expected[index:index + 4] = expected[slot]
                    elif not self.errors or self.errors[-1] != OUTLASTED:
                        self.errors.append(OUTLASTED)

            await Timer(1, "ps")
            mask = sum(1 << int(slot) for slot in np.flatnonzero(valid))
            if mask:
                for slot, signal in enumerate(self.batch):
                    signal.value = batch[slot]
            if mask or self.mask:
                dut.batch_valid.value = mask
                dut.batch_base.value = int(periods[0])
            self.mask = mask
            self.release_word()

    def record(self, now, period, fields, code=-1, q_ok=False):
        if fields is None:
            row = [now, period] + [-1] * (len(COLUMNS) - 3) + [1]
        else:
            row = [now, period, fields["state"], fields["rx_valid"], fields["en_afe"], fields["en_clk"],
                   fields["timeout"], fields["phase_code"], code, int(q_ok), signed6(fields["tap_pre"]),
                   signed6(fields["tap_main"]), signed6(fields["tap_post1"]), signed6(fields["tap_post2"]),
                   fields["rx_data"], fields["reg_rdata"], fields["detector_error"], fields["detector_offset"],
                   fields["quiet"], fields["loop_update"], fields["rate_span"], fields["small_count"],
                   fields["loop_locked"], fields["codes0"], fields["codes1"], fields["codes2"], fields["centred"], 0]
        self.rows.append(row)
        self.last = dict(zip(COLUMNS, row))

    def release_word(self):
        event, self.word_event = self.word_event, Event()
        event.set()

    # STEPS OF A SCENARIO

    def now_ps(self):
        return get_sim_time("ps")

    def mark(self, name):
        self.events[name] = self.now_ps()

    def mark_word(self, name):
        """The time of the last word, whose edge took the last register write."""
        self.events[name] = self.last["time_ps"]

    async def word(self):
        """Wait for the next word; a stopped word clock ends the scenario."""
        stop = Timer(STOPPED_WORD_NS, "ns")
        fired = await First(self.word_event.wait(), stop)
        if fired is stop:
            raise ScenarioError(f"word clock stopped at {self.now_ps() / 1e3:.0f} ns")
        return self.last

    async def words(self, count):
        for _ in range(int(count)):
            await self.word()
        return self.last

    async def until(self, condition, limit):
        """Wait at most `limit` words for condition(last word record); True when it held."""
        for _ in range(int(limit)):
            if self.last is not None and condition(self.last):
                return True
            await self.word()
        return self.last is not None and condition(self.last)

    async def reset(self, ns=40):
        self.dut.rst_n.value = 0
        self.mark("reset")
        await Timer(ns, "ns")
        self.dut.rst_n.value = 1

    def link(self, value):
        self.dut.link_en.value = int(value)

    async def common_mode(self):
        wait = self.frontend.cm_wait_ns
        if wait > 0:
            await Timer(wait, "ns")
        self.dut.cm_valid.value = 1

    def power_up(self):
        """Request power-up: link_en rises, and the input common mode settles cm_wait_ns later."""
        self.mark("request")
        self.link(1)
        cocotb.start_soon(self.common_mode())

    async def write(self, address, data):
        dut = self.dut
        await self.word()
        dut.reg_en.value = 1
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await self.word()
        dut.reg_en.value = 0
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await self.word()
        dut.reg_en.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = address
        await self.word()
        dut.reg_en.value = 0
        record = await self.word()
        self.reads.append([self.now_ps(), address, record["reg_rdata"]])
        return record["reg_rdata"]

    def far_end(self, kind, name=None):
        """Switch the far end to `kind` from the first bit that no delivered sample can have seen yet."""
        period = int(round((self.now_ps() - FIRST_EDGE_PS) / PERIOD_PS)) + WORD_PERIODS + 2
        time = period * self.frontend.clock_period + self.frontend.edge_unwrapped(self.code_unwrapped
                                                                                  + self.code_shift)
        start = int(np.ceil((time - FIRST_LAUNCH_S) / self.transmitter.ui))
        self.transmitter.switch(start, kind)
        self.events[name or f"far_end_{kind}"] = self.now_ps()
        self.events[(name or f"far_end_{kind}") + "_bit"] = start

    def save(self, folder):
        folder = Path(folder)
        np.savez_compressed(folder / "record.npz", words=np.array(self.rows, dtype=np.int64).reshape(-1, len(COLUMNS)),
                            expected=self.expected)
        (folder / "record.json").write_text(json.dumps({
            "columns": COLUMNS, "events": self.events, "reads": self.reads, "errors": self.errors,
            "segments": self.transmitter.segments, "delay_s": self.delay}))


class ScenarioError(RuntimeError):
    pass


# SCENARIOS

async def power_on(bench):
    """Reset with link_en low, then a few words of OFF."""
    await bench.reset(40)
    await bench.words(4)


async def train(bench, limit):
    """Power up and wait for ACTIVE or a time-out."""
    bench.power_up()
    reached = await bench.until(lambda w: w["state"] == ACTIVE or w["timeout"] == 1, limit)
    if bench.last["state"] == ACTIVE:
        bench.mark("active")
    return reached and bench.last["state"] == ACTIVE


async def configure(bench, options):
    """Register writes of the run, in OFF ahead of training, then bits cleared in registers as they read."""
    for address, value in options.get("writes", []):
        await bench.write(address, value)
    for address, mask in options.get("clear_bits", []):
        await bench.write(address, await bench.read(address) & ~mask & 0xFFFF)


async def cold_start(bench, options):
    await power_on(bench)
    await configure(bench, options)
    if await train(bench, options["train_words"]):
        await bench.words(options["active_words"])
        for address in options.get("final_reads", []):
            await bench.read(address)
    else:
        await bench.words(8)
        await bench.read(STATUS)


async def part(bench, options):
    """Cold start, then ACTIVE until the lock centring ends and tail_words more, or until ACTIVE has
    lasted limit_words or has been left."""
    await power_on(bench)
    await configure(bench, options)
    if not await train(bench, options["train_words"]):
        await bench.words(8)
        await bench.read(STATUS)
        return
    ended = await bench.until(lambda w: w["centred"] == 1 or w["state"] != ACTIVE, options["limit_words"])
    if ended and bench.last["state"] == ACTIVE:
        bench.mark_word("centred")
        await bench.until(lambda w: w["state"] != ACTIVE, options["tail_words"])
    if bench.last["state"] != ACTIVE:
        bench.mark_word("left_active")
        await bench.words(options["after_words"])
    for address in options.get("final_reads", []):
        await bench.read(address)


async def centre_restart(bench, options):
    """Cold start, then a restart of the lock centring written in ACTIVE, and ACTIVE again after it."""
    await power_on(bench)
    if not await train(bench, options["train_words"]):
        return
    await bench.words(options["active_words"])
    await bench.read(CENTRE_OFFSET)
    await bench.write(CENTRE_REGISTER, await bench.read(CENTRE_REGISTER) | CENTRE_RESTART)
    bench.mark_word("restart")
    if await bench.until(lambda w: w["state"] == CENTRE, 8):
        bench.mark("centre_again")
        if await bench.until(lambda w: w["state"] != CENTRE, options["train_words"]):
            await bench.words(options["active_words"])
    for address in options.get("final_reads", []):
        await bench.read(address)


async def idle_exit(bench, options):
    await power_on(bench)
    await configure(bench, options)
    if not await train(bench, options["train_words"]):
        return
    await bench.words(options["active_words"])
    for address in options.get("reads_before_idle", []):
        await bench.read(address)
    absent_words = 0
    if options.get("absent_at_exit"):
        # Long enough for the idle-exit path to time out once, short of a second time-out
        absent_words = (await bench.read(TIMEOUT_WARM) & 0xFF) + options["absent_margin_words"]
    if options.get("quiet_before_idle_ns"):
        bench.far_end("quiet", "far_end_quiet")
        await bench.words(int(options["quiet_before_idle_ns"] / 16) + 1)
    bench.mark("idle_request")
    bench.link(0)
    if not await bench.until(lambda w: w["state"] == IDLE, 64):
        return
    bench.mark("idle")
    await bench.words(int(options["idle_ns"] / 16))
    if options.get("quiet_before_idle_ns"):
        bench.far_end("prbs7", "far_end_back")
    if absent_words:
        bench.far_end("quiet", "far_end_absent")
    if options.get("shift_after_idle_steps"):
        bench.code_shift = int(options["shift_after_idle_steps"])
        bench.mark("clock_shifted")
    bench.mark("exit")
    bench.link(1)
    if absent_words:
        await bench.words(absent_words)
        bench.far_end("prbs7", "far_end_back")
    reached = await bench.until(lambda w: w["state"] == ACTIVE or w["timeout"] == 1, options["train_words"])
    if reached and bench.last["state"] == ACTIVE:
        bench.mark("active_again")
        await bench.words(options.get("exit_words", options["active_words"]))


async def payload(bench, options):
    await power_on(bench)
    await configure(bench, options)
    if not await train(bench, options["train_words"]):
        return
    await bench.words(options["active_words"])
    bench.far_end("random", "payload")
    await bench.words(options["payload_words"])


async def reset_in_training(bench, options):
    await power_on(bench)
    await configure(bench, options)
    bench.power_up()
    if await bench.until(lambda w: w["state"] == TRAIN, options["train_words"]):
        bench.mark("train_seen")
        await bench.words(options["train_for_words"])
    bench.link(0)
    bench.dut.cm_valid.value = 0
    await bench.reset(40)
    bench.mark("reset_released")
    await bench.words(4)
    if await train(bench, options["train_words"]):
        await bench.words(options["active_words"])


async def override(bench, options):
    await power_on(bench)
    await configure(bench, options)
    if not await train(bench, options["train_words"]):
        return
    await bench.words(options["active_words"])
    target = (bench.last["line_code"] + options["override_offset"]) % 128
    bench.events["override_target"] = target
    await bench.write(PHASE, target)
    await bench.write(CONTROL, PHASE_OVERRIDE)
    bench.mark_word("override_set")
    await bench.until(lambda w: w["line_code"] == target, options["override_words"])
    await bench.words(8)
    await bench.write(CONTROL, 0)
    bench.mark_word("override_release")
    await bench.words(options["override_words"])
    bench.mark("override_done")


async def active_hold(bench, options):
    """ACTIVE for longer than every time-out, with the bias time-out brought down to the longest of the others."""
    await power_on(bench)
    await configure(bench, options)
    limits = [await bench.read(address) for address in (TIMEOUT_CDR, TIMEOUT_TRAIN, TIMEOUT_DD)]
    await bench.write(TIMEOUT_BIAS, max(limits))
    await bench.read(TIMEOUT_BIAS)
    if not await train(bench, options["train_words"]):
        return
    bench.mark("hold_start")
    await bench.words(2 * max(limits) + options["active_words"])
    bench.mark("hold_end")


async def loop_step(bench, options):
    """Single steps of the applied code in ACTIVE under the phase override, one every word, at random.

    Run with inner_signals, for the detector's error.

    The override keeps the loop's own code and stops its updates and its
    rotation, so the applied code moves only where the phase register asks,
    one step a word. The register is written every word with the applied
    code one step up or down, chosen at random, within `step_span` codes of
    where the loop had locked.
    """
    await power_on(bench)
    await configure(bench, options)
    if not await train(bench, options["train_words"]):
        return
    await bench.words(options["active_words"])
    base = bench.last["line_code"]
    await bench.write(PHASE, base)
    await bench.write(CONTROL, PHASE_OVERRIDE)
    bench.mark_word("override_set")
    await bench.until(lambda w: w["line_code"] == base, 8)
    await bench.words(4)

    dut = bench.dut
    random = np.random.default_rng(bench.setup["seed"] + 2000)
    offset = 0
    bench.mark("steps_start")
    dut.reg_en.value = 1
    dut.reg_we.value = 1
    dut.reg_addr.value = PHASE
    for _ in range(options["step_words"]):
        step = 1 if random.random() < 0.5 else -1
        if abs(offset + step) > options["step_span"]:
            step = -step
        offset += step
        dut.reg_wdata.value = (base + offset) % 128
        await bench.word()
    dut.reg_en.value = 0
    dut.reg_we.value = 0
    await bench.words(options["lags"])
    bench.mark("steps_end")
    await bench.write(CONTROL, 0)
    await bench.words(8)


async def quiet_to_data(bench, options):
    """In ACTIVE the far end falls quiet and then sends data again, `changes` times.

    Run with inner_signals, for the detector's words and errors and the loop's updates.
    """
    await power_on(bench)
    await configure(bench, options)
    if not await train(bench, options["train_words"]):
        return
    await bench.words(options["active_words"])
    for change in range(options["changes"]):
        bench.far_end("quiet", f"far_end_quiet_{change}")
        await bench.words(options["quiet_words"])
        bench.far_end("prbs7", f"far_end_back_{change}")
        await bench.words(options["data_words"])


SCENARIOS = {
    "cold_start": cold_start,
    "part": part,
    "idle_exit": idle_exit,
    "payload": payload,
    "reset_in_training": reset_in_training,
    "override": override,
    "centre_restart": centre_restart,
    "active_hold": active_hold,
    "loop_step": loop_step,
    "quiet_to_data": quiet_to_data,
}


@cocotb.test()
async def scenario(dut):
    folder = Path(os.environ["FIGRIX_LOGIC_RUN"])
    setup = json.loads((folder / "setup.json").read_text())
    bench = Bench(dut, setup)
    cocotb.start_soon(bench.drive())
    try:
        await SCENARIOS[setup["scenario"]](bench, setup["options"])
    except ScenarioError as error:
        bench.errors.append(str(error))
    bench.mark("end")
    bench.save(folder)
