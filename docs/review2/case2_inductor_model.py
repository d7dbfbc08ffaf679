"""Second design review, case 2: inductor model"""
import math

from scipy.optimize import brentq

from stack import EPS0_F_PER_M, MU0_H_PER_M, gap, read_stack

K1, K2 = 2.25, 3.55                       # octagonal coefficients of Mohan et al.
OCT_PERIM_PER_DIAM = 8 * math.tan(math.pi / 8)  # octagon perimeter over its flat-to-flat width
W_UM, S_UM = 8.0, 2.1                     # trace width and spacing of the case
F_Q_HZ = 10e9


def wheeler_l_h(d_um, turns, w_um, s_um):
    # Use modified Wheeler, Mohan et al., "Simple Accurate Expressions for Planar Spiral
    # Inductances"
    d_out_um = d_um + 2 * turns * w_um + 2 * (turns - 1) * s_um
    d_avg_m, rho = (d_um + d_out_um) / 2 * 1e-6, (d_out_um - d_um) / (d_out_um + d_um)
    return K1 * MU0_H_PER_M * turns ** 2 * d_avg_m / (1 + K2 * rho)


def trace_um(d_um, turns, w_um, s_um):
    # Sum one octagon per turn along the trace centre
    return sum(OCT_PERIM_PER_DIAM * (d_um + w_um + 2 * k * (w_um + s_um)) for k in range(turns))


def sakurai_c_f_per_m(w_um, t_um, h_um, er):
    # Use the single-line formula of Sakurai and Tamaru, "Simple Formulas for Two- and
    # Three-Dimensional Capacitances": C/eps = 1.15 w/h + 2.80 (t/h)^0.222. Its stated range
    # starts at t/h = 0.3 (TopMetal2 here: 0.26), and it assumes one dielectric (here the
    # series ER of the stack below)
    return er * EPS0_F_PER_M * (1.15 * w_um / h_um + 2.80 * (t_um / h_um) ** 0.222)


def main():
    conductors, dielectrics = read_stack()
    tm2 = conductors["TopMetal2"]
    h_um, er = gap(conductors, dielectrics, None, "TopMetal2")
    t_um, rpsq_ohm = tm2["t_um"], tm2["rpsq_ohm"]
    print(f"tm2_height_um = {h_um:.3f}\ntm2_er_series = {er:.3f}\ntm2_t_um = {t_um:g}")
    # Size the case's spiral: d 40 um, 2 turns
    l_h, len_um = wheeler_l_h(40.0, 2, W_UM, S_UM), trace_um(40.0, 2, W_UM, S_UM)
    r_dc_ohm = rpsq_ohm * len_um / W_UM
    # Take skin effect on one face, Yue and Wong, "Physical Modeling of Spiral Inductors on
    # Silicon": R = rho l / (w delta (1 - exp(-t/delta))), with rho = RPSQ t
    delta_um = math.sqrt(rpsq_ohm * t_um * 1e-6 / (math.pi * F_Q_HZ * MU0_H_PER_M)) * 1e6
    r_skin_ohm = r_dc_ohm * t_um / (delta_um * (1 - math.exp(-t_um / delta_um)))
    x_ohm = 2 * math.pi * F_Q_HZ * l_h
    print(f"spiral_l_nh = {l_h * 1e9:.3f}\nspiral_trace_um = {len_um:.1f}\nspiral_squares = {len_um / W_UM:.1f}")
    print(f"spiral_r_dc_ohm = {r_dc_ohm:.3f}\nq_dc_10ghz = {x_ohm / r_dc_ohm:.1f}")
    print(f"skin_depth_10ghz_um = {delta_um:.3f}\nspiral_r_skin_10ghz_ohm = {r_skin_ohm:.3f}")
    print(f"q_skin_10ghz = {x_ohm / r_skin_ohm:.1f}")
    # Compare C per um of trace
    c_area = er * EPS0_F_PER_M * W_UM / h_um
    c_fringe = sakurai_c_f_per_m(W_UM, t_um, h_um, er)
    c_side = er * EPS0_F_PER_M * t_um / S_UM  # plate between neighbouring turns
    print(f"c_area_af_per_um = {c_area * 1e12:.1f}\nc_area_fringe_af_per_um = {c_fringe * 1e12:.1f}")
    print(f"c_turn_to_turn_plate_af_per_um = {c_side * 1e12:.1f}")
    # Solve a 3.5 nH choke's inner diameter at 4 turns
    turns = 4
    d_um = brentq(lambda d: wheeler_l_h(d, turns, W_UM, S_UM) - 3.5e-9, 10.0, 1000.0)
    len_um = trace_um(d_um, turns, W_UM, S_UM)
    wind_um = turns * W_UM + (turns - 1) * S_UM
    c_area_f = c_area * len_um * 1e-6
    # Bound the fringe C: lower as the whole winding one plate fringed on its two outer
    # edges, upper as every turn fringed as if alone
    c_plate_f = sakurai_c_f_per_m(wind_um, t_um, h_um, er) * len_um / turns * 1e-6
    c_alone_f = c_fringe * len_um * 1e-6
    print(f"choke_turns = {turns}\nchoke_d_um = {d_um:.1f}\nchoke_trace_um = {len_um:.0f}")
    # Put C/2 across L: the lumped pi with one end at AC ground
    for tag, c_f in [("area", c_area_f), ("fringe_winding", c_plate_f), ("fringe_each_turn", c_alone_f)]:
        srf_ghz = 1 / (2 * math.pi * math.sqrt(3.5e-9 * c_f / 2)) / 1e9
        print(f"choke_c_{tag}_ff = {c_f * 1e15:.1f}\nchoke_srf_{tag}_ghz = {srf_ghz:.2f}")


if __name__ == "__main__":
    main()
