"""Gain devices: operating point, mirror bias and power split."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from odeline import spice
from odeline.tech import KIT_NAME, kit_root

VDD_V = 1.2
TEMPERATURE_C = 27
LENGTH_UM = 0.13
FINGER_WIDTH_UM = 1.25
AC_FREQUENCY_HZ = 1e9
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MIRROR_RATIO_MIN = 40
# take a two-finger reference: the current mirror cell draws it as one group of its output rows,
# sharing source and drain strips as an output finger does, which a single finger cannot
REFERENCE_FINGERS = 2
EPSILON_0_F_PER_M = 8.8541878128e-12
NGSPICE_TIMEOUT_S = 120


class DeviceError(RuntimeError):
    """A device figure that cannot be told: bad input, a failed or garbled ngspice run."""


class BiasError(DeviceError):
    """No reference current meets the power limits, or the mirror ratio is too small."""


@dataclass(frozen=True)
class Size:
    fingers_per_instance: int
    multiplier: int
    devices_in_block: int

    @property
    def fingers(self):
        return self.fingers_per_instance * self.multiplier

    @property
    def width_um(self):
        return self.fingers * FINGER_WIDTH_UM

    def instance(self, name, drain, gate):
        width_um = self.fingers_per_instance * FINGER_WIDTH_UM
        return (f"{name} {drain} {gate} 0 0 sg13_lv_nmos w={width_um:g}u l={LENGTH_UM:g}u "
                f"ng={self.fingers_per_instance} m={self.multiplier} rfmode=1")


SIZES = {"as": Size(10, 3, 4), "df": Size(14, 3, 2)}


@dataclass(frozen=True)
class DeviceFigures:
    size: str
    corner: str
    vgs_v: float
    vds_v: float
    id_a: float
    gm_s: float
    gds_s: float
    rds_ohm: float
    cgg_f: float
    cgs_f: float
    cgd_f: float
    cdd_f: float
    cgg_ac_f: float
    rg_ohm: float
    cdd_ac_f: float
    rds_ac_ohm: float


@dataclass(frozen=True)
class HandCgg:
    cox_wl_f: float
    saturated_f: float


@dataclass(frozen=True)
class MirrorBias:
    size: str
    corner: str
    devices: int
    reference_fingers: int
    i_ref_a: float
    vgs_v: float
    i_out_a: tuple
    i_ideal_a: float
    vds_error_pct: float


@dataclass(frozen=True)
class PowerSplit:
    corner: str
    as_mirror: MirrorBias
    df_mirror: MirrorBias
    gain_power_w: float
    reference_power_w: float
    total_power_w: float
    gm_as_s: float
    gm_df_s: float


@dataclass(frozen=True)
class PowerLimits:
    gain_power_tt_max_w: float = 38e-3
    reference_power_max_w: float = 1e-3
    # keep 5 % margin under the 45 mW budget
    total_power_max_w: float = 0.95 * 45e-3


@dataclass(frozen=True)
class BiasChoice:
    i_ref_as_a: float
    i_ref_df_a: float
    mirror_ratio_as: float
    mirror_ratio_df: float
    splits: dict
    worst_corner: str
    limits: PowerLimits


@dataclass(frozen=True)
class DfGateFault:
    corner: str
    id_a: float
    power_both_w: float
    gm_s: float


def size_of(size):
    if size not in SIZES:
        raise DeviceError(f"unknown device size {size!r}: expected one of {sorted(SIZES)}")
    return SIZES[size]


def check_corner(corner):
    if corner not in CORNERS:
        raise DeviceError(f"unknown corner {corner!r}: expected one of {CORNERS}")
    return corner


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DeviceError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise DeviceError(f"{what} is {number!r}, not a finite number")
    return number


def models_folder(kit=KIT_NAME):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def model_line(corner, kit=KIT_NAME):
    return f".lib {models_folder(kit) / 'cornerMOSlv.lib'} mos_{check_corner(corner)}"


def run_ngspice(deck, kit=KIT_NAME):
    """ngspice log of a deck run beside the kit's .spiceinit."""
    try:
        return spice.run(deck, kit, timeout_s=NGSPICE_TIMEOUT_S)[0]
    except spice.SpiceError as error:
        raise DeviceError(str(error)) from None


