"""S-parameter and DC power figures of the sp bench"""
import math
from pathlib import Path

import numpy as np
import skrf

from odeline.currents import single_point
from odeline.worst import FigureError
from odeline.wrdata import read_wrdata, read_wrdata_real

SPARAMS_FILE = "sp_sparams.txt"
OP_FILE = "sp_op.txt"
Z0_OHM = 50
# ngspice's name of each S-parameter: (row, column) of the scattering matrix, S_2_1 the forward gain
S_NAMES = {"S_1_1": (0, 0), "S_2_1": (1, 0), "S_1_2": (0, 1), "S_2_2": (1, 1)}
BAND_HZ = (3e9, 15e9)
BAND_22G_HZ = (3e9, 22e9)
STABILITY_BAND_HZ = (0.1e9, 40e9)
# let a sweep end this close to a band edge stand for it: ngspice's last point carries rounding
EDGE_REL = 1e-6
# refuse a group delay where S21 turns further than this between two sweep points: np.unwrap
# can't tell a step of phi from one of phi - 360
PHASE_STEP_MAX_DEG = 90
SUPPLY = ("v(vdd)", "i(vvdd)")
# bias pin: (voltage, current through its sense source)
BIAS = {"as": ("v(ibias_as)", "i(vsense_as)"), "df": ("v(ibias_df)", "i(vsense_df)")}


class SparamError(FigureError):
    """An input from which no S-parameter or power figure can be told."""


def _sweep(freq_hz):
    """The sweep frequencies as an array; they must be finite and increase strictly."""
    freq = np.asarray(freq_hz, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise SparamError(f"a sweep needs 2 or more frequencies, got {freq.size}")
    if not np.all(np.isfinite(freq)):
        raise SparamError("a frequency is NaN or infinite")
    if np.any(np.diff(freq) <= 0):
        raise SparamError("frequency does not increase strictly")
    return freq


def _interpolate(freq, values, at_hz):
    """Value at at_hz, linear in frequency between the two sweep points around it; complex values too."""
    if np.iscomplexobj(values):
        return complex(np.interp(at_hz, freq, values.real), np.interp(at_hz, freq, values.imag))
    return float(np.interp(at_hz, freq, values))


def in_band(freq_hz, values, band_hz):
    """(frequencies, values) over the band: the sweep points inside it, and at each edge a value
    interpolated linearly in frequency between the sweep points around it.

    A dip just outside an edge thus pulls the edge value down. The sweep must reach both edges.
    """
    freq = _sweep(freq_hz)
    values = np.asarray(values)
    if values.shape != freq.shape:
        raise SparamError(f"{len(freq)} frequencies but {values.size} values")
    low_hz, high_hz = band_hz
    if not low_hz < high_hz:
        raise SparamError(f"band {low_hz:g} to {high_hz:g} Hz is empty")
    if freq[0] > low_hz * (1 + EDGE_REL):
        raise SparamError(f"the sweep starts at {freq[0] / 1e9:.6g} GHz, "
                          f"above the band's edge {low_hz / 1e9:.6g} GHz")
    if freq[-1] < high_hz * (1 - EDGE_REL):
        raise SparamError(f"the sweep ends at {freq[-1] / 1e9:.6g} GHz, "
                          f"short of the band's edge {high_hz / 1e9:.6g} GHz")
    # clamp the edges into the sweep by their rounding at most
    low_hz, high_hz = max(low_hz, freq[0]), min(high_hz, freq[-1])
    inside = (freq > low_hz) & (freq < high_hz)
    band_freq = np.concatenate(([low_hz], freq[inside], [high_hz]))
    band_values = np.concatenate(([_interpolate(freq, values, low_hz)], values[inside],
                                  [_interpolate(freq, values, high_hz)]))
    return band_freq, band_values


def _checked_points(freq_hz, values, what):
    freq, values = np.asarray(freq_hz, dtype=float), np.asarray(values)
    if values.shape != freq.shape or not len(freq):
        raise SparamError(f"{len(freq)} frequencies but {values.size} values of {what}")
    if np.iscomplexobj(values):
        raise SparamError(f"{what} is complex: a pick needs real values")
    bad = np.nonzero(~np.isfinite(values))[0]
    if len(bad):
        raise SparamError(f"{what} is not a finite number at {freq[bad[0]] / 1e9:.6g} GHz")
    return freq, values


def least_point(freq_hz, values, what="figure"):
    """(least value, its frequency); on a tie, the first point."""
    freq, values = _checked_points(freq_hz, values, what)
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def greatest_point(freq_hz, values, what="figure"):
    """(greatest value, its frequency); on a tie, the first point."""
    freq, values = _checked_points(freq_hz, values, what)
    index = int(np.argmax(values))
    return float(values[index]), float(freq[index])


def least_in_band(freq_hz, values, band_hz, what="figure"):
    """(least value, its frequency) over the band, edges interpolated; on a tie, the lowest frequency."""
    return least_point(*in_band(freq_hz, values, band_hz), what)


def greatest_in_band(freq_hz, values, band_hz, what="figure"):
    """(greatest value, its frequency) over the band, edges interpolated; on a tie, the lowest frequency."""
    return greatest_point(*in_band(freq_hz, values, band_hz), what)


def network(freq_hz, vectors):
    """scikit-rf two-port of 50 ohm ports from {ngspice S name: complex values}."""
    freq = _sweep(freq_hz)
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    for name, (row, column) in S_NAMES.items():
        if name not in vectors:
            raise SparamError(f"no vector {name}")
        values = np.asarray(vectors[name], dtype=complex)
        if values.shape != freq.shape:
            raise SparamError(f"{name}: {values.size} values for {len(freq)} frequencies")
        if not np.all(np.isfinite(values)):
            raise SparamError(f"{name} holds NaN or infinity")
        s[:, row, column] = values
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0_OHM)


