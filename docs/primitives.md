# Primitive cells: characterisation

Every primitive cell passes the kit's DRC and LVS on its own and meets its row of the
primitives' specification at every corner. Each row holds the drawn cell after extraction
against the bare kit device or circuit of the same size in the same bench, so each figure is
what the layout itself costs.

| row | limit | typical | slow | fast | cell | extraction |
|---|---|---|---|---|---|---|
| mos_ft_ratio_min | at least 0.8 | 0.903 | 0.907 | 0.898 | least of nmos_f10_w1p25_l0p13_m3 and nmos_f14_w1p25_l0p13_m3 | own |
| pair_id_imbalance_pct | at most 1 % | 9.2e-6 | 6.9e-6 | 1.2e-5 | pair_nmos_f10_w1p25_l0p13_m3 | own |
| mirror_layout_error_pct | at most 2 % | 0.396 | 0.351 | 0.430 | worst of mirror_2to120_w1p25_l0p13 and mirror_2to84_w1p25_l0p13 | Magic's |
| cmim_c_ratio | 0.95 to 1.05 | 1.00476 | 1.00433 | 1.00529 | worst of the three cmim arrays | own for cmim_w18p2_l18p2_r1_c1, Magic's for the others |
| rterm_r_ratio | 0.95 to 1.05 | 1.0065 | 1.0060 | 1.0071 | worst of the four rppd cells | Magic's |

Run: commit 3e86b92, clean clone, empty HOME, `CI=true HOME=$(mktemp -d) bash .ci/run`, which
runs `signoff run signoff/primitives.toml` (build/signoff/primitives/spec/values.csv). Corners
are the specification's: typical (tt), slow (ss, res and cap wcs), fast (ff, res and cap bcs),
all at 1.2 V and 27 C.

## Layout and sign-off

drc passes on all twenty-one cells (the kit's KLayout deck, main and extra rules; density and
antenna rules not run, as signoff notes), lvs on the twenty cells that hold a device, pex on
all. Run: `signoff run signoff/primitives.toml` at 190f718, which gives the areas and wiring C
below. The standalone ring's LVS is open as a 'tool:' row (signoff
refuses a cell with no device); `make check-ring` stands in and passes.

signoff simulates each cell on one of two extractions. Cells whose entry in
`signoff/primitives.toml` names an `extracted` netlist are judged on the project's own
(`make extract`, README "Own extraction"): the spirals, which Magic can't extract, and the two
gain-device MOS cells, the mirrored pair and the C_C cmim, held to the project's own R and C.
Every other cell is judged on Magic's extraction, with wire, contact and via resistance where
its entry sets `parasitics = "rc"`.

| cell | area, um2 | extraction | wiring C, fF |
|---|---|---|---|
| nmos_f10_w1p25_l0p13_m3 | 85.7 | own, R and C | 16.1 |
| nmos_f14_w1p25_l0p13_m3 | 114.0 | own, R and C | 22.1 |
| nmos_f2_w1p25_l0p13_m1 | 19.9 | Magic's, C | 1.4 |
| pair_nmos_f10_w1p25_l0p13_m3 | 167.9 | own, R and C | 36.9 |
| mirror_2to120_w1p25_l0p13 | 484.1 | Magic's, R and C | 79.3 |
| mirror_2to84_w1p25_l0p13 | 327.8 | Magic's, R and C | 54.4 |
| cmim_w18p2_l18p2_r1_c1 | 415.2 | own, R and C | 10.0 |
| cmim_w28p8_l28p8_r2_c2 | 3647.2 | Magic's, C | 48.7 |
| cmim_w40p8_l40p8_r2_c2 | 7122.4 | Magic's, C | 84.4 |
| rppd_w12_l2p04 | 53.8 | Magic's, R and C | 7.0 |
| rppd_w6_l2p275 | 29.3 | Magic's, R and C | 3.9 |
| rppd_w2_l38p42 | 97.7 | Magic's, C | 11.1 |
| rppd_w6_l3p2 | 35.2 | Magic's, R and C | 4.4 |
| ind_w6_s2p1_d43p7_n2 | 17530 | own | 51.1 |
| ind_w8_s2p1_d72p08_n2 | 28486 | own | 84.1 |
| ind_w8_s2p1_d86p56_n2 | 33584 | own | 96.5 |
| ind_w4_s2p1_d94_n4 | 39641 | own | 132.2 |
| ind_w4_s2p1_d36p34_n2 | 13698 | own | 37.7 |
| ind_w6_s2p1_d49p04_n2 | 18972 | own | 55.4 |
| ind_w3_s2p5_d80p54_n3 | 28574 | own | 84.9 |
| guard_ring_17p88x3p89_r0p36 | 87.1 | Magic's, C | 0.0 |

