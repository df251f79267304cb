#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from figrix.spicedata import read_wrdata  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# The sources drive +-0.5 V, so 2 x (v(rxp) - v(rxn)) is S21 between 50 ohm terminations per side.
AC_DECK = """channel {name}
.include {channel}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp txp 50
rsn sn txn 50
xch txp txn rxp rxn 0 channel loss={loss}
rlp rxp 0 50
rln rxn 0 50
.control
set num_threads=1
ac {sweep}
let s21 = 2*(v(rxp)-v(rxn))
let s21_re = real(s21)
let s21_im = imag(s21)
set wr_singlescale
set wr_vecnames
* figrix.spicedata reads the column width that numdgt=8 gives.
set numdgt=8
wrdata {output} s21_re s21_im
.endc
.end
"""


# NGSPICE
def run_ngspice(deck, folder, output):
    """Run a batch deck in folder and return the path of the data file it must write."""
    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode}): " + "; ".join(errors[:5]))
    path = folder / output
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {output} in {folder}")
    return path


def read_table(path, names):
    """Read a wrdata table and check that it holds the named columns."""
    data = read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path} lacks column(s) {', '.join(missing)}; it holds {' '.join(data)}")
    return data


def channel_s21(sweep, folder, loss=1.0):
    """Return (frequency, complex S21) of the channel for an ngspice ac sweep such as 'dec 20 1e7 1e10'."""
    deck = AC_DECK.format(name="ac", channel=CHANNEL, loss=loss, sweep=sweep, output="s21.txt")
    data = read_table(run_ngspice(deck, folder, "s21.txt"), ["frequency", "s21_re", "s21_im"])
    return data["frequency"], data["s21_re"] + 1j * data["s21_im"]


# MEASUREMENTS
def insertion_loss_db(frequency, s21, at):
    """Insertion loss in dB at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21)
    if frequency.ndim != 1 or frequency.shape != s21.shape or frequency.size < 2:
        raise ValueError("frequency and s21 must be equal-length vectors of two or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    loss = -20 * np.log10(np.abs(s21))
    return float(np.interp(np.log(at), np.log(frequency), loss))


def trapezoid_spectrum(frequency, width, edge):
    """Spectrum of a unit pulse whose linear edges last edge and whose 50 % points are width apart, rising from t = 0."""
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * (width + edge))


def pulse_from_s21(frequency, s21, amplitude, width, edge, step):
    """Received voltage for a Thevenin source pulse of this amplitude through S21 between matched terminations.

    frequency must run from 0 in equal steps, so the result repeats every
    1 / spacing seconds. Returns (time, volts) at the given time step.
    """
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != s21.shape or frequency.size < 4:
        raise ValueError("frequency and s21 must be equal-length vectors of four or more points")
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ValueError("frequency must start at 0 and rise in equal steps")
    if not np.all(np.isfinite(s21)):
        raise ValueError("s21 holds a value that is not finite")
    if step <= 0 or width <= 0 or edge < 0:
        raise ValueError("width and step must be positive and edge must not be negative")

    period = 1 / spacing
    count = int(round(period / step))
    # Beyond the sweep the channel is taken as opaque.
    grid = np.arange(count // 2 + 1) * spacing
    response = np.interp(grid, frequency, s21.real, right=0) + 1j * np.interp(grid, frequency, s21.imag, right=0)
    spectrum = 0.5 * amplitude * response * trapezoid_spectrum(grid, width, edge)
    volts = np.fft.irfft(spectrum, n=count) * count / period
    return np.arange(count) * (period / count), volts


# PLOT
def plot(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, s21 = channel_s21("dec 40 1e7 1e10", folder)
    loss_1g = insertion_loss_db(frequency, s21, 1e9)
    linear_frequency, linear_s21 = channel_s21("lin 800 25e6 20e9", folder)
    low_frequency, low_s21 = channel_s21("lin 1 1e6 1e6", folder)
    time, volts = pulse_from_s21(np.concatenate(([0], linear_frequency)),
                                 np.concatenate((np.abs(low_s21), linear_s21)),
                                 amplitude=1.0, width=500e-12, edge=100e-12, step=2e-12)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.semilogx(frequency, -20 * np.log10(np.abs(s21)), color="tab:blue")
    left.plot([1e9], [loss_1g], "o", color="tab:red")
    left.annotate(f"{loss_1g:.2f} dB at 1 GHz", (1e9, loss_1g), textcoords="offset points", xytext=(-110, 10))
    left.set_xlabel("Frequency (Hz)")
    left.set_ylabel("Differential insertion loss (dB)")
    left.invert_yaxis()
    left.grid(True, which="both", alpha=0.3)

    shown = time < 10e-9
    right.plot(time[shown] * 1e9, volts[shown] * 1e3, color="tab:blue")
    right.set_xlabel("Time (ns)")
    right.set_ylabel("Differential voltage (mV)")
    right.set_title("One-UI pulse, 0.5 V launched into 100 ohm", fontsize=9)
    right.grid(True, alpha=0.3)

    figure.suptitle("Channel model loss (30 cm FR-4 stripline, two vias, AC coupling)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return loss_1g


def main():
    parser = argparse.ArgumentParser(description="Plot the channel model's insertion loss from an ngspice AC run.")
    parser.add_argument("--output", type=Path, default=PLOT)
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        loss_1g = plot(arguments.output, folder)
    print(f"channel loss at 1 GHz: {loss_1g:.2f} dB, plot in {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