def printed_values(log, names):
    """{name: value} of lines 'name = value' in an ngspice log; each name exactly once, each value finite."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(.*?)\s*$", line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        texts = found.get(name.lower(), [])
        if len(texts) != 1:
            raise DeviceError(f"ngspice printed {name} {len(texts)} times, not once")
        values[name] = finite(texts[0], f"printed {name}")
    return values


OP_QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd")
AC_QUANTITIES = ("y11_re", "y11_im", "y22_re", "y22_im")


def figures_deck(points, corner, kit=KIT_NAME):
    """Deck for op and a one-point ac at each (size, vgs_v, vds_v)."""
    lines = [f"* device figures at {len(points)} bias points, corner {corner}", model_line(corner, kit),
             f".temp {TEMPERATURE_C}"]
    control = ["op"]
    ac = [f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}"]
    for k, (size, vgs_v, vds_v) in enumerate(points):
        device = size_of(size)
        # drive the gate of one twin and the drain of the other, so each port sees an AC short
        lines += [device.instance(f"XQ{k}", f"dq{k}", f"gq{k}"),
                  f"VDQ{k} dq{k} 0 DC {vds_v:.9g} AC 0", f"VGQ{k} gq{k} 0 DC {vgs_v:.9g} AC 1",
                  device.instance(f"XO{k}", f"do{k}", f"go{k}"),
                  f"VDO{k} do{k} 0 DC {vds_v:.9g} AC 1", f"VGO{k} go{k} 0 DC {vgs_v:.9g} AC 0"]
        for quantity in OP_QUANTITIES:
            control += [f"let p{k}_{quantity} = @n.xq{k}.nsg13_lv_nmos[{quantity}]", f"print p{k}_{quantity}"]
        # take the current into the port: ngspice counts it into the source's + node
        ac += [f"let p{k}_y11 = -i(vgq{k})", f"let p{k}_y22 = -i(vdo{k})"]
        for port in ("y11", "y22"):
            ac += [f"let p{k}_{port}_re = real(p{k}_{port})", f"print p{k}_{port}_re",
                   f"let p{k}_{port}_im = imag(p{k}_{port})", f"print p{k}_{port}_im"]
    return "\n".join(lines + [".control", "set num_threads=1", *control, *ac, ".endc", ".end", ""])


def figures_from_log(log, points, corner):
    """DeviceFigures of each point from the log of figures_deck."""
    names = [f"p{k}_{quantity}" for k in range(len(points)) for quantity in OP_QUANTITIES + AC_QUANTITIES]
    values = printed_values(log, names)
    omega = 2 * math.pi * AC_FREQUENCY_HZ
    figures = []
    for k, (size, vgs_v, vds_v) in enumerate(points):
        value = {quantity: values[f"p{k}_{quantity}"] for quantity in OP_QUANTITIES + AC_QUANTITIES}
        where = f"{size} at vgs {vgs_v:g} V, vds {vds_v:g} V, {corner}"
        if value["gds"] <= 0 or value["y22_re"] <= 0:
            raise DeviceError(f"{where}: output conductance is not positive (gds {value['gds']:g} S, "
                              f"Re(Y22) {value['y22_re']:g} S)")
        y11 = complex(value["y11_re"], value["y11_im"])
        if y11 == 0:
            raise DeviceError(f"{where}: Y11 is zero, no gate current")
        # Add PSP's overlaps cgsol, cgdol and drain junction cjd to its intrinsic terms; its off-diagonal
        # cxy = -dQx/dVy, so cgs and cgd read positive (cgd dips just under 0 in saturation). Use the AC
        # values for what loads a line: with rfmode=1, the non-quasi-static form, the op intrinsic terms
        # come out well under the AC ones (cgg 4.5 fF against about 18 fF for the AS device at 0.8 V).
        figures.append(DeviceFigures(
            size=size, corner=corner, vgs_v=vgs_v, vds_v=vds_v,
            id_a=value["ids"], gm_s=value["gm"], gds_s=value["gds"], rds_ohm=1 / value["gds"],
            cgg_f=value["cgg"] + value["cgsol"] + value["cgdol"],
            cgs_f=value["cgs"] + value["cgsol"],
            cgd_f=value["cgd"] + value["cgdol"],
            cdd_f=value["cdd"] + value["cgdol"] + value["cjd"],
            cgg_ac_f=value["y11_im"] / omega, rg_ohm=(1 / y11).real,
            cdd_ac_f=value["y22_im"] / omega, rds_ac_ohm=1 / value["y22_re"]))
    return figures


def figures_at(points, corner, kit=KIT_NAME):
    """DeviceFigures at each (size, vgs_v, vds_v), from one ngspice run."""
    check_corner(corner)
    if not points:
        raise DeviceError("no bias points to simulate")
    points = [(size, finite(vgs_v, f"{size} vgs"), finite(vds_v, f"{size} vds")) for size, vgs_v, vds_v in points]
    for size, _, _ in points:
        size_of(size)
    return figures_from_log(run_ngspice(figures_deck(points, corner, kit), kit), points, corner)


def device_sweep(size, vgs_list_v, corner="tt", vds_v=VDD_V, kit=KIT_NAME):
    """[DeviceFigures] over vgs_list_v (V) at vds_v (V), one ngspice run."""
    size_of(size)
    check_corner(corner)
    vgs_list_v = list(vgs_list_v)
    print(f"device: {corner} {size} vgs sweep of {len(vgs_list_v)} points at vds {vds_v:g} V", flush=True)
    return figures_at([(size, vgs_v, vds_v) for vgs_v in vgs_list_v], corner, kit)


def device_figures(size, vgs_v, vds_v=VDD_V, corner="tt", kit=KIT_NAME):
    """DeviceFigures at one bias point (V)."""
    print(f"device: {corner} {size} op and ac at vgs {vgs_v:g} V, vds {vds_v:g} V", flush=True)
    return figures_at([(size, vgs_v, vds_v)], corner, kit)[0]


def model_block(text, model):
    """Text of one .model card, from its line to the next card."""
    found = re.findall(rf"(?ims)^\.model\s+{re.escape(model)}\s.*?(?=^\s*\.|\Z)", text)
    if len(found) != 1:
        raise DeviceError(f"model {model} appears {len(found)} times in the parameter file, not once")
    return found[0]


def model_parameter(block, name):
    found = re.findall(rf"(?i)(?<![\w.]){re.escape(name)}\s*=\s*('[^']*'|[^\s']+)", block)
    if len(found) != 1:
        raise DeviceError(f"parameter {name} appears {len(found)} times in the model, not once")
    return found[0]


def read_oxide(parm_path, corner_path, corner="tt"):
    """(tox_m, eps_relative) of the lv NMOS RF model at a corner: toxo scaled by the corner's factor, epsroxo."""
    check_corner(corner)
    parm_path, corner_path = Path(parm_path), Path(corner_path)
    for path in (parm_path, corner_path):
        if not path.is_file():
            raise DeviceError(f"model file {path} does not exist")
    block = model_block(parm_path.read_text(errors="replace"), "sg13g2_lv_nmos_psp_rf")
    toxo = model_parameter(block, "toxo")
    scaled = re.fullmatch(r"'?\s*([0-9.eE+-]+)\s*\*\s*sg13g2_lv_nmos_toxo\s*'?", toxo)
    if scaled is None:
        raise DeviceError(f"toxo = {toxo} is garbled: expected '<thickness>*sg13g2_lv_nmos_toxo'")
    epsroxo = finite(model_parameter(block, "epsroxo"), "epsroxo")
    # take the corner's factor from its .LIB section
    section = re.findall(rf"(?ims)^\.lib\s+mos_{corner}\s*$(.*?)^\.endl\s+mos_{corner}\s*$",
                         corner_path.read_text(errors="replace"))
    if len(section) != 1:
        raise DeviceError(f"section mos_{corner} appears {len(section)} times in {corner_path.name}, not once")
    factor = re.findall(r"(?im)^\s*\.param\s+sg13g2_lv_nmos_toxo\s*=\s*(\S+)\s*$", section[0])
    if len(factor) != 1:
        raise DeviceError(f"sg13g2_lv_nmos_toxo is set {len(factor)} times in mos_{corner}, not once")
    tox_m = finite(scaled.group(1), "toxo") * finite(factor[0], "sg13g2_lv_nmos_toxo")
    if not 0.5e-9 < tox_m < 20e-9 or not 1 < epsroxo < 30:
        raise DeviceError(f"oxide of {tox_m:g} m with relative permittivity {epsroxo:g} is no thin gate oxide")
    return tox_m, epsroxo


