"""Balance of the two active-split outputs"""
from pathlib import Path

import numpy as np

from odeline.rf.sparams import BAND_HZ, greatest_point, in_band
from odeline.worst import FigureError
from odeline.wrdata import read_wrdata

FILE = "split_ac.txt"
LEFT, RIGHT = "v(xdut.asl)", "v(xdut.asr)"


class SplitError(FigureError):
    """An input from which no imbalance can be told."""


def ratio(freq_hz, left, right):
    """V(ASL) / V(ASR) at each point; a zero output fails."""
    left, right = np.asarray(left, dtype=complex), np.asarray(right, dtype=complex)
    if left.shape != (len(freq_hz),) or right.shape != (len(freq_hz),):
        raise SplitError(f"{len(freq_hz)} frequencies, {left.size} values of {LEFT} and {right.size} of {RIGHT}")
    for name, values in ((LEFT, left), (RIGHT, right)):
        zero = np.nonzero(values == 0)[0]
        if len(zero):
            raise SplitError(f"{name} is zero at {freq_hz[zero[0]] / 1e9:.6g} GHz")
    return left / right


def imbalance(freq_hz, left, right, band_hz=BAND_HZ):
    """((amplitude dB, its frequency), (phase deg, its frequency)), the greatest of each over the band.

    Amplitude is |20 log10 |V(ASL)/V(ASR)||, phase |arg(V(ASL)/V(ASR))|, the angle taken in -180 to
    180 deg. At a band edge between sweep points the complex ratio is interpolated, so that a phase
    near 180 deg is not averaged across the wrap.
    """
    band_freq, band_ratio = in_band(freq_hz, ratio(freq_hz, left, right), band_hz)
    if np.any(band_ratio == 0):
        raise SplitError("the ratio interpolated at a band edge is zero")
    amplitude_db = np.abs(20 * np.log10(np.abs(band_ratio)))
    phase_deg = np.abs(np.degrees(np.angle(band_ratio)))
    return (greatest_point(band_freq, amplitude_db, "amplitude imbalance"),
            greatest_point(band_freq, phase_deg, "phase imbalance"))


def figures(folder):
    """(figures, note) of the split bench from the file it wrote in folder."""
    path = Path(folder) / FILE
    freq_hz, vectors = read_wrdata(path, [LEFT, RIGHT])
    try:
        (amplitude_db, amplitude_at), (phase_deg, phase_at) = imbalance(freq_hz, vectors[LEFT], vectors[RIGHT])
    except ValueError as error:
        raise SplitError(f"{path}: {error}") from None
    return ([("amp_imbalance_db", amplitude_db), ("phase_imbalance_deg", phase_deg)],
            f"greatest amplitude imbalance at {amplitude_at / 1e9:.4g} GHz, phase at {phase_at / 1e9:.4g} GHz")
