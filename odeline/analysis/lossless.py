"""Lossless comparisons against a conventional amplifier."""
import math

import numpy as np

from odeline.analysis import dfda
from odeline.analysis import ideal_decks as decks

# Gains over a 4-section conventional amplifier, "Fully Integrated Efficient and Wideband
# Distributed Amplifier Employing Dual-Feed Output Stage With Active Input Split-Stage in
# 0.13 um CMOS", section II.B
PAPER_OVER_CDA_DB = {"wt": 6.0, "wot": 18.0, "one_side": 12.0}

# Idle-end reflection of the left and right split drain lines per case
CASES = {"wt": (0.0, 0.0), "wot": (1.0, 1.0), "one_side": (0.0, 1.0)}

SECTIONS_AS = 2
SECTIONS_DF = 2
LINE_Z0_OHM = 50.0
LINE_FC_HZ = 40e9
# Read the low-frequency limit well under the cut-off, where every form has settled
LOW_X = 0.005


def uniform_line(z0_ohm=LINE_Z0_OHM, fc_hz=LINE_FC_HZ):
    omega_c = 2 * math.pi * fc_hz
    return dfda.Line(2 * z0_ohm / omega_c, 2 / (omega_c * z0_ohm))


def uniform_amplifier(gm_z):
    """A (2-2) amplifier whose four lines are alike, gm given as the product gm x z0."""
    if not isinstance(gm_z, (int, float)) or not math.isfinite(gm_z) or gm_z <= 0:
        raise dfda.AnalysisInputError(f"gm x z0 must be a finite positive number, not {gm_z!r}")
    line = uniform_line()
    gm_s = gm_z / LINE_Z0_OHM
    return dfda.Amplifier(SECTIONS_AS, SECTIONS_DF, gm_s, gm_s, line, line, line, line)


def cda_reference(omega_rad_s, amplifier):
    """4-section conventional amplifier at the same gm and line impedances."""
    return dfda.cda_gain(omega_rad_s, amplifier.gm_as_s, amplifier.n + amplifier.m,
                         amplifier.as_gate, amplifier.as_drain)


def over_cda_db(omega_rad_s, amplifier, case, combine="voltage", printed_reflection=False):
    """Gain of one case over the conventional amplifier, dB.

    printed_reflection reads the idle end as the printed reverse-current factor (1 + reflection)/2
    does: reflection 1 + r in the wave form.
    """
    if case not in CASES:
        raise dfda.AnalysisInputError(f"unknown case {case!r}: one of {sorted(CASES)}")
    left, right = CASES[case]
    if printed_reflection:
        left, right = 1 + left, 1 + right
    gain = dfda.amplifier_gain(omega_rad_s, amplifier, left, right, combine)
    return dfda.to_db(gain / cda_reference(omega_rad_s, amplifier))


def low_omega():
    return np.array([2 * math.pi * LINE_FC_HZ * LOW_X])


def comparison_rows(gm_z):
    """Each case over the conventional amplifier by three readings of the stage equations, dB."""
    amplifier = uniform_amplifier(gm_z)
    omega = low_omega()
    rows = []
    for case in CASES:
        rows.append({
            "case": case,
            "paper_db": PAPER_OVER_CDA_DB[case],
            "voltage_db": float(over_cda_db(omega, amplifier, case, "voltage")[0]),
            "power_db": float(over_cda_db(omega, amplifier, case, "power")[0]),
            "printed_reflection_db": float(over_cda_db(omega, amplifier, case, "power", True)[0]),
        })
    return rows


def gm_z_for(over_cda_db_target):
    """gm x z0 at which the terminated case stands the given dB over the conventional amplifier.

    The lossless ratio is 2 (gm z0)^2, the only place where gm x z0 enters the comparison.
    """
    return math.sqrt(10 ** (over_cda_db_target / 10) / 2)


def cascade_over_cda_db(gm_z, case, x=0.02):
    """One case of the ideal-element cascade over the conventional amplifier at x of the cut-off, dB."""
    if case not in CASES:
        raise dfda.AnalysisInputError(f"unknown case {case!r}: one of {sorted(CASES)}")
    amplifier = uniform_amplifier(gm_z)
    line = amplifier.as_gate
    spec = decks.LineSpec(line.l_h, line.c_f, SECTIONS_AS)
    f_hz = x * LINE_FC_HZ
    # Read the first point of a short sweep: ngspice needs a span
    sweep = decks.Sweep(3, f_hz, 2 * f_hz)
    result = decks.run_cascade(spec, spec, spec, spec, amplifier.gm_as_s, amplifier.gm_df_s, case, sweep)
    omega = np.array([2 * math.pi * result.freq_hz[0]])
    return float(dfda.to_db(result.gain[:1] / cda_reference(omega, amplifier))[0])