def gate_oxide_capacitance_f_per_m2(corner="tt", kit=KIT_NAME):
    """Cox = eps_ox / tox (F/m2) of the lv NMOS, both read from the kit's model files."""
    folder = models_folder(kit)
    tox_m, epsroxo = read_oxide(folder / "sg13g2_moslv_parm.lib", folder / "cornerMOSlv.lib", corner)
    return epsroxo * EPSILON_0_F_PER_M / tox_m


def hand_cgg_f(size, corner="tt", kit=KIT_NAME):
    """HandCgg: Cox x W_total x L (F), and 2/3 of it for the saturated channel."""
    area_m2 = size_of(size).width_um * 1e-6 * LENGTH_UM * 1e-6
    cox_wl_f = gate_oxide_capacitance_f_per_m2(corner, kit) * area_m2
    return HandCgg(cox_wl_f=cox_wl_f, saturated_f=2 / 3 * cox_wl_f)


def check_mirror_ratio(ratio):
    """The ratio of gain fingers to reference fingers, if it is 40 or more; else BiasError."""
    ratio = finite(ratio, "mirror ratio")
    if ratio < MIRROR_RATIO_MIN:
        raise BiasError(f"mirror ratio 1:{ratio:g} is under 1:{MIRROR_RATIO_MIN}")
    return ratio


