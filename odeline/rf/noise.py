"""Noise figure of the noise bench"""
from pathlib import Path

import numpy as np

from odeline.rf.sparams import BAND_HZ, greatest_in_band, least_in_band
from odeline.worst import FigureError
from odeline.wrdata import read_wrdata_real

FILE = "noise_spectrum.txt"
INPUT_NOISE = "inoise_spectrum"
SOURCE_OHM = 50
# refer the figure to the standard source temperature, whatever the corner's
T0_K = 290.0
BOLTZMANN_J_PER_K = 1.380649e-23


class NoiseError(FigureError):
    """An input from which no noise figure can be told."""


def source_noise_v2_per_hz(source_ohm=SOURCE_OHM):
    """4 k T0 Rs: the source resistor's own noise voltage density squared at 290 K."""
    return 4 * BOLTZMANN_J_PER_K * T0_K * source_ohm


def nf_db(freq_hz, inoise_v_per_rthz, source_ohm=SOURCE_OHM):
    """10 log10(1 + en^2 / (4 k T0 Rs)) at each point.

    en is the block's own noise referred to the source, in V per root Hz, with the source and load
    resistors noiseless; 1 + en^2 / (4 k T0 Rs) is then the total noise over the source's own at 290 K.
    A zero en means that no noise source reached the output, so it fails.
    """
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(inoise_v_per_rthz, dtype=float)
    if density.shape != freq.shape:
        raise NoiseError(f"{len(freq)} frequencies but {density.size} noise values")
    bad = np.nonzero(~np.isfinite(density) | (density <= 0))[0]
    if len(bad):
        raise NoiseError(f"{INPUT_NOISE} is {density[bad[0]]:g} at {freq[bad[0]] / 1e9:.6g} GHz, "
                         "not a positive number: no noise reached the output")
    return 10 * np.log10(1 + density ** 2 / source_noise_v2_per_hz(source_ohm))


def nf_figures(freq_hz, inoise_v_per_rthz, band_hz=BAND_HZ):
    """(figures, note): the greatest and least noise figure over the band, edges interpolated."""
    values_db = nf_db(freq_hz, inoise_v_per_rthz)
    nf_max_db, max_at = greatest_in_band(freq_hz, values_db, band_hz, "noise figure")
    nf_min_db, min_at = least_in_band(freq_hz, values_db, band_hz, "noise figure")
    note = (f"greatest noise figure at {max_at / 1e9:.4g} GHz, least {nf_min_db:.4g} dB at {min_at / 1e9:.4g} GHz; "
            f"source at {T0_K:g} K")
    return [("nf_max_db", nf_max_db), ("nf_min_db", nf_min_db)], note


def figures(folder):
    """(figures, note) of the noise bench from the file it wrote in folder."""
    path = Path(folder) / FILE
    freq_hz, vectors = read_wrdata_real(path, "frequency", [INPUT_NOISE])
    try:
        return nf_figures(freq_hz, vectors[INPUT_NOISE])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
