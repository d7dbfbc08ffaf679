"""Line values, cut-offs and gain estimates of the amplifier."""
import math
from dataclasses import dataclass, replace

import numpy as np

from odeline.analysis import dfda
from odeline.analysis import ideal_decks as decks
from odeline.analysis import tracking

SECTIONS = 2
Z_SYSTEM_OHM = 50.0
BAND_HZ = (3e9, 15e9)
STRETCH_BAND_HZ = (3e9, 22e9)
BAND_EDGES_HZ = (15e9, 22e9)
# Spiral quality factor at 10 GHz, held constant over the band: a stand-in until the spiral model exists
Q_AT_10_GHZ = 11.0
# Keep every line's cut-off this far over the upper stretch-band edge
CUTOFF_MARGIN = 1.5
SWEEP_POINTS = 77
DF_DRAIN_Z_OHM = 2 * Z_SYSTEM_OHM


@dataclass(frozen=True)
class LineValues:
    """Inductance per section of each line and the dual-feed gates' series capacitance."""

    lg_h: float
    lint_h: float
    ld_h: float
    cc_f: float

    def __post_init__(self):
        for name in ("lg_h", "lint_h", "ld_h", "cc_f"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise dfda.AnalysisInputError(f"{name} must be finite and positive, not {value!r}")


# Line values of Table 1, "Fully Integrated Efficient and Wideband Distributed Amplifier ...", section III
TABLE_1 = LineValues(lg_h=0.4e-9, lint_h=0.23e-9, ld_h=0.12e-9, cc_f=0.5e-12)


@dataclass(frozen=True)
class Devices:
    """Small-signal values of one active-split and one dual-feed device at their bias."""

    gm_as_s: float
    cgg_as_f: float
    cdd_as_f: float
    rg_as_ohm: float
    rds_as_ohm: float
    gm_df_s: float
    cgg_df_f: float
    cdd_df_f: float
    rg_df_ohm: float
    rds_df_ohm: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise dfda.AnalysisInputError(f"{name} must be finite and positive, not {value!r}")


def devices_from(as_figures, df_figures):
    """Devices from two operating points; the 1 GHz capacitances, because the rfmode=1 model's
    quasi-static ones leave out its non-quasi-static gate charge."""
    return Devices(as_figures.gm_s, as_figures.cgg_ac_f, as_figures.cdd_ac_f, as_figures.rg_ohm,
                   as_figures.rds_ac_ohm, df_figures.gm_s, df_figures.cgg_ac_f, df_figures.cdd_ac_f,
                   df_figures.rg_ohm, df_figures.rds_ac_ohm)


def series_r_ohm(l_h):
    return 2 * math.pi * 10e9 * l_h / Q_AT_10_GHZ


def line_specs(devices, values, r_series=None):
    """Deck lines (as gate, as drain, df gate, df drain): a pair on each active-split gate tap.

    r_series: {"lg", "lint", "ld": ohm of one whole section}, for lines of known loss; else each
    takes the Q of the stand-in spiral.
    """
    d, v = devices, values
    r = r_series or {"lg": series_r_ohm(v.lg_h), "lint": series_r_ohm(v.lint_h), "ld": series_r_ohm(v.ld_h)}
    return (decks.LineSpec(v.lg_h, 2 * d.cgg_as_f, SECTIONS, r["lg"], d.rg_as_ohm / 2),
            decks.LineSpec(v.lint_h, d.cdd_as_f, SECTIONS, r["lint"], r_shunt_ohm=d.rds_as_ohm),
            decks.LineSpec(v.lint_h, d.cgg_df_f, SECTIONS, r["lint"], d.rg_df_ohm, c_series_f=v.cc_f),
            decks.LineSpec(v.ld_h, d.cdd_df_f, SECTIONS, r["ld"], r_shunt_ohm=d.rds_df_ohm))


def amplifier(devices, values, r_series=None):
    return tracking.equation_amplifier(*line_specs(devices, values, r_series), devices.gm_as_s, devices.gm_df_s)


def cutoff_rows(devices, values):
    """Each line's z0 and cut-off 2/sqrt(L C), with its margin over the band edges."""
    a = amplifier(devices, values)
    names = ("active-split gate line (Lg, both gates of a pair)",
             "active-split drain line (Lint, Cdd)",
             "dual-feed gate line (Lint, Cgg through C_C)",
             "dual-feed drain line (Ld, Cdd)")
    rows = []
    for name, line in zip(names, (a.as_gate, a.as_drain, a.df_gate, a.df_drain)):
        fc_hz = line.omega_c_rad_s / (2 * math.pi)
        rows.append({"line": name, "l_h": line.l_h, "c_f": line.c_f, "z0_ohm": line.z0_ohm, "fc_hz": fc_hz,
                     "over_15_ghz": fc_hz / BAND_EDGES_HZ[0], "over_22_ghz": fc_hz / BAND_EDGES_HZ[1]})
    return rows


def band_frequencies_hz(band_hz=STRETCH_BAND_HZ):
    return np.linspace(band_hz[0], band_hz[1], SWEEP_POINTS)


def s21_db(freq_hz, devices, values, r_series=None):
    """|S21| in a 50 ohm system: the equations' gain with the input's mismatch, an ideal output combiner."""
    a = amplifier(devices, values, r_series)
    omega = 2 * math.pi * np.asarray(freq_hz, dtype=float)
    gain = dfda.amplifier_gain(omega, a, 0.0, 0.0)
    x = omega / a.as_gate.omega_c_rad_s
    z_in = a.as_gate.z0_ohm * np.sqrt(1 - x ** 2)
    reflection = (z_in - Z_SYSTEM_OHM) / (z_in + Z_SYSTEM_OHM)
    return dfda.to_db(gain * (1 - reflection ** 2))


def band_min_db(freq_hz, values_db, band_hz):
    """Least value inside the band, both edges interpolated."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    low, high = band_hz
    if freq_hz.shape != values_db.shape or freq_hz.size < 2:
        raise dfda.AnalysisInputError("frequencies and values differ in length or are fewer than two")
    if not np.all(np.isfinite(values_db)) or np.any(np.diff(freq_hz) <= 0):
        raise dfda.AnalysisInputError("values not finite or frequencies not increasing")
    if low < freq_hz[0] or high > freq_hz[-1] or low >= high:
        raise dfda.AnalysisInputError(f"band {low / 1e9:g}-{high / 1e9:g} GHz is not inside the sweep")
    inside = values_db[(freq_hz > low) & (freq_hz < high)]
    edges = np.interp([low, high], freq_hz, values_db)
    return float(np.min(np.concatenate([inside, edges])))


def cutoffs_clear(devices, values):
    return all(row["over_22_ghz"] >= CUTOFF_MARGIN for row in cutoff_rows(devices, values))


def propose(devices_tt):
    """Line values from three rules at the typical corner, rounded to 10 pH.

    Lg makes the input gate line 50 ohm. Ld makes each end of the dual-feed drain line 100 ohm, so
    that the two ends meet at the combiner in 50 ohm without a transformer. Lint sets the dual-feed
    gate line's cut-off to that of the input gate line, so that the interstage limits no more than
    the input does; the split drain lines, lighter loaded, sit at a higher impedance and cut-off.
    """
    d = devices_tt
    lg_h = round(Z_SYSTEM_OHM ** 2 * 2 * d.cgg_as_f, 11)
    ld_h = round(DF_DRAIN_Z_OHM ** 2 * d.cdd_df_f, 11)
    omega_input = dfda.cutoff_rad_s(lg_h, 2 * d.cgg_as_f)
    _, c_tap_f, _ = dfda.series_capacitor_gate(d.gm_df_s, d.cgg_df_f, TABLE_1.cc_f)
    lint_h = round(4 / (omega_input ** 2 * c_tap_f), 11)
    return LineValues(lg_h, lint_h, ld_h, TABLE_1.cc_f)


def deck_s21_db(devices, values, band_hz=STRETCH_BAND_HZ, case="wt", l_scale=None):
    """(freq_hz, |S21| dB, V(ASL), V(ASR)) of the ideal cascade deck with the same lines, same input mismatch."""
    specs = line_specs(devices, values)
    sweep = decks.Sweep(SWEEP_POINTS, band_hz[0], band_hz[1])
    result = decks.run_cascade(*specs, devices.gm_as_s, devices.gm_df_s, case, sweep, l_scale)
    a = amplifier(devices, values)
    x = 2 * math.pi * result.freq_hz / a.as_gate.omega_c_rad_s
    z_in = specs[0].z0_ohm * np.sqrt(1 - x ** 2)
    reflection = (z_in - Z_SYSTEM_OHM) / (z_in + Z_SYSTEM_OHM)
    return result.freq_hz, dfda.to_db(result.gain * (1 - reflection ** 2)), result.v_asl_v, result.v_asr_v


def cc_shorted(devices, df_gate_at_vdd, values, freq_hz):
    """(S21 dB, dual-feed gate-line cut-off Hz) with each dual-feed gate wired straight to the line.

    df_gate_at_vdd holds the dual-feed device's figures with its gate at the line's DC level, VDD,
    which the short sets. The gate line then sees the full gate capacitance: a series capacitance of
    1 uF stands for the wire, as it no longer divides.
    """
    f = df_gate_at_vdd
    shorted = replace(devices, gm_df_s=f.gm_s, cgg_df_f=f.cgg_ac_f, cdd_df_f=f.cdd_ac_f, rg_df_ohm=f.rg_ohm,
                      rds_df_ohm=f.rds_ac_ohm)
    wired = replace(values, cc_f=1e-6)
    return s21_db(freq_hz, shorted, wired), cutoff_rows(shorted, wired)[2]["fc_hz"]


def lint_scaled_imbalance(devices, values, factor=1.5, band_hz=BAND_HZ):
    """Worst (gain dB, phase deg) of V(ASL)/V(ASR) over the band with the right split line's
    inductor between its taps scaled, from the ideal cascade deck."""
    scale = ("as_drain_right", (1.0, factor, 1.0))
    freq_hz, _, v_asl, v_asr = deck_s21_db(devices, values, band_hz, "wt", scale)
    gain_db, phase_deg = dfda.side_imbalance(2 * math.pi * freq_hz, v_asl, v_asr)
    return dfda.worst_abs(gain_db), dfda.worst_abs(phase_deg), freq_hz, gain_db, phase_deg


def lint_scaled_phase_estimate_deg(devices, values, factor=1.5, f_hz=BAND_HZ[1]):
    """First-order phase: one section's phase 2 asin(w/wc) grows as its L does."""
    drain = amplifier(devices, values).as_drain
    scaled = dfda.Line(drain.l_h * factor, drain.c_f)
    omega = np.array([2 * math.pi * f_hz])
    return float(np.degrees(dfda.phase_rad(omega, scaled)[0] - dfda.phase_rad(omega, drain.lossless())[0]))
