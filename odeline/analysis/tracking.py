"""Gain equations against the ideal-element decks."""
import math

import numpy as np

from odeline.analysis import dfda
from odeline.analysis import ideal_decks as decks

# Compare below this fraction of the lowest line cut-off: past it the decks' plain resistive
# terminations stand off the image impedance that the equations assume
TRACK_X_MAX = 0.40
TOLERANCE_DB = 1.2
SWEEP_POINTS = 24

IDLE_REFLECTION = {"terminated": 0.0, "open": 1.0}
STAGE_CASES = {"wt": ("terminated", "terminated"), "wot": ("open", "open"),
               "one_side": ("terminated", "open")}


def uniform_spec(z0_ohm, fc_hz, taps=2, **losses):
    """Deck line of a given z0 and cut-off."""
    omega_c = 2 * math.pi * fc_hz
    return decks.LineSpec(2 * z0_ohm / omega_c, 2 / (omega_c * z0_ohm), taps, **losses)


def with_taps(spec, taps):
    """The same line with another tap count."""
    return decks.LineSpec(spec.l_h, spec.c_f, taps, spec.r_series_ohm, spec.r_gate_ohm, spec.r_shunt_ohm,
                          spec.c_series_f)


def reference_sets():
    """Lines alike at 50 ohm and 40 GHz, gm 20 mS: {name: ((as gate, as drain, df gate, df drain), gm as, gm df)}."""
    gate = dict(r_series_ohm=1.5, r_gate_ohm=5.0)
    drain = dict(r_series_ohm=1.5, r_shunt_ohm=1000.0)
    lossy = (uniform_spec(50, 40e9, **gate), uniform_spec(50, 40e9, **drain),
             uniform_spec(50, 40e9, **gate), uniform_spec(50, 40e9, **drain))
    return {"lossless": ((uniform_spec(50, 40e9),) * 4, 0.02, 0.02), "lossy": (lossy, 0.02, 0.02)}


def equation_line(spec):
    """The equations' view of a deck line: a gate behind a series capacitor shows their series value."""
    r_shunt_ohm = math.inf if spec.r_shunt_ohm is None else spec.r_shunt_ohm
    c_f = spec.c_f
    if spec.c_series_f is not None:
        c_f = spec.c_series_f * spec.c_f / (spec.c_series_f + spec.c_f)
    return dfda.Line(spec.l_h, c_f, spec.r_series_ohm, spec.r_gate_ohm, r_shunt_ohm)


def effective_gm_s(gm_s, spec):
    """gm seen from the tap: a series capacitor divides the control voltage."""
    if spec.c_series_f is None:
        return gm_s
    return gm_s * spec.c_series_f / (spec.c_series_f + spec.c_f)


def sweep_for(*specs):
    """Fixed-count sweep from 2 % to the tracked fraction of the lowest cut-off."""
    fc_hz = min(equation_line(spec).omega_c_rad_s for spec in specs) / (2 * math.pi)
    return decks.Sweep(SWEEP_POINTS, 0.02 * fc_hz, TRACK_X_MAX * fc_hz)


def worst_deviation_db(freq_hz, equation_gain, deck_gain):
    """(signed deviation of greatest magnitude in dB, its frequency) of equation over deck."""
    equation_db = dfda.to_db(equation_gain)
    deck_db = dfda.to_db(deck_gain)
    if equation_db.shape != deck_db.shape or deck_db.shape != np.shape(freq_hz):
        raise dfda.AnalysisInputError("equation, deck and frequency arrays differ in length")
    deviation = equation_db - deck_db
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(np.asarray(freq_hz)[index])


def shape_deviation_db(freq_hz, equation_db, simulated_db):
    """(signed worst deviation in dB, its frequency) of the equations' S21 over the simulated one, each
    taken relative to its value at the first frequency: the shape, not the level."""
    freq_hz, equation_db, simulated_db = (np.asarray(x, dtype=float) for x in (freq_hz, equation_db, simulated_db))
    if not (freq_hz.shape == equation_db.shape == simulated_db.shape) or freq_hz.ndim != 1 or len(freq_hz) < 2:
        raise dfda.AnalysisInputError("frequency, equation and simulated arrays must be one length of 2 or more")
    if not (np.all(np.isfinite(equation_db)) and np.all(np.isfinite(simulated_db))):
        raise dfda.AnalysisInputError("equation or simulated S21 holds NaN or infinity")
    deviation = (equation_db - equation_db[0]) - (simulated_db - simulated_db[0])
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(freq_hz[index])


