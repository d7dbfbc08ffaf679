"""Inductance, Q and self-resonance figures"""
import math

import pytest

from odeline.rf.inductance import InductanceError, impedance_ohm, l_h_and_q, point, self_resonance_hz


def series_rlc_parallel_c(freq_hz, l_h, r_ohm, c_f):
    """Z of L in series with R, shunted by C: self-resonance near 1 / (2 pi sqrt(L C))."""
    omega = 2 * math.pi * freq_hz
    z_series = complex(r_ohm, omega * l_h)
    return 1 / (1 / z_series + 1j * omega * c_f)


def test_l_and_q_of_a_known_coil():
    print("inductance: 1 nH, 2 ohm at 10 GHz")
    l_h, q = l_h_and_q(10e9, complex(2.0, 2 * math.pi * 10e9 * 1e-9))
    assert l_h == pytest.approx(1e-9)
    assert q == pytest.approx(2 * math.pi * 10 / 2)


def test_impedance_takes_the_source_sign():
    # ngspice reports -I for a source that drives current into the port
    z = impedance_ohm(-1 / complex(2.0, 62.8))
    assert z == pytest.approx(complex(2.0, 62.8))


def test_self_resonance_of_a_known_tank():
    freq_hz = [k * 1e9 for k in range(1, 101)]
    z = [series_rlc_parallel_c(f, 3.5e-9, 3.0, 20e-15) for f in freq_hz]
    expected_hz = 1 / (2 * math.pi * math.sqrt(3.5e-9 * 20e-15))
    assert self_resonance_hz(freq_hz, z) == pytest.approx(expected_hz, rel=0.01)
    # a C four times larger halves the resonance: a factor of 2 shows
    z4 = [series_rlc_parallel_c(f, 3.5e-9, 3.0, 80e-15) for f in freq_hz]
    assert self_resonance_hz(freq_hz, z4) == pytest.approx(expected_hz / 2, rel=0.01)


def test_no_resonance_in_the_sweep_is_none():
    freq_hz = [k * 1e9 for k in range(1, 101)]
    z = [series_rlc_parallel_c(f, 0.3e-9, 1.0, 5e-15) for f in freq_hz]
    assert self_resonance_hz(freq_hz, z) is None


@pytest.mark.parametrize("freq_hz, z, words", [
    ([1e9], [1j], "needs 2"),
    ([2e9, 1e9], [1j, 2j], "increase"),
    ([1e9, 2e9], [-1j, 2j], "not inductive"),
])
def test_resonance_refuses_a_bad_sweep(freq_hz, z, words):
    with pytest.raises(InductanceError, match=words):
        self_resonance_hz(freq_hz, z)


@pytest.mark.parametrize("current", [0, complex(math.nan, 1)])
def test_impedance_refuses_no_current(current):
    with pytest.raises(InductanceError):
        impedance_ohm(current)


def test_lossless_or_reversed_port_fails():
    with pytest.raises(InductanceError, match="no loss"):
        l_h_and_q(1e9, complex(0.0, 6.0))
    with pytest.raises(InductanceError, match="no loss"):
        l_h_and_q(1e9, complex(-2.0, 6.0))
    with pytest.raises(InductanceError):
        l_h_and_q(0.0, complex(2.0, 6.0))


def test_point_finds_the_frequency():
    assert point([1e9, 5e9, 10e9], 5e9) == 1
    with pytest.raises(InductanceError):
        point([1e9, 5e9, 10e9], 20e9)
