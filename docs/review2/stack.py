"""Kit metal stack from the ITF file"""
import re
import sys
from pathlib import Path

# Find the repository's odeline two levels up
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from odeline import tech  # noqa: E402

EPS0_F_PER_M = 8.8541878128e-12
MU0_H_PER_M = 4e-7 * 3.141592653589793


def read_stack():
    """({conductor: {z_um, t_um, rpsq_ohm}}, [(z_lo_um, z_hi_um, er)] of dielectrics, bottom up)."""
    path = tech.stack_file()
    if not path.is_file():
        raise tech.KitError(f"stack file {path} does not exist")
    rows = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", path.read_text(), re.M)
    if not rows:
        raise tech.KitError(f"stack file {path} holds no layers")
    # Walk the top-down ITF rows bottom up; a conductor sits on the dielectrics below it
    conductors, dielectrics, z_um = {}, [], 0.0
    for kind, name, body in reversed(rows):
        fields = dict(re.findall(r"(\w+)\s*=\s*([-\d.eE+]+)", body))
        if kind == "DIELECTRIC":
            dielectrics.append((z_um, z_um + float(fields["THICKNESS"]), float(fields["ER"])))
            z_um += float(fields["THICKNESS"])
        else:
            conductors[name] = {"z_um": z_um, "t_um": float(fields["THICKNESS"]),
                                "rpsq_ohm": float(fields["RPSQ"])}
    return conductors, dielectrics


def er_between(dielectrics, z_lo_um, z_hi_um):
    """Series (plate) permittivity of the dielectrics between two heights."""
    h_over_er = 0.0
    for lo, hi, er in dielectrics:
        part_um = min(hi, z_hi_um) - max(lo, z_lo_um)
        if part_um > 0:
            h_over_er += part_um / er
    return (z_hi_um - z_lo_um) / h_over_er


def gap(conductors, dielectrics, lower, upper):
    """(height um, permittivity) from the top of `lower` (or the substrate) to the bottom of `upper`."""
    z_lo_um = 0.0 if lower is None else conductors[lower]["z_um"] + conductors[lower]["t_um"]
    z_hi_um = conductors[upper]["z_um"]
    return z_hi_um - z_lo_um, er_between(dielectrics, z_lo_um, z_hi_um)
