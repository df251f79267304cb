import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "channel"

spec = importlib.util.spec_from_file_location("plot_channel", ROOT / "scripts" / "plot_channel.py")
plot_channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_channel)

spec = importlib.util.spec_from_file_location("fit_channel", ROOT / "scripts" / "fit_channel.py")
fit_channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit_channel)

UI = 500e-12
EDGE = 100e-12  # 0-100 %, so 60 ps at 20-80 %
PULSE_START = 1e-9

PULSE_DECK = """channel pulse
.include {channel}
vsp sp 0 pwl(0 0 {t0} 0 {t1} 0.5 {t2} 0.5 {t3} 0)
vsn sn 0 pwl(0 0 {t0} 0 {t1} -0.5 {t2} -0.5 {t3} 0)
rsp sp txp 50
rsn sn txn 50
xch txp txn rxp rxn 0 channel
rlp rxp 0 50
rln rxn 0 50
.save v(rxp) v(rxn) v(xch.linep) v(xch.linen)
.options reltol=1e-4
.control
set num_threads=1
tran 1p 20n 0 2p
let rx = v(rxp)-v(rxn)
let line = v(xch.linep)-v(xch.linen)
linearize rx line
set wr_singlescale
set wr_vecnames
* figrix.spicedata reads the column width that numdgt=8 gives.
set numdgt=8
wrdata pulse.txt rx line
.endc
.end
"""


def rc_ramp(time, tau):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


# CHANNEL MODEL
def test_loss_at_1ghz_is_14_db(tmp_path):
    frequency, s21 = plot_channel.channel_s21("dec 20 1e8 1e10", tmp_path)
    assert abs(plot_channel.insertion_loss_db(frequency, s21, 1e9) - 14.0) < 0.5
    assert plot_channel.insertion_loss_db(frequency, s21, 2e9) > 20.0


def test_loss_parameter_scales_line_loss(tmp_path):
    frequency, s21 = plot_channel.channel_s21("dec 20 1e8 1e10", tmp_path, loss=0.5)
    assert abs(plot_channel.insertion_loss_db(frequency, s21, 1e9) - 7.1) < 0.5


def test_low_frequency_loss_and_coupling_corner(tmp_path):
    frequency, s21 = plot_channel.channel_s21("dec 20 1e3 1e7", tmp_path)

    # 3 ohm of line resistance a side, and 100 nF against 103 ohm puts the corner at 15.5 kHz.
    assert 0.2 < plot_channel.insertion_loss_db(frequency, s21, 1e6) < 0.35
    assert abs(plot_channel.insertion_loss_db(frequency, s21, 15.45e3) - 3.27) < 0.3


def test_pulse_response_matches_fft_of_s21(tmp_path):
    linear_frequency, linear_s21 = plot_channel.channel_s21("lin 800 25e6 20e9", tmp_path)
    low_frequency, low_s21 = plot_channel.channel_s21("lin 1 1e6 1e6", tmp_path)
    # The coupling capacitors' 16 kHz corner lies far below the 25 MHz spacing, so the 1 MHz gain stands in for DC.
    frequency = np.concatenate(([0], linear_frequency))
    s21 = np.concatenate((np.abs(low_s21), linear_s21))
    time, predicted = plot_channel.pulse_from_s21(frequency, s21, amplitude=1.0, width=UI, edge=EDGE, step=1e-12)

    deck = PULSE_DECK.format(channel=plot_channel.CHANNEL, t0=PULSE_START, t1=PULSE_START + EDGE,
                             t2=PULSE_START + UI, t3=PULSE_START + UI + EDGE)
    data = plot_channel.read_table(plot_channel.run_ngspice(deck, tmp_path, "pulse.txt"), ["time", "rx", "line"])
    window = (time > 0) & (time < 15e-9)
    simulated = np.interp(time[window] + PULSE_START, data["time"], data["rx"])
    expected = predicted[window]

    # Within 1 % of the peak at every point, and the same peak time within 5 ps.
    peak = np.max(expected)
    assert 0.15 < peak < 0.25
    assert np.max(np.abs(simulated - expected)) < 0.01 * peak
    assert abs(time[window][np.argmax(simulated)] - time[window][np.argmax(expected)]) < 5e-12

    # No differential charge on the coupling capacitors before the pulse.
    before = data["time"] < PULSE_START
    assert np.max(np.abs(data["line"][before] - data["rx"][before])) < 1e-6


def subckt_lines(text, name):
    match = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subckt {name} in channel.spice"
    return [line.split() for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]


