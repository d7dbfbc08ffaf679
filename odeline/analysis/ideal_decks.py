"""Ideal-element distributed-amplifier decks."""
import cmath
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from odeline import spice
from odeline import wrdata

DATA_FILE = "ideal_ac.txt"
RUN_TIMEOUT_S = 120
IDLE_ENDS = ("terminated", "open")
CASCADE_VECTORS = ("v(asl)", "v(asr)", "v(df_drain_a)", "v(df_drain_b)")
CASCADE_CASES = {"wt": ("terminated", "terminated"), "wot": ("open", "open"), "one_side": ("terminated", "open")}


class IdealDeckError(RuntimeError):
    """A deck that cannot be written, run or read back."""


@dataclass(frozen=True)
class LineSpec:
    """Lumped LC line of T sections: L/2, tap 1, L, ..., L, tap n, L/2.

    r_series_ohm is the series resistance of one full L (half of it on each L/2). Gate taps use
    r_gate_ohm and c_series_f, drain taps use r_shunt_ohm (None is no resistor).
    """
    l_h: float
    c_f: float
    taps: int
    r_series_ohm: float = 0.0
    r_gate_ohm: float = 0.0
    r_shunt_ohm: float | None = None
    c_series_f: float | None = None

    def __post_init__(self):
        for name in ("l_h", "c_f"):
            _require_positive(name, getattr(self, name))
        if isinstance(self.taps, bool) or not isinstance(self.taps, numbers.Integral) or self.taps < 1:
            raise IdealDeckError(f"taps is {self.taps!r}, not a whole number of at least 1")
        for name in ("r_series_ohm", "r_gate_ohm"):
            value = getattr(self, name)
            if not _is_number(value) or value < 0:
                raise IdealDeckError(f"{name} is {value!r}, not a finite number of at least 0")
        for name in ("r_shunt_ohm", "c_series_f"):
            if getattr(self, name) is not None:
                _require_positive(name, getattr(self, name))

    @property
    def z0_ohm(self):
        """Nominal impedance sqrt(L/C) in ohm, C being the tap's series value behind a series capacitor."""
        c_tap_f = self.c_f
        if self.c_series_f is not None:
            c_tap_f = self.c_series_f * self.c_f / (self.c_series_f + self.c_f)
        return math.sqrt(self.l_h / c_tap_f)


@dataclass(frozen=True)
class Sweep:
    """Linear AC sweep of a fixed point count."""
    points: int
    f_start_hz: float
    f_stop_hz: float

    def __post_init__(self):
        if isinstance(self.points, bool) or not isinstance(self.points, numbers.Integral) or self.points < 2:
            raise IdealDeckError(f"points is {self.points!r}, not a whole number of at least 2")
        _require_positive("f_start_hz", self.f_start_hz)
        _require_positive("f_stop_hz", self.f_stop_hz)
        if self.f_stop_hz <= self.f_start_hz:
            raise IdealDeckError(f"f_stop_hz {self.f_stop_hz:g} is not above f_start_hz {self.f_start_hz:g}")


@dataclass(frozen=True, eq=False)
class CdaResult:
    """Gain as a power ratio and the complex load voltage (V), per frequency."""
    freq_hz: np.ndarray
    gain: np.ndarray
    v_out_v: np.ndarray


@dataclass(frozen=True, eq=False)
class AsStageResult:
    """Per-side gain as a power ratio and each side's complex load voltage (V)."""
    freq_hz: np.ndarray
    gain_left: np.ndarray
    gain_right: np.ndarray
    v_out_left_v: np.ndarray
    v_out_right_v: np.ndarray


@dataclass(frozen=True, eq=False)
class DfStageResult:
    """Gain as a power ratio, load powers (W) and complex load currents (A), node to ground."""
    freq_hz: np.ndarray
    gain: np.ndarray
    p_load_left_w: np.ndarray
    p_load_right_w: np.ndarray
    i_load_left_a: np.ndarray
    i_load_right_a: np.ndarray


@dataclass(frozen=True, eq=False)
class CascadeResult:
    """Gain as a power ratio, V(ASL) and V(ASR) (V), load powers (W) and complex load currents (A)."""
    freq_hz: np.ndarray
    gain: np.ndarray
    v_asl_v: np.ndarray
    v_asr_v: np.ndarray
    p_load_left_w: np.ndarray
    p_load_right_w: np.ndarray
    i_load_left_a: np.ndarray
    i_load_right_a: np.ndarray


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _require_positive(name, value):
    if not _is_number(value) or value <= 0:
        raise IdealDeckError(f"{name} is {value!r}, not a finite positive number")


