"""Second design review, case 3: crossing capacitance"""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from stack import EPS0_F_PER_M, gap, read_stack, tech

OVERLAP_UM2 = 60.0
PAIRS = [("Metal1", "Metal2"), ("Metal2", "Metal3")]  # DF cell gate strap and drain bar; the case's gap
VGS_V, VDS_V = 0.875, 1.2  # the paper's bias (first design review, B2) and VDD
# Size the DF device as drawn: 14 fingers x 1.25 um, m 3, L 0.13 um, rfmode 1
DF_DECK = f"""* DF device Cgd at 1 GHz: ac on the drain, current into the gate source
.lib cornerMOSlv.lib mos_tt
vg g 0 dc {VGS_V}
vd d 0 dc {VDS_V} ac 1
xm d g 0 0 sg13_lv_nmos w=17.5u l=0.13u ng=14 m=3 rfmode=1
.control
set num_threads=1
ac lin 1 1e9 1e9
let cgd_ff = imag(i(vg)) / (2 * pi * 1e9) * 1e15
print cgd_ff
.endc
.end
"""
# Read what `signoff extract signoff/primitives.toml nmos_f14_w1p25_l0p13_m3` writes
MAGIC_NETLIST = Path("build/extracted/nmos_f14_w1p25_l0p13_m3.spice")


def df_cgd_ff():
    with tempfile.TemporaryDirectory() as run_dir:
        shutil.copy(tech.kit_root() / "libs.tech/ngspice/.spiceinit", run_dir)
        Path(run_dir, "cgd.sp").write_text(DF_DECK)
        env = dict(os.environ, PDK=tech.KIT_NAME)
        out = subprocess.run(["ngspice", "-b", "cgd.sp"], cwd=run_dir, env=env,
                             capture_output=True, text=True, timeout=120, check=True).stdout
    return float(re.search(r"cgd_ff\s*=\s*(\S+)", out).group(1))


def main():
    conductors, dielectrics = read_stack()
    # Take plate C over the overlap only; fringe adds to it
    for lower, upper in PAIRS:
        h_um, er = gap(conductors, dielectrics, lower, upper)
        c_ff = er * EPS0_F_PER_M * OVERLAP_UM2 * 1e-12 / (h_um * 1e-6) * 1e15
        print(f"{lower.lower()}_{upper.lower()}_gap_um = {h_um:.3f}")
        print(f"{lower.lower()}_{upper.lower()}_overlap_{OVERLAP_UM2:g}um2_ff = {c_ff:.2f}")
    cgd_ff = df_cgd_ff()
    h_um, er = gap(conductors, dielectrics, "Metal1", "Metal2")
    c_cross_ff = er * EPS0_F_PER_M * OVERLAP_UM2 * 1e-12 / (h_um * 1e-6) * 1e15
    print(f"df_cgd_model_1ghz_ff = {cgd_ff:.2f}")
    print(f"df_feedback_added_m1_m2_pct = {100 * c_cross_ff / cgd_ff:.1f}")
    # Compare a line over grounded Metal1 with one over the substrate
    for layer in ("TopMetal2", "Metal3"):
        h_sub_um, er_sub = gap(conductors, dielectrics, None, layer)
        h_m1_um, er_m1 = gap(conductors, dielectrics, "Metal1", layer)
        ratio = (er_m1 / h_m1_um) / (er_sub / h_sub_um)
        print(f"{layer.lower()}_plate_c_over_metal1_vs_substrate = {ratio:.2f}")
    # fail without the extraction: a figure left out must not read as a finished run
    if not MAGIC_NETLIST.is_file():
        raise SystemExit(f"{MAGIC_NETLIST} not found: run signoff extract first")
    found = [value for a, b, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", MAGIC_NETLIST.read_text(), re.M)
             if {a, b} == {"D", "G"}]
    if not found:
        raise SystemExit(f"{MAGIC_NETLIST} holds no capacitor between D and G")
    for value in found:
        print(f"magic_df_cell_c_d_g_ff = {float(value) * 1e15:.3f}")


if __name__ == "__main__":
    main()
