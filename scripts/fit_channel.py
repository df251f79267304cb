#!/usr/bin/env python3
"""Fit the channel cell's skin and dielectric branches to R ~ sqrt(f) and G ~ f, scaled to 14 dB at 1 GHz."""
import argparse
import sys

import numpy as np
from scipy.optimize import brentq, nnls

# LINE, ONE SIDE
IMPEDANCE = 50.0
DELAY = 2.0e-9
INDUCTANCE = IMPEDANCE * DELAY
CAPACITANCE = DELAY / IMPEDANCE
DC_RESISTANCE = 3.0  # half at each via
SECTIONS = 160
SKIN_CORNERS = 25e6 * 8.0 ** np.arange(4)
DIELECTRIC_CORNERS = 40e6 * 8.0 ** np.arange(4)
PERIOD = len(SKIN_CORNERS)  # sections in one fr4_cell

# PADS, VIAS, COUPLING
TX_PAD = 200e-15
RX_PAD = 140e-15
VIA_INDUCTANCE = 0.3e-9
VIA_CAPACITANCE = 0.4e-12
COUPLING = 100e-9

# FIT
BAND = (20e6, 20e9)
BAND_POINTS = 300
TARGET_DB = 14.0
TARGET_FREQUENCY = 1e9
REPORT_FREQUENCIES = (1e6, 100e6, 500e6, 1e9, 2e9, 5e9)


def corner_response(frequency, corner):
    """Real part of a series R-L (or shunt R-C) branch, in units of its R (or G), against frequency."""
    ratio = (frequency / corner) ** 2
    return ratio / (1 + ratio)


def branch_shares(corners, shape):
    """Non-negative weights of the corners that follow shape(f / 1 GHz) with the least relative error over BAND."""
    frequency = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), BAND_POINTS)
    target = shape(frequency / 1e9)
    basis = np.stack([corner_response(frequency, corner) for corner in corners], axis=1)
    shares, _ = nnls(basis / target[:, None], np.ones_like(target))
    error = float(np.max(np.abs(basis @ shares / target - 1)))
    return shares, error


def cell_branches(skin_shares, dielectric_shares, resistance, conductance):
    """Element values of the four branch pairs of one fr4_cell for the line's total R and G at 1 GHz."""
    branches = []
    for skin_share, skin_corner, dielectric_share, dielectric_corner in zip(
            skin_shares, SKIN_CORNERS, dielectric_shares, DIELECTRIC_CORNERS):
        # Each branch sits in one section of four, so it carries four sections' worth.
        skin_resistance = skin_share * resistance / SECTIONS * PERIOD
        dielectric_conductance = dielectric_share * conductance / SECTIONS * PERIOD
        branches.append({
            "Rskin": skin_resistance,
            "Lskin": skin_resistance / (2 * np.pi * skin_corner),
            "Rdiel": 1 / dielectric_conductance,
            "Cdiel": dielectric_conductance / (2 * np.pi * dielectric_corner),
        })
    return branches


# TWO-PORT CASCADE
def series(impedance):
    matrix = np.zeros(impedance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = impedance
    return matrix


def shunt(admittance):
    matrix = np.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = admittance
    return matrix


def channel_s21(frequency, branches):
    """S21 of one side between 50 ohm terminations, built as channel.spice builds it."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    constant = np.ones_like(s)

    cell = series(0 * s)
    for branch in branches:
        skin = branch["Rskin"] * s * branch["Lskin"] / (branch["Rskin"] + s * branch["Lskin"])
        dielectric = s * branch["Cdiel"] / (1 + s * branch["Rdiel"] * branch["Cdiel"])
        cell = cell @ series(s * INDUCTANCE / SECTIONS + skin) @ shunt(s * CAPACITANCE / SECTIONS + dielectric)
    line = np.linalg.matrix_power(cell, SECTIONS // PERIOD)

    matrix = (shunt(s * TX_PAD) @ series(s * VIA_INDUCTANCE) @ shunt(s * VIA_CAPACITANCE)
              @ series(constant * DC_RESISTANCE / 2) @ line @ series(constant * DC_RESISTANCE / 2)
              @ series(s * VIA_INDUCTANCE) @ shunt(s * VIA_CAPACITANCE)
              @ series(1 / (s * COUPLING)) @ shunt(s * RX_PAD))
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def loss_db(frequency, branches):
    return -20 * np.log10(np.abs(channel_s21(frequency, branches)))


def fit():
    """Fit the branch shares, then scale R and G together until the loss at 1 GHz is TARGET_DB.

    Conductor and dielectric loss are made equal at 1 GHz (G = R / Z0^2).
    Returns the scale and the element values of one fr4_cell.
    """
    skin_shares, skin_error = branch_shares(SKIN_CORNERS, np.sqrt)
    dielectric_shares, dielectric_error = branch_shares(DIELECTRIC_CORNERS, lambda x: x)

    def branches_for(resistance):
        return cell_branches(skin_shares, dielectric_shares, resistance, resistance / IMPEDANCE**2)

    resistance = brentq(lambda r: loss_db(TARGET_FREQUENCY, branches_for(r))[0] - TARGET_DB, 1, 400)
    return {
        "sections": SECTIONS,
        "resistance": resistance,
        "conductance": resistance / IMPEDANCE**2,
        "skin_error": skin_error,
        "dielectric_error": dielectric_error,
        "branches": branches_for(resistance),
    }


# PRINTOUT
def engineering(value, unit):
    """Four significant digits in a fixed SPICE unit ('', 'k', 'n' or 'p')."""
    scale = {"": 1.0, "k": 1e3, "n": 1e-9, "p": 1e-12}[unit]
    return f"{value / scale:#.4g}{unit}"


def cell_lines(branches):
    lines = [".subckt fr4_cell a b gnd params: loss=1"]
    node = "a"
    for index, branch in enumerate(branches, start=1):
        last = index == len(branches)
        after = "b" if last else f"n{index}"
        lines += [
            f"L{index} {node} s{index} {INDUCTANCE / SECTIONS * 1e9:g}n",
            f"Rskin{index} s{index} {after} {{{engineering(branch['Rskin'], '')}*loss}}",
            f"Lskin{index} s{index} {after} {{{engineering(branch['Lskin'], 'n')}*loss}}",
            f"C{index} {after} gnd {CAPACITANCE / SECTIONS * 1e12:g}p",
            f"Rdiel{index} {after} d{index} "
            f"{{{engineering(branch['Rdiel'], 'k' if branch['Rdiel'] >= 1e3 else '')}/loss}}",
            f"Cdiel{index} d{index} gnd {{{engineering(branch['Cdiel'], 'p')}*loss}}",
        ]
        if not last:
            lines.append("")
        node = after
    lines.append(".ends")
    return lines


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    result = fit()
    branches = result["branches"]
    print(f"* {result['sections']} sections a side, R {result['resistance']:#.4g} ohm and "
          f"G {result['conductance'] * 1e3:#.4g} mS at 1 GHz over the line")
    print(f"* largest fit error {result['skin_error'] * 100:.1f} % (skin), "
          f"{result['dielectric_error'] * 100:.1f} % (dielectric)")
    losses = loss_db(np.array(REPORT_FREQUENCIES), branches)
    print("* loss " + ", ".join(f"{loss:.2f} dB at {frequency / 1e9:g} GHz"
                                for frequency, loss in zip(REPORT_FREQUENCIES, losses)))
    print("\n".join(cell_lines(branches)))


if __name__ == "__main__":
    sys.exit(main())
