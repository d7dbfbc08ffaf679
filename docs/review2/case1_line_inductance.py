"""Second design review, case 1: line inductance"""
import math

from stack import MU0_H_PER_M, gap, read_stack

F_HZ = 15e9            # upper band edge of the binding rows
LINE_UM = 200.0        # a DF drain to the combiner, as the case states
RETURN_UM = 50.0       # a shared source return, as the case states
CASES = [("TopMetal2", 5.0), ("TopMetal2", 10.0), ("Metal3", 5.0)]


def bar_l_h(len_um, w_um, t_um):
    # Use the straight-segment partial self-inductance of Greenhouse, "Design of Planar
    # Rectangular Microelectronic Inductors" (after Grover), return at infinity:
    # L = 2e-7 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)] in SI units
    l_m, wt_m = len_um * 1e-6, (w_um + t_um) * 1e-6
    return 2e-7 * l_m * (math.log(2 * l_m / wt_m) + 0.50049 + wt_m / (3 * l_m))


def microstrip_l_h_per_m(w_um, h_um):
    # Use Hammerstad, "Equations for Microstrip Circuit Design": zero-thickness Z0 times
    # sqrt(eps_eff)/c, which does not depend on eps_eff. Take the substrate as a perfect
    # ground, the nearest return the stack offers, so this is the lower bound
    u = w_um / h_um
    if u <= 1:
        return MU0_H_PER_M / (2 * math.pi) * math.log(8 / u + u / 4)
    return MU0_H_PER_M / (u + 1.393 + 0.667 * math.log(u + 1.444))


def main():
    conductors, dielectrics = read_stack()
    w_rad = 2 * math.pi * F_HZ
    # Print the routed lines
    for layer, w_um in CASES:
        c = conductors[layer]
        h_um, _ = gap(conductors, dielectrics, None, layer)
        tag = f"{layer.lower()}_w{w_um:g}um"
        l_bar_nh = bar_l_h(LINE_UM, w_um, c["t_um"]) * 1e9
        l_ms_nh = microstrip_l_h_per_m(w_um, h_um) * LINE_UM * 1e-6 * 1e9
        r_ohm = c["rpsq_ohm"] * LINE_UM / w_um
        print(f"{tag}_height_over_substrate_um = {h_um:.3f}")
        print(f"{tag}_l_bar_{LINE_UM:g}um_nh = {l_bar_nh:.4f}")
        print(f"{tag}_l_bar_nh_per_mm = {l_bar_nh * 1e3 / LINE_UM:.3f}")
        print(f"{tag}_l_microstrip_nh_per_mm = {l_ms_nh * 1e3 / LINE_UM:.3f}")
        print(f"{tag}_x_bar_{F_HZ / 1e9:g}ghz_ohm = {w_rad * l_bar_nh * 1e-9:.2f}")
        print(f"{tag}_x_microstrip_{F_HZ / 1e9:g}ghz_ohm = {w_rad * l_ms_nh * 1e-9:.2f}")
        print(f"{tag}_r_sheet_{LINE_UM:g}um_ohm = {r_ohm:.3f}")
        print(f"{tag}_x_over_r_bar = {w_rad * l_bar_nh * 1e-9 / r_ohm:.1f}")
    # Print the source returns
    for layer, w_um in [("Metal1", 10.0), ("Metal3", 5.0)]:
        c = conductors[layer]
        l_ph = bar_l_h(RETURN_UM, w_um, c["t_um"]) * 1e12
        tag = f"return_{layer.lower()}_w{w_um:g}um_{RETURN_UM:g}um"
        print(f"{tag}_l_ph = {l_ph:.1f}")
        print(f"{tag}_x_{F_HZ / 1e9:g}ghz_ohm = {w_rad * l_ph * 1e-12:.2f}")
        print(f"{tag}_r_sheet_ohm = {c['rpsq_ohm'] * RETURN_UM / w_um:.3f}")


if __name__ == "__main__":
    main()
