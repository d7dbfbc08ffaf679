"""Inductance, Q and self-resonance from a one-port sweep"""
import math

from odeline.worst import FigureError


class InductanceError(FigureError):
    """A sweep from which no inductance figure can be told."""


def impedance_ohm(source_current_a, drive_v=1.0):
    """Z of a one-port driven by a source of drive_v AC volts whose current ngspice reports.

    ngspice counts a source's current into its + terminal, so the current into the port is
    its negative.
    """
    current_a = complex(source_current_a)
    if current_a == 0 or not (math.isfinite(current_a.real) and math.isfinite(current_a.imag)):
        raise InductanceError(f"source current {source_current_a!r} A gives no impedance")
    return drive_v / -current_a


def l_h_and_q(freq_hz, z_ohm):
    """L = Im(Z) / omega and Q = Im(Z) / Re(Z) at one frequency."""
    if not (math.isfinite(freq_hz) and freq_hz > 0):
        raise InductanceError(f"frequency {freq_hz!r} Hz is not a positive number")
    if z_ohm.real <= 0:
        raise InductanceError(f"Re(Z) = {z_ohm.real:g} ohm at {freq_hz:g} Hz: no loss, or a source the wrong way round")
    return z_ohm.imag / (2 * math.pi * freq_hz), z_ohm.imag / z_ohm.real


def point(freq_hz, at_hz, tolerance=1e-6):
    """Index of the sweep point at at_hz."""
    for index, value in enumerate(freq_hz):
        if abs(value - at_hz) <= tolerance * at_hz:
            return index
    raise InductanceError(f"the sweep has no point at {at_hz:g} Hz")


def self_resonance_hz(freq_hz, z_ohm):
    """First frequency where the port turns capacitive; None where it stays inductive over the sweep.

    Interpolate Im(Y), not Im(Z): at a parallel resonance Im(Z) runs to infinity on both sides,
    where Im(Y) passes smoothly through zero.
    """
    if len(freq_hz) != len(z_ohm) or len(freq_hz) < 2:
        raise InductanceError(f"{len(freq_hz)} frequencies and {len(z_ohm)} impedances: a sweep needs 2 or more of each")
    if any(b <= a for a, b in zip(freq_hz, freq_hz[1:])):
        raise InductanceError("frequency does not increase strictly")
    if z_ohm[0].imag <= 0:
        raise InductanceError(f"Im(Z) = {z_ohm[0].imag:g} ohm at the first point: the port is not inductive there")
    susceptance_s = [(1 / z).imag for z in z_ohm]
    for k in range(1, len(freq_hz)):
        if susceptance_s[k] >= 0:
            b_low, b_high = susceptance_s[k - 1], susceptance_s[k]
            return freq_hz[k - 1] + (freq_hz[k] - freq_hz[k - 1]) * -b_low / (b_high - b_low)
    return None