def _number(value):
    return f"{value:.12g}"


def _check_role(line_name, spec, role):
    """Refuse tap elements that the line's role does not build."""
    if role == "gate" and spec.r_shunt_ohm is not None:
        raise IdealDeckError(f"line {line_name} is a gate line: r_shunt_ohm belongs to drain taps")
    if role == "drain" and (spec.r_gate_ohm != 0 or spec.c_series_f is not None):
        raise IdealDeckError(f"line {line_name} is a drain line: r_gate_ohm and c_series_f belong to gate taps")


def _scales(l_scale, lines):
    """{line name: factors per inductor}; all 1 but for the one named line."""
    scales = {name: (1.0,) * (spec.taps + 1) for name, spec in lines.items()}
    if l_scale is None:
        return scales
    try:
        name, factors = l_scale
        factors = tuple(factors)
    except (TypeError, ValueError):
        raise IdealDeckError(f"l_scale is {l_scale!r}, not (line name, factors)") from None
    if name not in lines:
        raise IdealDeckError(f"l_scale names line {name!r}; this deck has {', '.join(lines)}")
    if len(factors) != lines[name].taps + 1:
        raise IdealDeckError(f"l_scale gives {len(factors)} factors for line {name}, "
                             f"which has {lines[name].taps + 1} inductors (L/2, {lines[name].taps - 1} x L, L/2)")
    for factor in factors:
        _require_positive("an l_scale factor", factor)
    scales[name] = tuple(float(factor) for factor in factors)
    return scales


def _line(name, spec, role, port_a, port_b, scale):
    """Elements of one line, and its control nodes (gate) or tap nodes (drain)."""
    taps = [f"{name}_t{k}" for k in range(1, spec.taps + 1)]
    nodes = [port_a] + taps + [port_b]
    elements = [f"* line {name}: {role}, {spec.taps} taps, z0 {spec.z0_ohm:.4g} ohm"]
    # Build inductors with series resistance that follows the inductance
    for index in range(spec.taps + 1):
        part = 0.5 if index in (0, spec.taps) else 1.0
        inductance_h = spec.l_h * part * scale[index]
        resistance_ohm = spec.r_series_ohm * part * scale[index]
        start, end = nodes[index], nodes[index + 1]
        if resistance_ohm > 0:
            middle = f"{name}_s{index}"
            elements.append(f"L{name}_{index} {start} {middle} {_number(inductance_h)}")
            elements.append(f"R{name}_s{index} {middle} {end} {_number(resistance_ohm)}")
        else:
            elements.append(f"L{name}_{index} {start} {end} {_number(inductance_h)}")
    # Build taps
    controls = []
    for k, tap in enumerate(taps, start=1):
        if role == "drain":
            elements.append(f"C{name}_{k} {tap} 0 {_number(spec.c_f)}")
            if spec.r_shunt_ohm is not None:
                elements.append(f"R{name}_p{k} {tap} 0 {_number(spec.r_shunt_ohm)}")
            continue
        front = tap
        if spec.c_series_f is not None:
            front = f"{name}_x{k}"
            elements.append(f"C{name}_x{k} {tap} {front} {_number(spec.c_series_f)}")
        control = front
        if spec.r_gate_ohm > 0:
            control = f"{name}_g{k}"
            elements.append(f"R{name}_g{k} {front} {control} {_number(spec.r_gate_ohm)}")
        elements.append(f"C{name}_{k} {control} 0 {_number(spec.c_f)}")
        controls.append(control)
    return elements, (controls if role == "gate" else taps)


def _cells(name, controls, drains, gm_s):
    """VCCS drawing gm x v(control) out of the drain tap of the same index to ground."""
    return [f"G{name}_{k} {drain} 0 {control} 0 {_number(gm_s)}"
            for k, (control, drain) in enumerate(zip(controls, drains), start=1)]


def _source(name, node, amplitude, resistance_ohm):
    amplitude = complex(amplitude)
    return [f"V{name} {name}_v 0 DC 0 AC {_number(abs(amplitude))} {_number(math.degrees(cmath.phase(amplitude)))}",
            f"R{name} {name}_v {node} {_number(resistance_ohm)}"]


def _resistor(name, node, resistance_ohm):
    return [f"R{name} {node} 0 {_number(resistance_ohm)}"]