def magnitude_db(freq_hz, values, name):
    """20 log10 |values|; a zero, which has no dB, fails."""
    magnitude = np.abs(np.asarray(values, dtype=complex))
    zero = np.nonzero(magnitude == 0)[0]
    if len(zero):
        raise SparamError(f"|{name}| is zero at {freq_hz[zero[0]] / 1e9:.6g} GHz")
    return 20 * np.log10(magnitude)


def mu(s):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S21 S12|) at each point of s (f x 2 x 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s21 * s12)
    if np.any(denominator == 0):
        raise SparamError("mu has a zero denominator: S22 - conj(S11) Delta and S21 S12 both vanish")
    return (1 - np.abs(s11) ** 2) / denominator


def rollett_k(two_port):
    """Rollett K at each point, from scikit-rf."""
    return np.asarray(two_port.stability, dtype=float)


def group_delay_s21_s(two_port, band_hz):
    """Group delay of S21 at each sweep point, from scikit-rf, after checking the phase steps in the band.

    The band's sweep points and one each side count, as they set the delay at the edges.
    """
    freq = two_port.f
    phase_deg = np.degrees(np.unwrap(np.angle(two_port.s[:, 1, 0])))
    low = max(int(np.searchsorted(freq, band_hz[0], side="right")) - 2, 0)
    high = min(int(np.searchsorted(freq, band_hz[1], side="left")) + 2, len(freq))
    steps_deg = np.abs(np.diff(phase_deg[low:high]))
    if len(steps_deg) and steps_deg.max() > PHASE_STEP_MAX_DEG:
        at = low + int(np.argmax(steps_deg))
        raise SparamError(f"S21 turns {steps_deg.max():.4g} deg between {freq[at] / 1e9:.6g} and "
                          f"{freq[at + 1] / 1e9:.6g} GHz, over {PHASE_STEP_MAX_DEG} deg: the sweep is too coarse "
                          "for a group delay")
    return np.real(two_port.group_delay[:, 1, 0])