The spirals' wiring C is the pex figure of their own extracted netlists (the leads' plate C, the
oxide C of the shunt network and the C between the rings). Each own extraction also writes its line sections' series L
into `build/extracted/CELL.lines.csv`; no primitive bench reads it, since signoff simulates the
primitives' decks as they are, and the block's benches put it back (README "Benches").

### Own extraction against Magic's

From bfdf49d the two MOS cells, the mirrored pair and the C_C cmim are judged on the project's
own extraction. The rows on both extractions, from `signoff run signoff/primitives.toml` at
3e86b92 (own) and at 835b0ae (Magic's):

| row | own extraction, typical / slow / fast | Magic's, typical / slow / fast | limit |
|---|---|---|---|
| mos_ft_ratio_min | 0.903 / 0.907 / 0.898 | 0.934 / 0.934 / 0.933 | at least 0.8 |
| pair_id_imbalance_pct | 9.2e-6 / 6.9e-6 / 1.2e-5 % | 0.0077 to 0.0122 % | at most 1 % |
| cmim_c_ratio | 1.0048 / 1.0043 / 1.0053 | 1.0034 to 1.0042 | 0.95 to 1.05 |

The own extraction's fT ratio stands under Magic's because its gate-to-source C is higher; the
pair's imbalance is nearly nil because the extraction of a mirrored copy is itself a mirror
image. Its second calculations (`python3 -m pytest -q -s tests/test_extract_second.py` at
3d0f938): a 200 um x 8 um TopMetal2 line 0.2736 ohm and 21.03 fF against a hand 0.2736 ohm and
21.80 fF (each port a node at its label since 3d0f938; before, it took the centre of the section
under it and the R was 0.2475 ohm); the pair's net totals against Magic's 8.97 / 8.26 (DL, DR),
14.48 / 12.77 (G), 24.70 / 20.87 (S), 16.76 / 13.94 fF (B); nmos_f14's gate-to-drain C 1.83
against Magic's 1.63 fF.

## Mirrored pair (bench pair)

Bench `benches/tb_pair.sch` (deck `build/benches/pair.sp`): both drains at VDS 1.2 V, the shared gate at VGS 0.8 V, no mismatch.

| figure | typical | slow | fast |
|---|---|---|---|
| Id left, mA | 3.7504 | 2.6604 | 5.1684 |
| Id right, mA | 3.7500 | 2.6602 | 5.1678 |
| imbalance, % | 0.0098 | 0.0077 | 0.0122 |

Every drawn layer of the pair equals its own mirror image about the axis
(`tests/test_pair_mirror_layout.py`), so what is left is how Magic splits the mirrored wiring
into resistors, not the drawing.

## Current mirrors (bench mirror)

Bench `benches/tb_mirror.sch` (deck `build/benches/mirror.sp`): 286 uA into each reference (the power split's choice in
`docs/analysis.md`), each output at 1.2 V; beside each drawn mirror the same mirror of bare
kit devices (the two-finger reference and the output devices, no dummies, no wiring).

| figure | typical | slow | fast |
|---|---|---|---|
| active-split mirror, drawn output, mA | 18.540 | 18.162 | 18.924 |
| active-split mirror, bare output, mA | 18.609 | 18.222 | 19.000 |
| active-split layout error, % | 0.370 | 0.327 | 0.403 |
| dual-feed mirror, drawn output, mA | 12.975 | 12.711 | 13.243 |
| dual-feed mirror, bare output, mA | 13.026 | 12.755 | 13.300 |
| dual-feed layout error, % | 0.396 | 0.351 | 0.430 |

The drawn outputs run low because each output row's current leaves through its contacts,
strap and vias, which raise its sources by a few mV. The reference sits among the outputs in
the middle row and shares that wiring finger for finger, so the raise reaches it too and
mostly cancels. An earlier drawing, with a single reference finger in a row of its own and an
off dummy on its drain side, gave 2.5 to 2.9 % in `signoff run signoff/primitives.toml` on the
working tree (not committed), over the 2 % limit; that is why the reference has two fingers
and the power split takes 286 uA on each.

## cmim arrays (bench cmim)

Bench `benches/tb_cmim.sch` (deck `build/benches/cmim.sp`): the capacitance between the pins at 1 GHz, C = Im(I)/omega, with
MINUS driven and PLUS held at AC ground, beside one bare kit cap_cmim of the same total MIM
area (units side by side). The bottom plate's shunt to substrate is printed apart and no row
judges it.

| figure | typical | slow | fast |
|---|---|---|---|
| C_C drawn / bare, pF | 0.5016 / 0.4998 | 0.5513 / 0.5495 | 0.4520 / 0.4501 |
| DC block drawn / bare, pF | 5.0031 / 4.9858 | 5.5008 / 5.4835 | 4.5055 / 4.4882 |
| decoupling drawn / bare, pF | 10.027 / 10.001 | 11.026 / 11.000 | 9.028 / 9.002 |
| bottom plate shunt C_C, DC block, decoupling, pF | 0.0052, 0.0327, 0.0601 | the same | the same |

Hand calculation (`tests/test_cmim.py`): the drawn MIM area times the kit's capacitance per
area (1.5 fF/um2, read from the kit's model files at run time) against the bench run at the
typical corner on the cells' schematics, which the test holds to the drawn area, within 2 %;
with the kit's edge term added, the hand ratio equals the bench's within 0.001. The test runs
before signoff in CI, so it does not read the extracted netlists.

## rppd terminations (bench rterm)

Bench `benches/tb_rterm.sch` (deck `build/benches/rterm.sp`): DC resistance between the pins from a small voltage sweep, beside
the bare kit rppd of the same w and l. The 150 ohm cell's row is from 413ce26, the others from
835b0ae; the row's worst cell stays the 50 ohm one.

| figure | typical | slow | fast |
|---|---|---|---|
| 50 ohm cell drawn / bare, ohm | 50.314 / 49.989 | 54.730 / 54.405 | 45.898 / 45.574 |
| 110 ohm cell drawn / bare, ohm | 110.429 / 110.053 | 120.268 / 119.892 | 100.590 / 100.215 |
| 5 kohm cell drawn / bare, ohm | 5000.35 / 4999.81 | 5496.84 / 5496.29 | 4503.87 / 4503.33 |
| 150 ohm cell drawn / bare, ohm | 150.43 / 150.06 | 164.27 / 163.90 | 136.59 / 136.22 |

The drawn cells run 0.3 to 0.5 ohm high: the extraction adds the metal and contact resistance
from each label to its head, and marks the device so that the kit model drops its own
estimate of it.

Hand calculation (`tests/test_rterm.py`): sheet resistance times squares plus the two heads,
with the kit's values read from its model files at run time (260 ohm per square, 35 ohm um per
head), against the bench run at the typical corner on the bare rppd and on the cells'
schematics with the drawn body's w and l, within 2 %.

## Spiral inductors (bench ind)

The kit's KLayout deck extracts each spiral for LVS, and matches it against the schematic with
the drawn w, s, d and turns; signoff simulates the project's own extracted netlist (`make
extract`): the `inductor2` instance with the measured size and `shunt=0`, the model's whole
shunt network beside it as elements (each terminal's oxide C to a node of its own, the substrate
R and C from there to SUB, the underpass C and the C between the rings across the terminals),
and the two leads' R and C.
`python3 -m odeline.extract --sub-short` writes the grounded-top bound instead. SUB is the
cell's third terminal, the substrate, with a p+ tap in each lower corner of the marker's box,
outside the octagon; the spiral bench grounds it.

Each spiral is sized by the model's `diameter_for` at low frequency. The line spirals stand
10 % over their lines' inductance, which holds each line's impedance with the spirals' own C and
their L falling towards the band (the block's design document, "Re-centring at both substrate
bounds"). Ld is the library's whole dual-feed drain section and the 4-turn spiral its single
supply choke; the block uses neither.

| cell | use | line's inductance, nH | drawn for, nH | w, um | d, um | turns |
|---|---|---|---|---|---|---|
| ind_w6_s2p1_d43p7_n2 | Lg | 0.31 | 0.341 | 6 | 43.70 | 2 |
| ind_w8_s2p1_d72p08_n2 | Lint | 0.52 | 0.572 | 8 | 72.08 | 2 |
| ind_w8_s2p1_d86p56_n2 | Ld | 0.70 | 0.70 | 8 | 86.56 | 2 |
| ind_w4_s2p1_d94_n4 | single supply choke | | 3.0 | 4 | 94.00 | 4 |
| ind_w4_s2p1_d36p34_n2 | half section | 0.26 | 0.286 | 4 | 36.34 | 2 |
| ind_w6_s2p1_d49p04_n2 | dual-feed drain line end | 0.35 | 0.385 | 6 | 49.04 | 2 |
| ind_w3_s2p5_d80p54_n3 | half a supply choke, two in series | | 1.5 | 3 | 80.54 | 3 |

The half choke has s 2.5 um, all others s 2.1 um.

Bench `benches/tb_ind.sch` (deck `build/benches/ind.sp`; no row judges it): LA driven with 1 V AC, LB and the substrate at
ground, Z = 1/Y11, swept from 1 to 100 GHz in 1 GHz steps. L = Im(Z)/omega and Q = Im(Z)/Re(Z);
the self-resonance is where Im(Y) turns positive. The model has no process corners, so every
corner prints the same figures. Run: `signoff sim signoff/primitives.toml ind --corner typical`
at 190f718, at the derived substrate network. A figure at or above the self-resonance is left out.

| cell | use | L, nH at 1 / 5 / 10 / 20 GHz | Q at 1 / 5 / 10 / 20 GHz | self-resonance, GHz |
|---|---|---|---|---|
| ind_w6_s2p1_d43p7_n2 | Lg | 0.337 / 0.317 / 0.315 / 0.327 | 1.6 / 5.7 / 9.9 / 15.8 | 82.3 |
| ind_w8_s2p1_d72p08_n2 | Lint | 0.564 / 0.536 / 0.546 / 0.622 | 2.7 / 9.0 / 14.8 / 19.7 | 49.4 |
| ind_w8_s2p1_d86p56_n2 | Ld | 0.691 / 0.661 / 0.683 / 0.827 | 3.0 / 9.6 / 15.4 / 18.3 | 42.0 |
| ind_w4_s2p1_d94_n4 | single supply choke | 3.00 / 3.33 / 5.83 / | 2.7 / 7.7 / 5.8 / | 13.9 |
| ind_w4_s2p1_d36p34_n2 | half section | 0.284 / 0.269 / 0.265 / 0.268 | 0.9 / 3.5 / 6.1 / 10.3 | above 100 |
| ind_w6_s2p1_d49p04_n2 | dual-feed drain line end | 0.381 / 0.360 / 0.358 / 0.375 | 1.7 / 6.0 / 10.4 / 16.3 | 74.6 |
| ind_w3_s2p5_d80p54_n3 | half a supply choke | 1.492 / 1.496 / 1.637 / 2.865 | 0.9 / 3.7 / 5.8 / 5.1 | 27.8 |

Every spiral but the single 4-turn choke stays inductive from 1 to 22 GHz. That choke resonates
at 13.9 GHz, inside the band, so the block takes two half chokes in series instead. With one
end at AC ground the pair resonates at 20.4 GHz on the derived substrate and at 15.8 GHz with the
substrate's top at ground (`python3 -m pytest -s tests/test_chokes.py` at 190f718), under the
22.5 GHz asked of a choke, a listed miss.

### The model against calculations of its own

L: a Greenhouse partial-inductance sum over the straight segments read from each drawn GDS
(`tests/test_spiral.py`, 10 % allowed) against the model's series L at low frequency: within 0.2
to 4.0 % on the seven drawn spirals. A filament solve of each drawn spiral (`tests/test_l_fit.py`,
5 % allowed at 1, 5, 10 and 20 GHz) puts the filament L at 0.958 to 1.034 times the model's; at
1 MHz the model stands 1.7 to 4.9 % over the filament L, a listed miss
(`miss:model_low_frequency_l`). Run: `python3 -m pytest -q -s tests/test_spiral.py
tests/test_l_fit.py` at 190f718.

R, Q and self-resonance: the model against a reference network built from the filament solve's
series R and L of the drawn spiral (`odeline/models/filament.py`), the shunt of a 2-D field solve
of the spiral's turns side by side (`odeline/models/field_c.py`: over the derived substrate,
sigma + j omega eps in both silicon layers, or with the substrate's top at ground), half at each
terminal, and the field-solved C between neighbouring rings across the terminals, each ring pair
weighted by its share of the voltage in the symmetric winding (README, "Inductor model"). Run:
commit 190f718, `python3 -m pytest -q -s tests/test_model_second_calculations.py` (10 x 5
filaments a segment for R, 120 x 120 mesh, within 1.5 % of the solvers' default counts).

| cell | L at 10 GHz, model / filament, nH | series R at 10 GHz, model / filament, ohm | C between the terminals from the rings, model / field, fF | Q at 10 GHz, model / reference, derived | self-resonance, model / reference, derived, GHz | self-resonance, model / reference, grounded top, GHz |
|---|---|---|---|---|---|---|
| ind_w6_s2p1_d43p7_n2 | 0.3105 / 0.3208 | 1.927 / 1.542 | 4.24 / 4.33 | 9.89 / 11.08 | 87.3 / 92.7 | 72.4 / 75.4 |
| ind_w8_s2p1_d72p08_n2 | 0.5237 / 0.5408 | 2.036 / 1.798 | 6.75 / 6.84 | 14.88 / 16.71 | 52.1 / 55.5 | 42.4 / 44.1 |
| ind_w8_s2p1_d86p56_n2 | 0.6435 / 0.6635 | 2.313 / 2.033 | 7.84 / 7.94 | 15.48 / 17.47 | 44.0 / 46.4 | 35.7 / 36.9 |
| ind_w4_s2p1_d94_n4 | 2.8548 / 2.8549 | 10.847 / 7.302 | 30.83 / 30.86 | 5.96 / 7.17 | 14.1 / 14.4 | 12.3 / 12.6 |
| ind_w4_s2p1_d36p34_n2 | 0.2627 / 0.2683 | 2.680 / 1.684 | 3.32 / 3.42 | 6.08 / 6.85 | 112.3 / 116.4 | 94.4 / 97.1 |
| ind_w6_s2p1_d49p04_n2 | 0.3516 / 0.3623 | 2.057 / 1.649 | 4.63 / 4.73 | 10.43 / 11.72 | 78.9 / 83.3 | 65.3 / 67.8 |
| ind_w3_s2p5_d80p54_n3 | 1.4288 / 1.4149 | 12.697 / 5.236 | 13.17 / 13.24 | 5.85 / 6.54 | 28.2 / 28.9 | 24.2 / 24.8 |

The series R here leaves out the leads and the vias on both sides. With them, R holds within
25 % of the filament solve (7 to 19 % over). The self-resonance holds within 10 % on all seven at
both bounds, the model 2 to 6 % under the reference, and the C between the terminals within 20 %
of the field's (within 3 %; the underpasses add 0.62 to 2.49 fF in the model). Q holds within 15 %
but on the single 4-turn choke, which resonates near 14 GHz: 5.96 against 7.17 derived and 5.56
against 7.21 with the top grounded, a listed miss. The block no longer uses that spiral. The
model's oxide C per length agrees with the field solve of the band it stands for within 0.4 %. A model without its loss ladder misses the filament R by 14.1 to 34.6 % on the six wider
spirals, so the comparison sees the ladder. On the 3 um half choke the model without it comes
nearer (10.79 against 11.84 ohm) than with it (13.22 ohm), a listed miss.

The substrate network per length is derived from the stack of IHP Open PDK, openEMS example for
SG13G2 (stack of the 2 nH octagon test case): 3.75 um of 20 ohm cm over 280 um of 50 ohm cm,
back side at ground, fitted over 1 to 40 GHz (`models/substrate_network.csv`, `make substrate`).
The block's figures at both bounds are in its design document.

## MOS cells: fT after extraction (bench mos)

Bench `benches/tb_mos.sch` (deck `build/benches/mos.sp`): VGS 0.8 V, VDS 1.2 V; fT where the short-circuit current gain
h21 = i(drain)/i(gate) falls to 1. Three devices per cell:
- drawn: the cell after signoff's Magic extraction (one device a finger, w 1.25 um, ng 1,
  rfmode 1, pre_layout 0, with Magic's wiring capacitance);
- bare: the kit device of the same size as a schematic writes it (`sg13_lv_nmos`, ng 10 or 14,
  m 3, rfmode 1, the kit's default pre_layout 1, which holds the kit's own estimate of layout
  overlap and fringe). The row's ratio is drawn over bare;
- fingers: the same transistor written finger by finger as the extraction writes it, with no
  wiring (ng 1, m 30 or 42, rfmode 1, pre_layout 0). Drawn over fingers is the cost of the
  drawn wiring alone; it is printed, and no row judges it.

| figure | typical | slow | fast |
|---|---|---|---|
| nmos_f10_w1p25_l0p13_m3 drawn fT (GHz) | 56.89 | 46.97 | 67.53 |
| bare fT (GHz) | 60.53 | 50.05 | 71.79 |
| drawn / bare | 0.940 | 0.938 | 0.941 |
| fingers fT (GHz) | 63.73 | 52.81 | 75.33 |
| drawn / fingers | 0.893 | 0.889 | 0.897 |
| nmos_f14_w1p25_l0p13_m3 drawn fT (GHz) | 56.88 | 46.96 | 67.52 |
| bare fT (GHz) | 60.93 | 50.29 | 72.36 |
| drawn / bare | 0.934 | 0.934 | 0.933 |
| fingers fT (GHz) | 63.73 | 52.81 | 75.33 |
| drawn / fingers | 0.892 | 0.889 | 0.896 |
| **ft_ratio_min** (row, least of the two cells) | **0.934** | **0.934** | **0.933** |

The drawn wiring costs about 11% of fT against the finger-by-finger device; against the
kit's pre-layout device the cost is about 6-7%, since that device already carries an estimate
of the layout's gate capacitance.

Second calculation: `tests/test_ft_hand.py` runs an ngspice op of the bare active-split device
at the typical corner and compares gm / (2 pi Cgg) (Cgg = cgg + cgsol + cgdol of the PSP model)
with the bench's bare fT, within 25%. The bench's value lies about 13% under the hand value, because
with rfmode 1 the model is non-quasi-static and carries gate resistance; the test's docstring
gives the reason and the numbers. The same file runs the bench with the cells replaced by their
bare devices (ratio 1 within 1e-6) and by their finger-by-finger devices (wiring ratio 1).

## Not run

Mismatch (no primitive row asks for it; the block's Monte Carlo does), density and antenna
rules, a 3-D field solve of the spirals and any measurement: their model is lumped, and its
substrate network comes from a 2-D solve that leaves out the silicon shared with the far side of
the octagon.
