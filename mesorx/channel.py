"""The bench channel: about 2 m of 4-mil FR4 differential stripline as an RLGC ladder.

Each side is a 50 ohm single-ended line (the odd mode of the pair). The skin effect is a chain
of parallel R-L cells in series with the DC resistance, the dielectric loss a set of series R-C
branches across the line. The ladder holds all of the loss but only LADDER_DELAY of the delay;
the rest is a lossless T line behind it, because a ladder of the whole delay would need
several hundred sections for the same bandwidth.
"""

import numpy as np
from scipy.optimize import brentq, nnls

IMPEDANCE = 50.0
DELAY = 13.3e-9
LADDER_DELAY = 2.0e-9
SECTIONS = 60
DC_RESISTANCE = 12.0
LOSS_TANGENT = 0.02
NYQUIST = 800e6
NYQUIST_LOSS_DB = 16.0
END_CAPACITANCE = 200e-15

SKIN_CORNERS = np.logspace(6.5, 10.5, 6)
DIELECTRIC_CORNERS = np.logspace(7.0, 10.8, 6)
FIT_FREQUENCIES = np.logspace(7.3, 10.0, 200)


def _cell_response(frequencies, corners):
    ratio = (frequencies[:, None] / corners[None, :]) ** 2
    return ratio / (1 + ratio)


class Stripline:
    """One side of the pair, fitted so that the ladder itself is NYQUIST_LOSS_DB down at NYQUIST."""

    def __init__(self, loss_db=NYQUIST_LOSS_DB):
        capacitance = DELAY / IMPEDANCE

        # dielectric branches
        target = 2 * np.pi * FIT_FREQUENCIES * capacitance * LOSS_TANGENT
        weights = 1 / target
        fit = _cell_response(FIT_FREQUENCIES, DIELECTRIC_CORNERS)
        self.dielectric_conductance, _ = nnls(fit * weights[:, None], target * weights)

        # skin cells, scaled until the ladder meets the loss
        self.skin_coefficient = brentq(lambda k: self._loss_db(k) - loss_db, 1e-4, 2e-2, xtol=1e-9)
        self._fit_skin(self.skin_coefficient)

    def _fit_skin(self, coefficient):
        target = np.sqrt(DC_RESISTANCE ** 2 + coefficient ** 2 * FIT_FREQUENCIES) - DC_RESISTANCE
        weights = 1 / (target + DC_RESISTANCE)
        fit = _cell_response(FIT_FREQUENCIES, SKIN_CORNERS)
        self.skin_resistance, _ = nnls(fit * weights[:, None], target * weights)

    def _loss_db(self, coefficient):
        self._fit_skin(coefficient)
        return -20 * np.log10(abs(self.s21(np.array([NYQUIST]))[0]))

    def series_impedance(self, frequencies):
        omega = 2 * np.pi * frequencies
        impedance = DC_RESISTANCE + 1j * omega * IMPEDANCE * LADDER_DELAY
        for resistance, corner in zip(self.skin_resistance, SKIN_CORNERS):
            if resistance > 0:
                inductance = resistance / (2 * np.pi * corner)
                impedance = impedance + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
        return impedance

    def shunt_admittance(self, frequencies):
        omega = 2 * np.pi * frequencies
        admittance = 1j * omega * LADDER_DELAY / IMPEDANCE
        for conductance, corner in zip(self.dielectric_conductance, DIELECTRIC_CORNERS):
            if conductance > 0:
                branch_capacitance = conductance / (2 * np.pi * corner)
                admittance = admittance + 1j * omega * branch_capacitance / (1 + 1j * omega * branch_capacitance / conductance)
        return admittance

    def abcd(self, frequencies):
        """The ladder and the delay line behind it, as one ABCD matrix a frequency."""
        series = self.series_impedance(frequencies) / SECTIONS
        shunt = self.shunt_admittance(frequencies) / SECTIONS
        matrices = []
        for z, y in zip(series, shunt):
            section = np.array([[1, 0], [y / 2, 1]]) @ np.array([[1, z], [0, 1]]) @ np.array([[1, 0], [y / 2, 1]])
            matrices.append(np.linalg.matrix_power(section, SECTIONS))
        delay = np.exp(-2j * np.pi * frequencies * (DELAY - LADDER_DELAY))
        return np.array(matrices), delay

    def s21(self, frequencies, end_capacitance=0.0):
        """Transmission between 50 ohm ports, with an optional capacitance at each end."""
        frequencies = np.asarray(frequencies, dtype=float)
        matrices, delay = self.abcd(frequencies)
        result = []
        for matrix, omega in zip(matrices, 2 * np.pi * frequencies):
            end = np.array([[1, 0], [1j * omega * end_capacitance, 1]])
            a, b, c, d = (end @ matrix @ end).ravel()
            result.append(2 / (a + b / IMPEDANCE + c * IMPEDANCE + d))
        return np.array(result) * delay

    def spice(self, name="stripline"):
        """A .subckt NAME in out of one side."""
        lines = [f".subckt {name} in out"]
        inductance = IMPEDANCE * LADDER_DELAY / SECTIONS
        capacitance = LADDER_DELAY / IMPEDANCE / SECTIONS
        for section in range(SECTIONS):
            node = "in" if section == 0 else f"n{section}"
            after = f"n{section + 1}" if section < SECTIONS - 1 else "far"
            lines.append(f"rdc{section} {node} s{section}a {DC_RESISTANCE / SECTIONS:.6g}")
            previous = f"s{section}a"
            cells = [(r, c) for r, c in zip(self.skin_resistance, SKIN_CORNERS) if r > 0]
            for index, (resistance, corner) in enumerate(cells):
                following = f"s{section}{chr(98 + index)}"
                lines.append(f"rskin{section}_{index} {previous} {following} {resistance / SECTIONS:.6g}")
                lines.append(f"lskin{section}_{index} {previous} {following} {resistance / (2 * np.pi * corner) / SECTIONS:.6g}")
                previous = following
            lines.append(f"l{section} {previous} {after} {inductance:.6g}")
            for shunt in ([node] if section == 0 else []) + [after]:
                share = 0.5 if shunt in ("in", "far") else 1.0
                lines.append(f"c{section}_{shunt} {shunt} 0 {capacitance * share:.6g}")
                for index, (conductance, corner) in enumerate(zip(self.dielectric_conductance, DIELECTRIC_CORNERS)):
                    if conductance <= 0:
                        continue
                    branch_capacitance = conductance / (2 * np.pi * corner) / SECTIONS * share
                    middle = f"d{section}_{shunt}_{index}"
                    lines.append(f"rdiel{section}_{shunt}_{index} {shunt} {middle} {1 / (conductance / SECTIONS * share):.6g}")
                    lines.append(f"cdiel{section}_{shunt}_{index} {middle} 0 {branch_capacitance:.6g}")
        lines.append(f"tline far 0 out 0 z0={IMPEDANCE:g} td={DELAY - LADDER_DELAY:.6g} rel=10")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def differential_spice(stripline, name="channel"):
    """The pair as .subckt NAME inp inn outp outn, with no end capacitance."""
    return stripline.spice() + "\n".join([
        f".subckt {name} inp inn outp outn",
        "xp inp outp stripline",
        "xn inn outn stripline",
        f".ends {name}",
    ]) + "\n"