def spice_number(word):
    match = re.fullmatch(r"\{?([0-9.]+)([kmunpf]?)[*/]loss\}?|([0-9.]+)([kmunpf]?)", word)
    assert match, f"unparsed value {word!r} in channel.spice"
    mantissa, suffix = (match.group(1), match.group(2)) if match.group(1) else (match.group(3), match.group(4))
    return float(mantissa) * {"": 1, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[suffix]


# CHANNEL FIT
def test_fit_reproduces_cell_values():
    text = plot_channel.CHANNEL.read_text()
    cell = {fields[0]: spice_number(fields[3]) for fields in subckt_lines(text, "fr4_cell")}
    cells = sum("fr4_cell" in fields for fields in subckt_lines(text, "fr4_span"))
    spans = sum("fr4_span" in fields for fields in subckt_lines(text, "fr4_line"))
    sections = sum(name.startswith("L") and name[1:].isdigit() for name in cell)

    result = fit_channel.fit()
    assert result["sections"] == spans * cells * sections == 160
    assert fit_channel.loss_db(1e9, result["branches"])[0] == pytest.approx(14.0, abs=1e-6)

    expected = {}
    for index, branch in enumerate(result["branches"], start=1):
        expected |= {f"{name}{index}": value for name, value in branch.items()}
        expected[f"L{index}"] = fit_channel.INDUCTANCE / fit_channel.SECTIONS
        expected[f"C{index}"] = fit_channel.CAPACITANCE / fit_channel.SECTIONS
    assert sorted(cell) == sorted(expected)
    # Four significant digits in the deck
    for name, value in expected.items():
        assert cell[name] == pytest.approx(value, rel=6e-4), name


# PULSE FROM S21
def test_pulse_from_s21_matches_rc_answer():
    tau = 200e-12
    frequency = np.arange(1001) * 50e6
    s21 = 1 / (1 + 2j * np.pi * frequency * tau)
    time, volts = plot_channel.pulse_from_s21(frequency, s21, amplitude=1.0, width=UI, edge=EDGE, step=2e-12)

    # A unit trapezoid is four ramps, each through the RC, and the matched load sees half the source.
    expected = 0.5 * (rc_ramp(time, tau) - rc_ramp(time - EDGE, tau) - rc_ramp(time - UI, tau)
                      + rc_ramp(time - UI - EDGE, tau)) / EDGE
    shown = time < 5e-9
    assert np.max(np.abs(volts[shown] - expected[shown])) < 0.01 * np.max(expected)
    assert time[np.argmax(volts)] == pytest.approx(time[np.argmax(expected)], abs=4e-12)


def test_pulse_from_s21_rejects_bad_grid():
    frequency = np.arange(1, 101) * 50e6
    with pytest.raises(ValueError, match="start at 0"):
        plot_channel.pulse_from_s21(frequency, np.ones(100), 1.0, UI, EDGE, 2e-12)
    frequency = np.arange(100) * 50e6
    with pytest.raises(ValueError, match="equal-length"):
        plot_channel.pulse_from_s21(frequency, np.ones(99), 1.0, UI, EDGE, 2e-12)
    s21 = np.ones(100)
    s21[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        plot_channel.pulse_from_s21(frequency, s21, 1.0, UI, EDGE, 2e-12)


# INSERTION LOSS
def test_insertion_loss_reads_known_curve():
    frequency = np.logspace(7, 10, 31)
    s21 = 10 ** (-3.0 * (frequency / 1e9) / 20) * np.exp(-1j * frequency * 1e-9)
    assert plot_channel.insertion_loss_db(frequency, s21, 1e9) == pytest.approx(3.0, abs=1e-9)
    assert plot_channel.insertion_loss_db(frequency, s21, 1e10) == pytest.approx(30.0, abs=1e-9)


def test_insertion_loss_rejects_bad_input():
    frequency = np.logspace(7, 10, 31)
    with pytest.raises(ValueError, match="outside the sweep"):
        plot_channel.insertion_loss_db(frequency, np.ones(31), 2e10)
    with pytest.raises(ValueError, match="equal-length"):
        plot_channel.insertion_loss_db(frequency, np.ones(30), 1e9)
    with pytest.raises(ValueError, match="rising"):
        plot_channel.insertion_loss_db(frequency[::-1], np.ones(31), 1e9)


# NGSPICE OUTPUT
def write_table(path, names, rows):
    # Layout of wrdata at numdgt=8
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_reader_reads_columns(tmp_path):
    path = write_table(tmp_path / "s21.txt", ["frequency", "s21_re", "s21_im"],
                       [[2.5e7, 0.71, -0.47], [5.0e7, 0.39, -0.66]])
    data = plot_channel.read_table(path, ["frequency", "s21_re", "s21_im"])
    assert data["frequency"].tolist() == [2.5e7, 5.0e7]
    assert data["s21_im"].tolist() == [-0.47, -0.66]


def test_table_reader_rejects_missing_column(tmp_path):
    path = write_table(tmp_path / "s21.txt", ["frequency", "s21_re"], [[2.5e7, 0.71], [5.0e7, 0.39]])
    with pytest.raises(ValueError, match="lacks column.* s21_im; it holds frequency s21_re$"):
        plot_channel.read_table(path, ["frequency", "s21_re", "s21_im"])


@pytest.mark.parametrize("name, message", [
    ("garbled_wrdata.txt", ":3: unparsed row"),
    ("short_row_wrdata.txt", ":3: row has 2 columns, expected 3"),
])
def test_table_reader_rejects_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        plot_channel.read_table(CASES / name, ["frequency", "s21_re", "s21_im"])


def test_table_reader_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        plot_channel.read_table(tmp_path / "absent.txt", ["frequency"])


def test_failed_deck_raises(tmp_path):
    deck = (CASES / "missing_include.sp").read_text()
    with pytest.raises(RuntimeError, match="ngspice failed"):
        plot_channel.run_ngspice(deck, tmp_path, "never.txt")


def test_deck_without_output_raises(tmp_path):
    deck = "channel no output\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="wrote no"):
        plot_channel.run_ngspice(deck, tmp_path, "absent.txt")
