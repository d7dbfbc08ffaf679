"""Gain equations of the active-split dual-feed amplifier."""
import math
from dataclasses import dataclass

import numpy as np


class AnalysisInputError(ValueError):
    """An input from which no gain can be told."""


def _number(name, value, low=None, low_open=False, allow_inf=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise AnalysisInputError(f"{name} is not a number: {value!r}") from None
    if math.isnan(value) or (math.isinf(value) and not allow_inf):
        raise AnalysisInputError(f"{name} is {value}")
    if low is not None and (value < low or (low_open and value == low)):
        bound = ">" if low_open else ">="
        raise AnalysisInputError(f"{name} = {value:g} must be {bound} {low:g}")
    return value


def _omega(omega_rad_s):
    omega = np.asarray(omega_rad_s, dtype=float)
    if omega.size == 0:
        raise AnalysisInputError("no frequency given")
    if not np.all(np.isfinite(omega)) or np.any(omega <= 0):
        raise AnalysisInputError("angular frequency must be finite and positive")
    return omega


def _sections(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise AnalysisInputError(f"{name} must be a whole number of sections >= 1, not {value!r}")
    return int(value)


@dataclass(frozen=True)
class Line:
    """One artificial line of identical lumped sections, values per section."""

    l_h: float
    c_f: float
    r_series_ohm: float = 0.0
    r_gate_ohm: float = 0.0
    r_shunt_ohm: float = math.inf

    def __post_init__(self):
        _number("l_h", self.l_h, 0.0, low_open=True)
        _number("c_f", self.c_f, 0.0, low_open=True)
        _number("r_series_ohm", self.r_series_ohm, 0.0)
        _number("r_gate_ohm", self.r_gate_ohm, 0.0)
        _number("r_shunt_ohm", self.r_shunt_ohm, 0.0, low_open=True, allow_inf=True)

    @property
    def z0_ohm(self):
        return math.sqrt(self.l_h / self.c_f)

    @property
    def omega_c_rad_s(self):
        return cutoff_rad_s(self.l_h, self.c_f)

    @property
    def omega_g_rad_s(self):
        """Gate cut-off 1/(Rg C); infinite for a line without gate resistance."""
        if self.r_gate_ohm == 0:
            return math.inf
        return 1.0 / (self.r_gate_ohm * self.c_f)

    def lossless(self):
        return Line(self.l_h, self.c_f)


def cutoff_rad_s(l_h, c_f):
    """Cut-off 2/sqrt(L C) of a constant-k lumped line."""
    l_h = _number("l_h", l_h, 0.0, low_open=True)
    c_f = _number("c_f", c_f, 0.0, low_open=True)
    return 2.0 / math.sqrt(l_h * c_f)


def _normalised(omega, line):
    x = omega / line.omega_c_rad_s
    if np.any(x >= 1):
        raise AnalysisInputError(
            f"frequency reaches the line's cut-off {line.omega_c_rad_s / (2 * math.pi) / 1e9:.3g} GHz: "
            "the equations hold below it only")
    return x


# Equation (15): gate-line attenuation per section, nepers
def attenuation_gate_np(omega_rad_s, line):
    omega = _omega(omega_rad_s)
    x = _normalised(omega, line)
    a = line.omega_c_rad_s * line.r_gate_ohm * line.c_f
    c = line.r_series_ohm / (line.l_h * line.omega_c_rad_s)
    return (c + a * x ** 2) / np.sqrt(1 - (1 - a ** 2) * x ** 2)


# Equation (16): drain-line attenuation per section, nepers
def attenuation_drain_np(omega_rad_s, line):
    omega = _omega(omega_rad_s)
    x = _normalised(omega, line)
    b = 0.0 if math.isinf(line.r_shunt_ohm) else 1.0 / (line.r_shunt_ohm * line.c_f * line.omega_c_rad_s)
    d = line.r_series_ohm / (line.l_h * line.omega_c_rad_s)
    return (b + d) / np.sqrt(1 - x ** 2)


def phase_rad(omega_rad_s, line):
    """Phase per section of the lossless lumped line, 2 asin(w/wc)."""
    omega = _omega(omega_rad_s)
    return 2 * np.arcsin(_normalised(omega, line))


def propagation(omega_rad_s, line, kind):
    """gamma = alpha + j beta per section; alpha from (15) for a gate line, (16) for a drain line."""
    if kind == "gate":
        alpha = attenuation_gate_np(omega_rad_s, line)
    elif kind == "drain":
        alpha = attenuation_drain_np(omega_rad_s, line)
    else:
        raise AnalysisInputError(f"line kind must be 'gate' or 'drain', not {kind!r}")
    return alpha + 1j * phase_rad(omega_rad_s, line)


def _sinh_ratio(x, n):
    """sinh(n x / 2) / sinh(x / 2), which tends to n as x tends to 0."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-9
    safe = np.where(small, 1.0, x)
    return np.where(small, n, np.sinh(n * safe / 2) / np.sinh(safe / 2))


def _gate_division(omega, omega_g):
    """exp(-j atan(w/wg)) / sqrt(1 + (w/wg)^2), the gate's R-C division."""
    if math.isinf(omega_g):
        return np.ones_like(omega, dtype=complex)
    return 1.0 / (1 + 1j * omega / omega_g)


# Equation (4): voltage on the k-th gate
def gate_voltage(omega_rad_s, v_in, k, gate):
    """Gate k sits (k - 1/2) sections from the input port; v_in is the port's incident wave."""
    omega = _omega(omega_rad_s)
    k = _sections("k", k)
    gamma_g = propagation(omega, gate, "gate")
    x = _normalised(omega, gate)
    return (v_in * np.exp(-(2 * k - 1) * gamma_g / 2) * _gate_division(omega, gate.omega_g_rad_s)
            / np.sqrt(1 - x ** 2))


# Equation (2): direct current towards the load
def forward_current(gm_s, gate_voltages, gamma_d):
    """Half of each device's current travels (n - k) sections to the last tap."""
    gm_s = _number("gm_s", gm_s, 0.0, low_open=True)
    n = len(gate_voltages)
    _sections("taps", n)
    return 0.5 * gm_s * sum(v * np.exp(-(n - k) * gamma_d) for k, v in enumerate(gate_voltages, 1))


# Equation (3): reverse current returned by the idle end
def reverse_current(gm_s, gate_voltages, gamma_d, reflection):
    """Half of each device's current runs to the idle end, is reflected there and runs to the last tap.

    reflection is the idle end's voltage reflection factor: 1 open, 0 terminated. The printed
    equation carries (1 + reflection)/2 and exponent (n + k - 2); this form carries reflection/2,
    so that a terminated end returns nothing (equation (7)), and exponent (n + k - 1), the path of
    a line that ends in half a section beyond its first tap.
    """
    gm_s = _number("gm_s", gm_s, 0.0, low_open=True)
    n = len(gate_voltages)
    _sections("taps", n)
    return 0.5 * reflection * gm_s * sum(v * np.exp(-(n + k - 1) * gamma_d)
                                         for k, v in enumerate(gate_voltages, 1))


# Equation (1): current delivered by a split drain line to its load
def as_load_current(forward, reverse, gamma_d):
    return np.exp(-gamma_d / 2) * (forward + reverse)


# Equations (5) and (7): closed form of (1) with (2), (3) and (4)
def as_current(omega_rad_s, v_in, gm_s, n, gate, drain, reflection):
    """reflection 1 gives (5), without idle terminations; 0 gives (7), with them."""
    omega = _omega(omega_rad_s)
    n = _sections("n", n)
    gm_s = _number("gm_s", gm_s, 0.0, low_open=True)
    gamma_g = propagation(omega, gate, "gate")
    gamma_d = propagation(omega, drain, "drain")
    x = _normalised(omega, gate)
    front = (gm_s * v_in * np.exp(-n * (gamma_d + gamma_g) / 2) * _gate_division(omega, gate.omega_g_rad_s)
             / (2 * np.sqrt(1 - x ** 2)))
    return front * (_sinh_ratio(gamma_d - gamma_g, n)
                    + reflection * _sinh_ratio(gamma_d + gamma_g, n) * np.exp(-n * gamma_d))


# Equation (5a): power that the gate line takes from its source
def gate_line_power_w(omega_rad_s, v_in, gate):
    """|v|^2 / (2 Zt) with Zt = z0 sqrt(1 - x^2), the image impedance at a port half a section from a tap.

    The printed form multiplies by the impedance where it must divide.
    """
    omega = _omega(omega_rad_s)
    x = _normalised(omega, gate)
    return np.abs(v_in) ** 2 / (2 * gate.z0_ohm * np.sqrt(1 - x ** 2))


# Equation (5b): power that a drain line delivers to its load
def drain_line_power_w(omega_rad_s, current, drain):
    """|i|^2 Zpi / 2 with Zpi = z0 / sqrt(1 - x^2), the image impedance at the tap where the wave is counted."""
    omega = _omega(omega_rad_s)
    x = _normalised(omega, drain)
    return np.abs(current) ** 2 * drain.z0_ohm / (2 * np.sqrt(1 - x ** 2))


def _stage_gain(omega, gate, drain, current):
    return drain_line_power_w(omega, current, drain) / gate_line_power_w(omega, 1.0, gate)


# Equation (6): one side of the active-split stage without idle terminations
def as_gain_wot(omega_rad_s, gm_s, n, gate, drain, reflection=1.0):
    omega = _omega(omega_rad_s)
    current = as_current(omega, 1.0, gm_s, n, gate, drain, reflection)
    return _stage_gain(omega, gate, drain, current)


# Equation (8): one side of the active-split stage with idle terminations
def as_gain_wt(omega_rad_s, gm_s, n, gate, drain):
    omega = _omega(omega_rad_s)
    current = as_current(omega, 1.0, gm_s, n, gate, drain, 0.0)
    return _stage_gain(omega, gate, drain, current)


def cda_gain(omega_rad_s, gm_s, n, gate, drain):
    """Conventional distributed amplifier of n sections: (8) for a single drain line, gm^2 Zg Zd n^2 / 4 when lossless at low frequency."""
    return as_gain_wt(omega_rad_s, gm_s, n, gate, drain)


def series_capacitor_gate(gm_s, c_gs_f, c_series_f, r_gate_ohm=0.0):
    """A gate behind a series capacitor: (effective gm, tap capacitance, gate cut-off rad/s).

    The divider Cc / (Cc + Cgs) scales the control voltage, the tap sees Cc Cgs / (Cc + Cgs),
    and the gate resistance sees that series capacitance.
    """
    gm_s = _number("gm_s", gm_s, 0.0, low_open=True)
    c_gs_f = _number("c_gs_f", c_gs_f, 0.0, low_open=True)
    c_series_f = _number("c_series_f", c_series_f, 0.0, low_open=True)
    r_gate_ohm = _number("r_gate_ohm", r_gate_ohm, 0.0)
    c_tap_f = c_series_f * c_gs_f / (c_series_f + c_gs_f)
    omega_g = math.inf if r_gate_ohm == 0 else 1.0 / (r_gate_ohm * c_tap_f)
    return gm_s * c_series_f / (c_series_f + c_gs_f), c_tap_f, omega_g


def _df_terms(omega, gm_s, m, gate, drain):
    gamma_g = propagation(omega, gate, "gate")
    gamma_d = propagation(omega, drain, "drain")
    x = _normalised(omega, gate)
    front = (gm_s * np.exp(-m * (gamma_d + gamma_g) / 2) * _gate_division(omega, gate.omega_g_rad_s)
             / (2 * np.sqrt(1 - x ** 2)))
    return front, gamma_g, gamma_d


# Equation (9): current at one end of the dual-feed drain line from the wave fed at the far end
def df_direct_current(omega_rad_s, v_far, gm_s, m, gate, drain):
    omega = _omega(omega_rad_s)
    m = _sections("m", m)
    front, gamma_g, gamma_d = _df_terms(omega, gm_s, m, gate, drain)
    return v_far * front * _sinh_ratio(gamma_d - gamma_g, m)


# Equation (10): current at one end of the dual-feed drain line from the wave fed at the same end
def df_reverse_current(omega_rad_s, v_near, gm_s, m, gate, drain):
    """The printed form carries a further exp((gamma_d - gamma_g)/2), which a line fed at its port does not have."""
    omega = _omega(omega_rad_s)
    m = _sections("m", m)
    front, gamma_g, gamma_d = _df_terms(omega, gm_s, m, gate, drain)
    return v_near * front * _sinh_ratio(gamma_d + gamma_g, m)


# Equation (11): load current at each end of the dual-feed drain line
def df_end_currents(omega_rad_s, v_left, v_right, gm_s, m, gate, drain):
    """(left end, right end) for incident waves v_left, v_right on the gate line's two ports."""
    left = (df_direct_current(omega_rad_s, v_right, gm_s, m, gate, drain)
            + df_reverse_current(omega_rad_s, v_left, gm_s, m, gate, drain))
    right = (df_direct_current(omega_rad_s, v_left, gm_s, m, gate, drain)
             + df_reverse_current(omega_rad_s, v_right, gm_s, m, gate, drain))
    return left, right


def df_gain_fed(omega_rad_s, v_left, v_right, gm_s, m, gate, drain):
    """Output power of both drain-line ends over the power taken by both gate-line ports."""
    omega = _omega(omega_rad_s)
    left, right = df_end_currents(omega, v_left, v_right, gm_s, m, gate, drain)
    out = drain_line_power_w(omega, left, drain) + drain_line_power_w(omega, right, drain)
    fed = gate_line_power_w(omega, v_left, gate) + gate_line_power_w(omega, v_right, gate)
    if np.any(fed == 0):
        raise AnalysisInputError("both gate-line feeds are zero")
    return out / fed


# Equation (12): dual-feed stage fed in phase and with equal amplitude from both ends
def df_gain(omega_rad_s, gm_s, m, gate, drain):
    return df_gain_fed(omega_rad_s, 1.0, 1.0, gm_s, m, gate, drain)


# Equation (13): one side of the active-split stage cascaded with the dual-feed stage
def cascade_gain(as_gain, df_gain_ratio):
    return np.asarray(as_gain) * np.asarray(df_gain_ratio)


# Equation (14): both sides
def total_gain(as_gain, df_gain_ratio):
    return 2 * cascade_gain(as_gain, df_gain_ratio)


@dataclass(frozen=True)
class Amplifier:
    """An AS-DFDA of n active-split and m dual-feed sections, values per device and per section."""

    n: int
    m: int
    gm_as_s: float
    gm_df_s: float
    as_gate: Line
    as_drain: Line
    df_gate: Line
    df_drain: Line

    def __post_init__(self):
        _sections("n", self.n)
        _sections("m", self.m)
        _number("gm_as_s", self.gm_as_s, 0.0, low_open=True)
        _number("gm_df_s", self.gm_df_s, 0.0, low_open=True)


def side_currents(omega_rad_s, amplifier, left_reflection, right_reflection):
    """Complex load currents of the left and right split drain lines for a unit input wave."""
    a = amplifier
    left = as_current(omega_rad_s, 1.0, a.gm_as_s, a.n, a.as_gate, a.as_drain, left_reflection)
    right = as_current(omega_rad_s, 1.0, a.gm_as_s, a.n, a.as_gate, a.as_drain, right_reflection)
    return left, right


def amplifier_gain(omega_rad_s, amplifier, left_reflection, right_reflection, combine="voltage"):
    """Power gain of the whole amplifier, stage by stage, each split drain line into a matched interstage.

    combine "power" adds the two sides' powers through (13) and (14) (exact for equal sides);
    "voltage" feeds the dual-feed gate line with both sides' waves at once, as the circuit does.
    """
    omega = _omega(omega_rad_s)
    a = amplifier
    left, right = side_currents(omega, a, left_reflection, right_reflection)
    p_in = gate_line_power_w(omega, 1.0, a.as_gate)
    p_left = drain_line_power_w(omega, left, a.as_drain)
    p_right = drain_line_power_w(omega, right, a.as_drain)
    if combine == "power":
        g_df = df_gain(omega, a.gm_df_s, a.m, a.df_gate, a.df_drain)
        return cascade_gain(p_left / p_in, g_df) + cascade_gain(p_right / p_in, g_df)
    if combine != "voltage":
        raise AnalysisInputError(f"combine must be 'voltage' or 'power', not {combine!r}")
    # Turn each side's delivered power into the incident wave of the dual-feed gate line
    x = _normalised(omega, a.df_gate)
    z_port = a.df_gate.z0_ohm * np.sqrt(1 - x ** 2)
    v_left = np.sqrt(2 * z_port * p_left) * np.exp(1j * np.angle(left))
    v_right = np.sqrt(2 * z_port * p_right) * np.exp(1j * np.angle(right))
    end_left, end_right = df_end_currents(omega, v_left, v_right, a.gm_df_s, a.m, a.df_gate, a.df_drain)
    p_out = drain_line_power_w(omega, end_left, a.df_drain) + drain_line_power_w(omega, end_right, a.df_drain)
    return p_out / p_in


def side_imbalance(omega_rad_s, left_current, right_current):
    """(gain difference dB, phase difference deg) of the left side over the right, at each frequency."""
    _omega(omega_rad_s)
    left = np.asarray(left_current, dtype=complex)
    right = np.asarray(right_current, dtype=complex)
    if left.shape != right.shape:
        raise AnalysisInputError(f"{left.shape} left values but {right.shape} right values")
    if np.any(left == 0) or np.any(right == 0) or not np.all(np.isfinite(left * right)):
        raise AnalysisInputError("a side's current is zero or not finite")
    ratio = left / right
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def worst_abs(values):
    """Greatest magnitude of a sequence, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise AnalysisInputError("no values, or a value that is not finite")
    return float(values[np.argmax(np.abs(values))])


def to_db(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0) or not np.all(np.isfinite(ratio)):
        raise AnalysisInputError("a power ratio must be finite and positive to be told in dB")
    return 10 * np.log10(ratio)