def sparam_figures(freq_hz, vectors):
    """(figures, note) of the S-parameters: band picks of |S21|, |S11|, |S22|, K, mu and the group delay ripple."""
    two_port = network(freq_hz, vectors)
    freq, s = two_port.f, two_port.s
    # pick the worst of each magnitude in its band
    s21_db = magnitude_db(freq, s[:, 1, 0], "S21")
    s11_db = magnitude_db(freq, s[:, 0, 0], "S11")
    s22_db = magnitude_db(freq, s[:, 1, 1], "S22")
    s21_min_db, s21_at = least_in_band(freq, s21_db, BAND_HZ, "|S21|")
    s11_max_db, s11_at = greatest_in_band(freq, s11_db, BAND_HZ, "|S11|")
    s22_max_db, s22_at = greatest_in_band(freq, s22_db, BAND_HZ, "|S22|")
    s21_min_22g_db, s21_22g_at = least_in_band(freq, s21_db, BAND_22G_HZ, "|S21|")
    # take K from scikit-rf and mu from its formula, over the whole sweep
    k_min, k_at = least_in_band(freq, rollett_k(two_port), STABILITY_BAND_HZ, "K")
    mu_min, mu_at = least_in_band(freq, mu(s), STABILITY_BAND_HZ, "mu")
    # take the group delay's spread in the band
    delay_s = group_delay_s21_s(two_port, BAND_HZ)
    delay_max_s, delay_max_at = greatest_in_band(freq, delay_s, BAND_HZ, "group delay")
    delay_min_s, delay_min_at = least_in_band(freq, delay_s, BAND_HZ, "group delay")
    figures = [("s21_min_db", s21_min_db), ("s11_max_db", s11_max_db), ("s22_max_db", s22_max_db),
               ("s21_min_22g_db", s21_min_22g_db), ("k_min", k_min), ("mu_min", mu_min),
               ("gd_ripple_ps", (delay_max_s - delay_min_s) * 1e12)]
    note = (f"least S21 at {s21_at / 1e9:.4g} GHz, to 22 GHz at {s21_22g_at / 1e9:.4g} GHz; greatest S11 at "
            f"{s11_at / 1e9:.4g} GHz, S22 at {s22_at / 1e9:.4g} GHz; least K at {k_at / 1e9:.4g} GHz, mu at "
            f"{mu_at / 1e9:.4g} GHz; group delay {delay_min_s * 1e12:.4g} ps at {delay_min_at / 1e9:.4g} GHz "
            f"to {delay_max_s * 1e12:.4g} ps at {delay_max_at / 1e9:.4g} GHz")
    return figures, note


def pdc_w(point):
    """DC power: the supply's voltage times the current it gives, plus each bias pin's current times its voltage.

    ngspice counts a source's current into its + terminal, so the supply's current is negative.
    """
    for name, value in point.items():
        if not math.isfinite(value):
            raise SparamError(f"{name} is not a finite number: {value!r}")
    # take the supply's power, then each bias pin's
    volts, amps = (point[name] for name in SUPPLY)
    supply_w = volts * -amps
    if not supply_w > 0:
        raise SparamError(f"the supply gives {supply_w:g} W ({SUPPLY[0]} = {volts:g} V, {SUPPLY[1]} = {amps:g} A): "
                          "no current drawn, or a source the wrong way round")
    total_w = supply_w
    for tag, (volts_name, amps_name) in BIAS.items():
        bias_w = point[volts_name] * point[amps_name]
        if bias_w < 0:
            raise SparamError(f"the {tag} bias source gives {bias_w:g} W ({volts_name} = {point[volts_name]:g} V, "
                              f"{amps_name} = {point[amps_name]:g} A): a source the wrong way round")
        total_w += bias_w
    return total_w


def figures(folder):
    """(figures, note) of the sp bench from the two files it wrote in folder."""
    folder = Path(folder)
    sparams_path, op_path = folder / SPARAMS_FILE, folder / OP_FILE
    # read each file, and name it in any error of its figures
    freq_hz, vectors = read_wrdata(sparams_path, list(S_NAMES))
    try:
        result, note = sparam_figures(freq_hz, vectors)
    except ValueError as error:
        raise SparamError(f"{sparams_path}: {error}") from None
    names = [*SUPPLY, *(name for pair in BIAS.values() for name in pair)]
    point = single_point(*read_wrdata_real(op_path, "v-sweep", names), op_path)
    try:
        power_w = pdc_w(point)
    except ValueError as error:
        raise SparamError(f"{op_path}: {error}") from None
    result.append(("pdc_mw", power_w * 1e3))
    return result, note