def _deck(title, elements, sweep, vectors):
    # Skip the operating point: a DC-blocked gate or an open interstage leaves nodes without a DC path
    control = [".options noopac", ".control", "set num_threads=1",
               f"ac lin {sweep.points} {_number(sweep.f_start_hz)} {_number(sweep.f_stop_hz)}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {DATA_FILE} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join([f"* {title}"] + elements + control) + "\n"


def _check_idle(name, value):
    if value not in IDLE_ENDS:
        raise IdealDeckError(f"{name} is {value!r}, not one of {', '.join(IDLE_ENDS)}")


def _check_taps(first_name, first, second_name, second):
    if first.taps != second.taps:
        raise IdealDeckError(f"{first_name} has {first.taps} taps but {second_name} has {second.taps}")


def _cda(gate, drain, gm_s, sweep, l_scale):
    _require_positive("gm_s", gm_s)
    _check_role("gate", gate, "gate")
    _check_role("drain", drain, "drain")
    _check_taps("gate", gate, "drain", drain)
    scales = _scales(l_scale, {"gate": gate, "drain": drain})
    elements = _source("vin", "gate_a", 1.0, gate.z0_ohm)
    gate_elements, controls = _line("gate", gate, "gate", "gate_a", "gate_b", scales["gate"])
    drain_elements, drains = _line("drain", drain, "drain", "drain_a", "drain_b", scales["drain"])
    elements += gate_elements + _resistor("gate_end", "gate_b", gate.z0_ohm)
    elements += drain_elements + _resistor("drain_idle", "drain_a", drain.z0_ohm)
    elements += _resistor("load", "drain_b", drain.z0_ohm) + _cells("cell", controls, drains, gm_s)
    return _deck("conventional distributed amplifier, ideal elements", elements, sweep, ["v(drain_b)"])


def cda_netlist(gate, drain, gm_s, sweep, l_scale=None):
    """Deck text of a conventional distributed amplifier."""
    return _cda(gate, drain, gm_s, sweep, l_scale)


def run_cda(gate, drain, gm_s, sweep, l_scale=None):
    """CdaResult: gain P_out/P_avail and the load voltage (V) at drain port B."""
    freq_hz, vectors = run_deck(_cda(gate, drain, gm_s, sweep, l_scale), ["v(drain_b)"], sweep)
    v_out_v = vectors["v(drain_b)"]
    gain = _power_w(v_out_v, drain.z0_ohm) / _available_w(1.0, gate.z0_ohm)
    return CdaResult(freq_hz, gain, v_out_v)


def _as_stage(gate, drain, gm_s, sweep, idle_left, idle_right, l_scale):
    _require_positive("gm_s", gm_s)
    _check_idle("idle_left", idle_left)
    _check_idle("idle_right", idle_right)
    _check_role("gate", gate, "gate")
    _check_role("drain", drain, "drain")
    _check_taps("gate", gate, "drain", drain)
    scales = _scales(l_scale, {"gate": gate, "drain_left": drain, "drain_right": drain})
    elements = _source("vin", "gate_a", 1.0, gate.z0_ohm)
    gate_elements, controls = _line("gate", gate, "gate", "gate_a", "gate_b", scales["gate"])
    elements += gate_elements + _resistor("gate_end", "gate_b", gate.z0_ohm)
    for side, idle in (("left", idle_left), ("right", idle_right)):
        line_name = f"drain_{side}"
        line_elements, drains = _line(line_name, drain, "drain", f"{line_name}_a", f"{line_name}_b",
                                      scales[line_name])
        elements += line_elements + _resistor(f"load_{side}", f"{line_name}_b", drain.z0_ohm)
        if idle == "terminated":
            elements += _resistor(f"idle_{side}", f"{line_name}_a", drain.z0_ohm)
        elements += _cells(f"cell_{side}", controls, drains, gm_s)
    return _deck("active split stage, ideal elements", elements, sweep, ["v(drain_left_b)", "v(drain_right_b)"])


def as_stage_netlist(gate, drain, gm_s, sweep, idle_left="terminated", idle_right="terminated", l_scale=None):
    """Deck text of an active split stage: one gate line, a left and a right drain line."""
    return _as_stage(gate, drain, gm_s, sweep, idle_left, idle_right, l_scale)


def run_as_stage(gate, drain, gm_s, sweep, idle_left="terminated", idle_right="terminated", l_scale=None):
    """AsStageResult: per-side gain P_side/P_avail and each side's load voltage (V)."""
    vectors_wanted = ["v(drain_left_b)", "v(drain_right_b)"]
    netlist = _as_stage(gate, drain, gm_s, sweep, idle_left, idle_right, l_scale)
    freq_hz, vectors = run_deck(netlist, vectors_wanted, sweep)
    available_w = _available_w(1.0, gate.z0_ohm)
    v_left_v, v_right_v = vectors["v(drain_left_b)"], vectors["v(drain_right_b)"]
    return AsStageResult(freq_hz, _power_w(v_left_v, drain.z0_ohm) / available_w,
                         _power_w(v_right_v, drain.z0_ohm) / available_w, v_left_v, v_right_v)


def _df_stage(gate, drain, gm_s, sweep, a_left, a_right, l_scale):
    _require_positive("gm_s", gm_s)
    for name, value in (("a_left", a_left), ("a_right", a_right)):
        if not isinstance(value, numbers.Complex) or isinstance(value, bool) or not cmath.isfinite(value):
            raise IdealDeckError(f"{name} is {value!r}, not a finite complex amplitude")
    if a_left == 0 and a_right == 0:
        raise IdealDeckError("both feeds are 0: no power is available")
    _check_role("gate", gate, "gate")
    _check_role("drain", drain, "drain")
    _check_taps("gate", gate, "drain", drain)
    scales = _scales(l_scale, {"gate": gate, "drain": drain})
    elements = _source("vleft", "gate_a", a_left, gate.z0_ohm) + _source("vright", "gate_b", a_right, gate.z0_ohm)
    gate_elements, controls = _line("gate", gate, "gate", "gate_a", "gate_b", scales["gate"])
    drain_elements, drains = _line("drain", drain, "drain", "drain_a", "drain_b", scales["drain"])
    elements += gate_elements + drain_elements
    elements += _resistor("load_left", "drain_a", drain.z0_ohm) + _resistor("load_right", "drain_b", drain.z0_ohm)
    elements += _cells("cell", controls, drains, gm_s)
    return _deck("dual feed stage, ideal elements", elements, sweep, ["v(drain_a)", "v(drain_b)"])


def df_stage_netlist(gate, drain, gm_s, sweep, a_left=1.0, a_right=1.0, l_scale=None):
    """Deck text of a dual feed stage fed at both gate ends."""
    return _df_stage(gate, drain, gm_s, sweep, a_left, a_right, l_scale)


def run_df_stage(gate, drain, gm_s, sweep, a_left=1.0, a_right=1.0, l_scale=None):
    """DfStageResult: gain (P_left + P_right)/(P_avail_left + P_avail_right), load powers (W), load currents (A)."""
    netlist = _df_stage(gate, drain, gm_s, sweep, a_left, a_right, l_scale)
    freq_hz, vectors = run_deck(netlist, ["v(drain_a)", "v(drain_b)"], sweep)
    z0_ohm = drain.z0_ohm
    p_left_w, p_right_w = _power_w(vectors["v(drain_a)"], z0_ohm), _power_w(vectors["v(drain_b)"], z0_ohm)
    available_w = _available_w(a_left, gate.z0_ohm) + _available_w(a_right, gate.z0_ohm)
    return DfStageResult(freq_hz, (p_left_w + p_right_w) / available_w, p_left_w, p_right_w,
                         vectors["v(drain_a)"] / z0_ohm, vectors["v(drain_b)"] / z0_ohm)


def _cascade(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep, l_scale):
    _require_positive("gm_as_s", gm_as_s)
    _require_positive("gm_df_s", gm_df_s)
    if case not in CASCADE_CASES:
        raise IdealDeckError(f"case is {case!r}, not one of {', '.join(CASCADE_CASES)}")
    for name, spec, role in (("as_gate", as_gate, "gate"), ("as_drain", as_drain, "drain"),
                             ("df_gate", df_gate, "gate"), ("df_drain", df_drain, "drain")):
        _check_role(name, spec, role)
    _check_taps("as_gate", as_gate, "as_drain", as_drain)
    _check_taps("df_gate", df_gate, "df_drain", df_drain)
    scales = _scales(l_scale, {"as_gate": as_gate, "as_drain_left": as_drain, "as_drain_right": as_drain,
                               "df_gate": df_gate, "df_drain": df_drain})
    elements = _source("vin", "as_gate_a", 1.0, as_gate.z0_ohm)
    gate_elements, as_controls = _line("as_gate", as_gate, "gate", "as_gate_a", "as_gate_b", scales["as_gate"])
    elements += gate_elements + _resistor("as_gate_end", "as_gate_b", as_gate.z0_ohm)
    # Join each AS drain port B to one end of the DF gate line, no resistor between
    for side, idle, join in (("left", CASCADE_CASES[case][0], "asl"), ("right", CASCADE_CASES[case][1], "asr")):
        line_name = f"as_drain_{side}"
        line_elements, drains = _line(line_name, as_drain, "drain", f"{line_name}_a", join, scales[line_name])
        elements += line_elements + _cells(f"as_cell_{side}", as_controls, drains, gm_as_s)
        if idle == "terminated":
            elements += _resistor(f"as_idle_{side}", f"{line_name}_a", as_drain.z0_ohm)
    df_gate_elements, df_controls = _line("df_gate", df_gate, "gate", "asl", "asr", scales["df_gate"])
    df_drain_elements, df_drains = _line("df_drain", df_drain, "drain", "df_drain_a", "df_drain_b",
                                         scales["df_drain"])
    elements += df_gate_elements + df_drain_elements + _cells("df_cell", df_controls, df_drains, gm_df_s)
    elements += _resistor("load_left", "df_drain_a", df_drain.z0_ohm)
    elements += _resistor("load_right", "df_drain_b", df_drain.z0_ohm)
    return _deck(f"active split into dual feed, case {case}, ideal elements", elements, sweep, CASCADE_VECTORS)


def cascade_netlist(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep, l_scale=None):
    """Deck text of the whole amplifier: active split stage into the dual feed stage."""
    return _cascade(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep, l_scale)


def run_cascade(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep, l_scale=None):
    """CascadeResult: gain (P_left + P_right)/P_avail_in, V(ASL) and V(ASR) (V), load powers (W) and currents (A)."""
    netlist = _cascade(as_gate, as_drain, df_gate, df_drain, gm_as_s, gm_df_s, case, sweep, l_scale)
    freq_hz, vectors = run_deck(netlist, CASCADE_VECTORS, sweep)
    z0_ohm = df_drain.z0_ohm
    p_left_w, p_right_w = _power_w(vectors["v(df_drain_a)"], z0_ohm), _power_w(vectors["v(df_drain_b)"], z0_ohm)
    return CascadeResult(freq_hz, (p_left_w + p_right_w) / _available_w(1.0, as_gate.z0_ohm),
                         vectors["v(asl)"], vectors["v(asr)"], p_left_w, p_right_w,
                         vectors["v(df_drain_a)"] / z0_ohm, vectors["v(df_drain_b)"] / z0_ohm)


def _power_w(v_v, r_ohm):
    return np.abs(v_v) ** 2 / (2 * r_ohm)


def _available_w(amplitude_v, r_ohm):
    return abs(amplitude_v) ** 2 / (8 * r_ohm)


def run_deck(netlist, vectors, sweep):
    """(freq_hz, {vector: complex array}) from running netlist with ngspice -b in a fresh folder."""
    try:
        _, read = spice.run(netlist, read=lambda folder: read_wrdata(folder / DATA_FILE, vectors, sweep),
                            timeout_s=RUN_TIMEOUT_S)
    except spice.SpiceError as error:
        raise IdealDeckError(str(error)) from None
    return read


def read_wrdata(path, vectors, sweep):
    """(freq_hz, {vector: complex array}) from a wrdata file of complex vectors, read strictly.

    Beyond the shared reader's checks there must be sweep.points rows, and the frequencies must run
    from f_start_hz to f_stop_hz, increasing.
    """
    path = Path(path)
    try:
        freq_list_hz, columns = wrdata.read_wrdata(path, vectors)
    except wrdata.Garbled as error:
        raise IdealDeckError(str(error)) from None
    if len(freq_list_hz) != sweep.points:
        raise IdealDeckError(f"{path.name}: {len(freq_list_hz)} rows for a sweep of {sweep.points} points")
    freq_hz = np.array(freq_list_hz)
    if np.any(np.diff(freq_hz) <= 0):
        raise IdealDeckError(f"{path.name}: frequency does not increase strictly")
    for value, wanted in ((freq_hz[0], sweep.f_start_hz), (freq_hz[-1], sweep.f_stop_hz)):
        if not math.isclose(value, wanted, rel_tol=1e-6):
            raise IdealDeckError(f"{path.name}: sweep ends at {value:g} Hz, the deck asked {wanted:g} Hz")
    return freq_hz, {name: np.array(columns[name]) for name in vectors}
