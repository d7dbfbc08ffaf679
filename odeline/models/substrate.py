"""Substrate network of a TopMetal2 trace"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from odeline import tech
from odeline.models import field_c, inductor

# Fit the network over the band the amplifier's spirals see, with room on both sides
FIT_BAND_HZ = (1e9, 40e9)
FIT_POINTS = 9
# Refuse a fit whose worst error, on Y or on its real part alone, passes this share
FIT_ERROR_MAX = 0.03
# Solve conductors from the narrowest trace to the band of several wide turns
TABLE_WIDTHS_UM = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 25.0, 30.0, 40.0, 50.0, 60.0, 80.0, 100.0,
                   150.0, 200.0)


class FitError(ValueError):
    """A solved admittance that no substrate network fits within the limit."""


@dataclass(frozen=True)
class Network:
    """Per length of trace: oxide C to a node, substrate R || C from it to the back side."""
    oxide_f_per_m: float
    substrate_ohm_m: float
    substrate_f_per_m: float

    def admittance_s_per_m(self, f_hz):
        omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
        y_oxide = 1j * omega * self.oxide_f_per_m
        y_substrate = 1 / self.substrate_ohm_m + 1j * omega * self.substrate_f_per_m
        return y_oxide * y_substrate / (y_oxide + y_substrate)


def fit_errors(network, f_hz, admittance_s_per_m):
    """(worst |dY| / |Y|, worst |d Re Y| / Re Y) of the network against the solved admittance."""
    fitted = network.admittance_s_per_m(f_hz)
    solved = np.asarray(admittance_s_per_m)
    return (float(np.max(np.abs(fitted - solved) / np.abs(solved))),
            float(np.max(np.abs(fitted.real - solved.real) / np.abs(solved.real))))


def fit_network(f_hz, admittance_s_per_m):
    """(Network, worst error, worst real-part error) fitted to Y per length on relative Re and Im."""
    f_hz = np.asarray(f_hz, dtype=float)
    solved = np.asarray(admittance_s_per_m, dtype=complex)
    if f_hz.size < 3 or solved.shape != f_hz.shape:
        raise FitError(f"{f_hz.size} frequencies and {solved.size} admittances: the fit needs three or more of each")
    if not (np.all(solved.real > 0) and np.all(solved.imag > 0)):
        raise FitError("the solved admittance is not that of a lossy capacitance at every frequency")
    c_f_per_m = solved.imag / (2 * math.pi * f_hz)
    if not c_f_per_m[0] > c_f_per_m[-1]:
        raise FitError("the solved C does not fall over the band: no substrate network fits it")

    # Start from the C at the band's ends and a corner in the band's middle
    oxide = 1.05 * c_f_per_m[0]
    substrate = oxide * c_f_per_m[-1] / (oxide - c_f_per_m[-1])
    corner_rad_s = 2 * math.pi * math.sqrt(f_hz[0] * f_hz[-1])

    def residuals(logs):
        fitted = Network(*np.exp(logs)).admittance_s_per_m(f_hz)
        return np.concatenate([fitted.real / solved.real - 1, fitted.imag / solved.imag - 1])

    found = least_squares(residuals, np.log([oxide, 1 / (corner_rad_s * (oxide + substrate)), substrate]),
                          xtol=1e-14, ftol=1e-14, gtol=1e-14)
    network = Network(*(float(value) for value in np.exp(found.x)))
    error, real_error = fit_errors(network, f_hz, solved)
    if max(error, real_error) > FIT_ERROR_MAX:
        raise FitError(f"the substrate network fits the solved admittance to {100 * error:.2f} % "
                       f"({100 * real_error:.2f} % on its real part), past {100 * FIT_ERROR_MAX:g} %")
    return network, error, real_error


def band_hz():
    return np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), FIT_POINTS)


def solve_width(w_um, cells=field_c.DEFAULT_CELLS, turns=1, s_um=None, path=None):
    """(Network, error, real error, seconds) per length of one conductor, or of each of `turns` at spacing s."""
    section = field_c.kit_section(path)
    result = field_c.solve_lossy(section, field_c.vendor_substrate(), w_um, band_hz(), turns, s_um, cells)
    network, error, real_error = fit_network(result.f_hz, result.admittance_s_per_m)
    return network, error, real_error, result.seconds


def table_text(rows, cells):
    """The table's text from [(width_um, Network, error, real error)]."""
    lines = [inductor.SUBSTRATE_FIRST_LINE,
             f"# One TopMetal2 conductor of each width alone, {FIT_POINTS} frequencies {FIT_BAND_HZ[0] / 1e9:g} to "
             f"{FIT_BAND_HZ[1] / 1e9:g} GHz, mesh {cells} x {cells} intervals",
             ",".join(inductor.SUBSTRATE_COLUMNS)]
    for width_um, network, error, real_error in rows:
        lines.append(",".join([f"{width_um:g}", f"{network.oxide_f_per_m:.9e}", f"{network.substrate_ohm_m:.9e}",
                               f"{network.substrate_f_per_m:.9e}", f"{error:.3e}", f"{real_error:.3e}"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.models.substrate",
                                     description="Write the spiral model's substrate network per length of trace.")
    parser.add_argument("output", help="the table to write, e.g. models/substrate_network.csv")
    parser.add_argument("--cells", type=int, default=field_c.DEFAULT_CELLS, help="mesh intervals per axis")
    arguments = parser.parse_args(argv)
    rows = []
    try:
        for width_um in TABLE_WIDTHS_UM:
            network, error, real_error, seconds = solve_width(width_um, arguments.cells)
            rows.append((width_um, network, error, real_error))
            print(f"substrate: width {width_um:g} um: oxide {network.oxide_f_per_m * 1e12:.2f} pF/m, substrate "
                  f"{network.substrate_ohm_m:.4f} ohm m || {network.substrate_f_per_m * 1e12:.2f} pF/m, "
                  f"fit within {100 * error:.2f} % ({100 * real_error:.2f} % on Re Y), {seconds:.1f} s")
    except (tech.KitError, field_c.FieldError, FitError) as error:
        print(f"substrate: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table_text(rows, arguments.cells))
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