def track_cda(gate, drain, gm_s):
    sweep = sweep_for(gate, drain)
    result = decks.run_cda(gate, drain, gm_s, sweep)
    omega = 2 * math.pi * result.freq_hz
    equation = dfda.cda_gain(omega, gm_s, gate.taps, equation_line(gate), equation_line(drain))
    return worst_deviation_db(result.freq_hz, equation, result.gain)


def track_as_stage(gate, drain, gm_s, idle):
    sweep = sweep_for(gate, drain)
    result = decks.run_as_stage(gate, drain, gm_s, sweep, idle, idle)
    omega = 2 * math.pi * result.freq_hz
    equation = dfda.as_gain_wot(omega, gm_s, gate.taps, equation_line(gate), equation_line(drain),
                                IDLE_REFLECTION[idle])
    return worst_deviation_db(result.freq_hz, equation, result.gain_left)


def track_df_stage(gate, drain, gm_s):
    sweep = sweep_for(gate, drain)
    result = decks.run_df_stage(gate, drain, gm_s, sweep)
    omega = 2 * math.pi * result.freq_hz
    equation = dfda.df_gain(omega, effective_gm_s(gm_s, gate), gate.taps, equation_line(gate),
                            equation_line(drain))
    return worst_deviation_db(result.freq_hz, equation, result.gain)


def equation_amplifier(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s):
    return dfda.Amplifier(as_gate.taps, df_gate.taps, effective_gm_s(gm_as_s, as_gate),
                          effective_gm_s(gm_df_s, df_gate), equation_line(as_gate),
                          equation_line(as_drain), equation_line(df_gate), equation_line(df_drain))


def staged_deck_gain(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep):
    """Whole-amplifier gain from the stage decks: each split line into a matched load, its wave
    then fed to the dual-feed gate line, both sides at once by superposition."""
    idle_left, idle_right = STAGE_CASES[case]
    split = decks.run_as_stage(as_gate, as_drain, gm_as_s, sweep, idle_left, idle_right)
    from_left = decks.run_df_stage(df_gate, df_drain, gm_df_s, sweep, 1.0, 0.0)
    from_right = decks.run_df_stage(df_gate, df_drain, gm_df_s, sweep, 0.0, 1.0)
    # Carry each side's delivered power across the interstage as a source of the gate line's impedance
    scale = 2 * math.sqrt(df_gate.z0_ohm / as_drain.z0_ohm)
    feed_left = scale * split.v_out_left_v
    feed_right = scale * split.v_out_right_v
    end_left = feed_left * from_left.i_load_left_a + feed_right * from_right.i_load_left_a
    end_right = feed_left * from_left.i_load_right_a + feed_right * from_right.i_load_right_a
    p_out_w = (np.abs(end_left) ** 2 + np.abs(end_right) ** 2) * df_drain.z0_ohm / 2
    p_in_w = 1.0 / (8 * as_gate.z0_ohm)
    return split.freq_hz, p_out_w / p_in_w


def track_staged(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case):
    sweep = sweep_for(as_gate, as_drain, df_gate, df_drain)
    freq_hz, deck_gain = staged_deck_gain(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep)
    left, right = (IDLE_REFLECTION[end] for end in STAGE_CASES[case])
    amplifier = equation_amplifier(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s)
    equation = dfda.amplifier_gain(2 * math.pi * freq_hz, amplifier, left, right, "voltage")
    return worst_deviation_db(freq_hz, equation, deck_gain)


def track_cascade(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case):
    """The whole circuit in one deck: the split lines run straight into the dual-feed gate line."""
    sweep = sweep_for(as_gate, as_drain, df_gate, df_drain)
    result = decks.run_cascade(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep)
    left, right = (IDLE_REFLECTION[end] for end in STAGE_CASES[case])
    amplifier = equation_amplifier(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s)
    equation = dfda.amplifier_gain(2 * math.pi * result.freq_hz, amplifier, left, right, "voltage")
    return worst_deviation_db(result.freq_hz, equation, result.gain)


def tracks(deviation_db):
    """True where a worst deviation lies within the tolerance."""
    deviation_db = float(deviation_db)
    if math.isnan(deviation_db):
        raise dfda.AnalysisInputError("the deviation is NaN")
    return abs(deviation_db) <= TOLERANCE_DB
