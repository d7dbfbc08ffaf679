"""Filament R and L beside the spiral model"""
import argparse
import math
import sys
import time

import numpy as np

from odeline import library, tech
from odeline.models import filament, l_fit
from odeline.models.inductor import Spiral


def compare(names, f_hz=l_fit.FREQUENCIES_HZ, across_width=filament.ACROSS_WIDTH,
            across_thickness=filament.ACROSS_THICKNESS):
    """Print filament R and L beside the lumped model's for each library spiral."""
    print("cell | f GHz | R filament | R model | R ratio | L filament nH | L model nH | L ratio")
    for name in names:
        layout, top = library.build_spiral(name)
        started = time.process_time()
        filaments = filament.spiral_filaments(top, across_width, across_thickness)
        r_ohm, l_h = filament.series_r_l(filaments, f_hz)
        seconds = time.process_time() - started
        model = Spiral(*library.SPIRAL_CELLS[name])
        print(f"{name}: {len(filaments)} filaments, {len(np.unique(filaments.group))} segments, "
              f"{seconds:.1f} s CPU, model DC {model.dc_r_ohm():.4f} ohm")
        for f, r, l in zip(f_hz, r_ohm, l_h):
            z_model = model.series_z_ohm(f)
            l_model = z_model.imag / (2 * math.pi * f)
            print(f"{name} | {f / 1e9:g} | {r:.4f} | {z_model.real:.4f} | {r / z_model.real:.3f} | "
                  f"{l * 1e9:.4f} | {l_model * 1e9:.4f} | {l / l_model:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.models.filament_report",
                                     description="Compare filament R and L of the library spirals with the model.")
    parser.add_argument("cells", nargs="*", help="spiral cell names (all library spirals when none)")
    parser.add_argument("--across-width", type=int, default=filament.ACROSS_WIDTH)
    parser.add_argument("--across-thickness", type=int, default=filament.ACROSS_THICKNESS)
    arguments = parser.parse_args(argv)
    names = arguments.cells or list(library.SPIRAL_CELLS)
    try:
        compare(names, across_width=arguments.across_width, across_thickness=arguments.across_thickness)
    except (tech.KitError, ValueError) as error:
        print(f"filament_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