def mirror_ratio(size, devices, reference_fingers=REFERENCE_FINGERS):
    """Gain fingers of all devices on one reference over the reference's fingers."""
    return devices * size_of(size).fingers / reference_fingers


def check_mirror(size, devices, reference_fingers):
    size_of(size)
    for what, count in (("devices", devices), ("reference_fingers", reference_fingers)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DeviceError(f"{what} must be a whole number of at least 1, not {count!r}")


def mirror_deck(mirrors, corner, kit=KIT_NAME):
    """Deck sweeping each mirror's reference current over its grid, one dc sweep per mirror.

    mirrors: [(size, devices, reference_fingers, i_ref_start_a, i_ref_step_a, points)].
    """
    lines = [f"* mirrors at corner {corner}", model_line(corner, kit), f".temp {TEMPERATURE_C}"]
    control = []
    for m, (size, devices, reference_fingers, start_a, step_a, points) in enumerate(mirrors):
        device = size_of(size)
        stop_a = start_a + (points - 1) * step_a
        lines += [f"XR{m} r{m} r{m} 0 0 sg13_lv_nmos w={reference_fingers * FINGER_WIDTH_UM:g}u "
                  f"l={LENGTH_UM:g}u ng={reference_fingers} m=1 rfmode=0",
                  f"IR{m} 0 r{m} DC {start_a:.9g}"]
        for d in range(devices):
            lines += [device.instance(f"XM{m}D{d}", f"m{m}d{d}", f"r{m}"), f"VM{m}D{d} m{m}d{d} 0 DC {VDD_V:g}"]
        # step past the last point by half a step, so rounding neither drops nor adds one
        control += [f"dc IR{m} {start_a:.9g} {stop_a + step_a / 2:.9g} {step_a:.9g}",
                    f"let m{m}_vgs = v(r{m})"]
        control += [f"let m{m}_i{d} = -i(vm{m}d{d})" for d in range(devices)]
        control += [f"let m{m}_points = length(m{m}_vgs)", f"print m{m}_points"]
        names = ["vgs"] + [f"i{d}" for d in range(devices)]
        # echo a lone point whole, as ngspice refuses to index a vector of length 1
        if points == 1:
            control += [f'echo "m{m}_{name}_0 = $&m{m}_{name}"' for name in names]
        else:
            control += ["let k = 0", f"while k < m{m}_points"]
            for name in names:
                control += [f"let value = m{m}_{name}[k]", f'echo "m{m}_{name}_$&k = $&value"']
            control += ["let k = k + 1", "end"]
    return "\n".join(lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


def mirrors_from_log(log, mirrors, corner):
    """[[MirrorBias per grid point] per mirror] from the log of mirror_deck."""
    results = []
    for m, (size, devices, reference_fingers, start_a, step_a, points) in enumerate(mirrors):
        counted = printed_values(log, [f"m{m}_points"])[f"m{m}_points"]
        if counted != points:
            raise DeviceError(f"mirror {m} swept {counted:g} points, not {points}")
        names = [f"m{m}_{what}_{k}" for k in range(points) for what in ["vgs"] + [f"i{d}" for d in range(devices)]]
        values = printed_values(log, names)
        ideal_per_a = size_of(size).fingers / reference_fingers
        sweep = []
        for k in range(points):
            i_ref_a = start_a + k * step_a
            i_out_a = tuple(values[f"m{m}_i{d}_{k}"] for d in range(devices))
            i_ideal_a = ideal_per_a * i_ref_a
            sweep.append(MirrorBias(size=size, corner=corner, devices=devices, reference_fingers=reference_fingers,
                                    i_ref_a=i_ref_a, vgs_v=values[f"m{m}_vgs_{k}"], i_out_a=i_out_a,
                                    i_ideal_a=i_ideal_a,
                                    vds_error_pct=(sum(i_out_a) / devices / i_ideal_a - 1) * 100))
        results.append(sweep)
    return results


def mirror_sweeps(mirrors, corner, kit=KIT_NAME):
    """Mirror sweeps of mirror_deck, from one ngspice run."""
    check_corner(corner)
    checked = []
    for size, devices, reference_fingers, start_a, step_a, points in mirrors:
        check_mirror(size, devices, reference_fingers)
        start_a, step_a = finite(start_a, "reference current"), finite(step_a, "reference current step")
        if start_a <= 0 or step_a <= 0 or not isinstance(points, int) or points < 1:
            raise DeviceError(f"reference current grid from {start_a:g} A by {step_a:g} A over {points!r} "
                              "points must be positive")
        checked.append((size, devices, reference_fingers, start_a, step_a, points))
    return mirrors_from_log(run_ngspice(mirror_deck(checked, corner, kit), kit), checked, corner)


def mirror_bias(i_ref_a, size, devices, corner="tt", reference_fingers=REFERENCE_FINGERS, kit=KIT_NAME):
    """MirrorBias: reference VGS (V), each gain device's current (A), ideal ratio current (A), Vds error (%)."""
    print(f"device: {corner} {size} mirror, {devices} devices on {i_ref_a * 1e6:g} uA", flush=True)
    return mirror_sweeps([(size, devices, reference_fingers, i_ref_a, i_ref_a, 1)], corner, kit)[0][0]


def split_of(corner, as_mirror, df_mirror, gm_as_s, gm_df_s):
    gain_power_w = VDD_V * (sum(as_mirror.i_out_a) + sum(df_mirror.i_out_a))
    # count each reference at the full supply, above what its diode drops
    reference_power_w = VDD_V * (as_mirror.i_ref_a + df_mirror.i_ref_a)
    return PowerSplit(corner=corner, as_mirror=as_mirror, df_mirror=df_mirror, gain_power_w=gain_power_w,
                      reference_power_w=reference_power_w, total_power_w=gain_power_w + reference_power_w,
                      gm_as_s=gm_as_s, gm_df_s=gm_df_s)


def power_split(i_ref_as_a, i_ref_df_a, corner="tt", reference_fingers=REFERENCE_FINGERS, kit=KIT_NAME):
    """PowerSplit: 4 AS devices on one reference, 2 DF on another; powers (W) and per-device gm (S)."""
    print(f"device: {corner} power split, references {i_ref_as_a * 1e6:g} uA (as), "
          f"{i_ref_df_a * 1e6:g} uA (df)", flush=True)
    as_sweep, df_sweep = mirror_sweeps(
        [("as", SIZES["as"].devices_in_block, reference_fingers, i_ref_as_a, i_ref_as_a, 1),
         ("df", SIZES["df"].devices_in_block, reference_fingers, i_ref_df_a, i_ref_df_a, 1)], corner, kit)
    as_mirror, df_mirror = as_sweep[0], df_sweep[0]
    gm_as, gm_df = figures_at([("as", as_mirror.vgs_v, VDD_V), ("df", df_mirror.vgs_v, VDD_V)], corner, kit)
    return split_of(corner, as_mirror, df_mirror, gm_as.gm_s, gm_df.gm_s)


def worst_corner(total_power_w_by_corner):
    """(corner, power) of the highest total power; on a tie, the first corner given."""
    if not total_power_w_by_corner:
        raise BiasError("no corners to take the worst total power over")
    worst = None
    for corner, power_w in total_power_w_by_corner.items():
        power_w = finite(power_w, f"total power at {corner}")
        if worst is None or power_w > worst[1]:
            worst = (corner, power_w)
    return worst


def largest_within_limits(i_ref_grid_a, gain_power_tt_w, reference_power_w, total_power_w_by_corner,
                          limits=PowerLimits()):
    """Index of the largest grid current whose powers all meet the limits; BiasError if none does.

    Every argument but limits is a sequence over the grid; total_power_w_by_corner maps corner to one.
    """
    points = len(i_ref_grid_a)
    series = [gain_power_tt_w, reference_power_w, *total_power_w_by_corner.values()]
    if points == 0 or any(len(values) != points for values in series):
        raise BiasError(f"powers over {[len(values) for values in series]} points for a grid of {points}")
    best = None
    for k in range(points):
        i_ref_a = finite(i_ref_grid_a[k], "grid current")
        worst = worst_corner({corner: values[k] for corner, values in total_power_w_by_corner.items()})[1]
        if (finite(gain_power_tt_w[k], "gain power") <= limits.gain_power_tt_max_w
                and finite(reference_power_w[k], "reference power") <= limits.reference_power_max_w
                and worst <= limits.total_power_max_w and (best is None or i_ref_a > i_ref_grid_a[best])):
            best = k
    if best is None:
        raise BiasError("no reference current on the grid meets the power limits")
    return best


def choose_bias(step_a=1e-6, reference_fingers=REFERENCE_FINGERS, limits=PowerLimits(), corners=CORNERS, kit=KIT_NAME):
    """BiasChoice: the largest reference current on a grid of step_a (A), the same for AS and DF.

    The same current on each reference gives the AS and DF devices the same current per finger.
    The grid ends where the two references alone reach the reference power limit.
    """
    if "tt" not in corners:
        raise BiasError("the gain power limit is judged at tt, which is not among the corners")
    for corner in corners:
        check_corner(corner)
    step_a = finite(step_a, "grid step")
    if step_a <= 0:
        raise BiasError(f"grid step {step_a:g} A is not positive")
    ratio_as = check_mirror_ratio(mirror_ratio("as", SIZES["as"].devices_in_block, reference_fingers))
    ratio_df = check_mirror_ratio(mirror_ratio("df", SIZES["df"].devices_in_block, reference_fingers))
    points = int(limits.reference_power_max_w / (2 * VDD_V * step_a) + 1e-9)
    if points < 1:
        raise BiasError(f"a grid step of {step_a:g} A already passes the reference power limit")
    grid_a = [step_a * (k + 1) for k in range(points)]
    gain_power_w, reference_power_w = {}, [2 * VDD_V * i_ref_a for i_ref_a in grid_a]
    for corner in corners:
        print(f"device: {corner} mirror sweep of {points} reference currents by {step_a * 1e6:g} uA", flush=True)
        as_sweep, df_sweep = mirror_sweeps(
            [("as", SIZES["as"].devices_in_block, reference_fingers, step_a, step_a, points),
             ("df", SIZES["df"].devices_in_block, reference_fingers, step_a, step_a, points)], corner, kit)
        gain_power_w[corner] = [VDD_V * (sum(a.i_out_a) + sum(d.i_out_a)) for a, d in zip(as_sweep, df_sweep)]
    total_power_w = {corner: [gain + reference for gain, reference in zip(gain_power_w[corner], reference_power_w)]
                     for corner in corners}
    k = largest_within_limits(grid_a, gain_power_w["tt"], reference_power_w, total_power_w, limits)
    splits = {corner: power_split(grid_a[k], grid_a[k], corner, reference_fingers, kit) for corner in corners}
    choice = BiasChoice(i_ref_as_a=grid_a[k], i_ref_df_a=grid_a[k], mirror_ratio_as=ratio_as,
                        mirror_ratio_df=ratio_df, splits=splits,
                        worst_corner=worst_corner({c: s.total_power_w for c, s in splits.items()})[0], limits=limits)
    print(bias_table(choice), flush=True)
    return choice


def bias_table(choice):
    """Text table of a BiasChoice, one row per corner."""
    rows = [f"device: references {choice.i_ref_as_a * 1e6:g} uA (as, 1:{choice.mirror_ratio_as:g}), "
            f"{choice.i_ref_df_a * 1e6:g} uA (df, 1:{choice.mirror_ratio_df:g})",
            "corner  vgs_v   i_as_ma  i_df_ma  err_as_pct  err_df_pct  gain_mw  ref_mw  total_mw  gm_as_ms  gm_df_ms"]
    for corner, split in choice.splits.items():
        rows.append(f"{corner:6s}  {split.as_mirror.vgs_v:.4f}  {split.as_mirror.i_out_a[0] * 1e3:7.3f}  "
                    f"{split.df_mirror.i_out_a[0] * 1e3:7.3f}  {split.as_mirror.vds_error_pct:10.2f}  "
                    f"{split.df_mirror.vds_error_pct:10.2f}  {split.gain_power_w * 1e3:7.3f}  "
                    f"{split.reference_power_w * 1e3:6.3f}  {split.total_power_w * 1e3:8.3f}  "
                    f"{split.gm_as_s * 1e3:8.2f}  {split.gm_df_s * 1e3:8.2f}")
    return "\n".join(rows)


def df_gate_at_vdd(corners=("tt", "ss", "ff"), kit=KIT_NAME):
    """{corner: DfGateFault}: a DF device with gate and drain at VDD, the power of both DF devices."""
    faults = {}
    for corner in corners:
        print(f"device: {corner} df gate at vdd", flush=True)
        figures = device_figures("df", VDD_V, VDD_V, corner, kit)
        faults[corner] = DfGateFault(corner=corner, id_a=figures.id_a,
                                     power_both_w=SIZES["df"].devices_in_block * VDD_V * figures.id_a,
                                     gm_s=figures.gm_s)
        print(f"device: {corner} df gate at vdd: {figures.id_a * 1e3:.3f} mA per device, "
              f"{faults[corner].power_both_w * 1e3:.2f} mW for both, gm {figures.gm_s * 1e3:.2f} mS", flush=True)
    return faults
