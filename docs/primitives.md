# Primitive cells: characterisation

Every primitive cell passes the kit's DRC and LVS on its own and meets its row of the
primitives' specification at every corner. Each row holds the drawn cell after signoff's
Magic extraction against the bare kit device or circuit of the same size in the same bench,
so each figure is what the layout itself costs.

| row | limit | typical | slow | fast | worst cell |
|---|---|---|---|---|---|
| mos_ft_ratio_min | at least 0.8 | 0.934 | 0.934 | 0.933 | nmos_f14_w1p25_l0p13_m3 |
| pair_id_imbalance_pct | at most 1 % | 0.0098 | 0.0077 | 0.0122 | pair_nmos_f10_w1p25_l0p13_m3 |
| mirror_layout_error_pct | at most 2 % | 0.396 | 0.351 | 0.430 | mirror_2to84_w1p25_l0p13 |
| cmim_c_ratio | 0.95 to 1.05 | 1.00375 | 1.00341 | 1.00417 | cmim_w18p2_l18p2_r1_c1 |
| rterm_r_ratio | 0.95 to 1.05 | 1.0065 | 1.0060 | 1.0071 | rppd_w12_l2p04 |

Run: commit 835b0ae, clean clone, empty HOME, `CI=true HOME=$(mktemp -d) bash .ci/run`, which
runs `signoff run signoff/primitives.toml` (values from build/signoff/primitives/spec:
values.csv and each corner's post output). Corners are the specification's: typical (tt),
slow (ss, res and cap wcs), fast (ff, res and cap bcs), all at 1.2 V and 27 C. The MOS figures
below are from commit 6e0736e, the same command; at 835b0ae values.csv gives the same
mos_ft_ratio_min to six digits.

## Layout and sign-off

drc passes on all twenty cells (the kit's KLayout deck, main and extra rules; density and
antenna rules not run, as signoff notes), lvs on the nineteen cells that hold a device, pex on
all. The figures of the first twelve cells are from 835b0ae; the four spirals' are from
f2f5ed2 and a56821e, and the four cells that the amplifier added (nmos_f2_w1p25_l0p13_m1,
rppd_w6_l3p2, ind_w4_s2p1_d32p32_n2, ind_w6_s2p1_d43p66_n2) from 413ce26, each run
`CI=true HOME=$(mktemp -d) bash .ci/run`; values.csv is the same at all of them as at 835b0ae. The standalone ring's LVS is open as a 'tool:' row (signoff refuses a cell with no
device); `make check-ring` stands in and passes.

| cell | area, um2 | parasitics extracted |
|---|---|---|
| nmos_f10_w1p25_l0p13_m3 | 85.7 | C |
| nmos_f14_w1p25_l0p13_m3 | 114.0 | C |
| nmos_f2_w1p25_l0p13_m1 | 19.9 | C |
| pair_nmos_f10_w1p25_l0p13_m3 | 167.9 | R and C |
| mirror_2to120_w1p25_l0p13 | 484.1 | R and C |
| mirror_2to84_w1p25_l0p13 | 327.8 | R and C |
| cmim_w18p2_l18p2_r1_c1 | 415.2 | C |
| cmim_w28p8_l28p8_r2_c2 | 3647.2 | C |
| cmim_w40p8_l40p8_r2_c2 | 7122.4 | C |
| rppd_w12_l2p04 | 53.8 | R and C |
| rppd_w6_l2p275 | 29.3 | R and C |
| rppd_w2_l38p42 | 97.7 | R and C |
| rppd_w6_l3p2 | 35.2 | R and C |
| ind_w6_s2p1_d39p1_n2 | 16332.6 | own netlist, 39.5 fF |
| ind_w8_s2p1_d63p9_n2 | 25792.1 | own netlist, 70.1 fF |
| ind_w8_s2p1_d83p1_n2 | 32327.8 | own netlist, 85.0 fF |
| ind_w4_s2p1_d103p68_n4 | 43588.8 | own netlist, 143.4 fF |
| ind_w4_s2p1_d32p32_n2 | 12773.3 | own netlist, 25.8 fF |
| ind_w6_s2p1_d43p66_n2 | 17518.9 | own netlist, 42.6 fF |
| guard_ring_17p88x3p89_r0p36 | 87.1 | C |

The spirals' wiring C is the pex figure of their own extracted netlists, from `signoff run
signoff/primitives.toml` at a56821e.

You get wire, contact and via resistance only where a cell's entry in
`signoff/primitives.toml` sets `parasitics = "rc"`: the pair's and the mirrors' figures are DC
currents and the rppd cells' a DC resistance, which capacitance alone would leave at the bare
device's value.

## Mirrored pair (bench pair)

Bench `benches/pair.sp`: both drains at VDS 1.2 V, the shared gate at VGS 0.8 V, no mismatch.

| figure | typical | slow | fast |
|---|---|---|---|
| Id left, mA | 3.7504 | 2.6604 | 5.1684 |
| Id right, mA | 3.7500 | 2.6602 | 5.1678 |
| imbalance, % | 0.0098 | 0.0077 | 0.0122 |

Every drawn layer of the pair equals its own mirror image about the axis
(`tests/test_pair_mirror_layout.py`), so what is left is how Magic splits the mirrored wiring
into resistors, not the drawing.

## Current mirrors (bench mirror)

Bench `benches/mirror.sp`: 286 uA into each reference (the power split's choice in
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

Bench `benches/cmim.sp`: the capacitance between the pins at 1 GHz, C = Im(I)/omega, with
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

Bench `benches/rterm.sp`: DC resistance between the pins from a small voltage sweep, beside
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
extract`): the `inductor2` instance with the measured size and `shunt=0`, the model's shunt C
beside it as elements, and the two leads' R and C. signoff's match accepted the extra `shunt=0`
on the instance, and the R elements of the leads and of the substrate network.

Bench `benches/ind.sp` (no row judges it): LA driven with 1 V AC, LB and the substrate at ground,
Z = 1/Y11, swept from 1 to 100 GHz in 1 GHz steps. L = Im(Z)/omega and Q = Im(Z)/Re(Z); the
self-resonance is where Im(Y) turns positive. The model has no process corners (it takes the
typical stack), so the three corners print the same figures. Run: commit a56821e, CI stage
"datasheet ind" (`signoff sim signoff/primitives.toml ind`); the last two rows at 413ce26, the same stage.

| cell | use | L, nH at 1 / 5 / 10 / 20 GHz | Q at 1 / 5 / 10 / 20 GHz | self-resonance, GHz |
|---|---|---|---|---|
| ind_w6_s2p1_d39p1_n2 | Lg | 0.342 / 0.323 / 0.320 / 0.325 | 1.7 / 6.1 / 10.8 / 17.7 | above 100 |
| ind_w8_s2p1_d63p9_n2 | Lint | 0.566 / 0.539 / 0.542 / 0.583 | 2.9 / 9.8 / 16.4 / 22.9 | 64.2 |
| ind_w8_s2p1_d83p1_n2 | Ld | 0.757 / 0.726 / 0.739 / 0.832 | 3.4 / 10.9 / 17.4 / 21.4 | 51.6 |
| ind_w4_s2p1_d103p68_n4 | supply choke | 3.71 / 3.82 / 4.57 / past resonance | 3.1 / 8.7 / 8.3 / 0.8 | 21.0 |
| ind_w4_s2p1_d32p32_n2 | half section | 0.287 / 0.274 / 0.269 / 0.269 | 0.9 / 3.7 / 6.6 / 11.4 | above 100 |
| ind_w6_s2p1_d43p66_n2 | dual-feed drain line end | 0.385 / 0.365 / 0.362 / 0.369 | 1.8 / 6.5 / 11.4 / 18.4 | above 100 |

The five line inductors stay inductive from 3 to 22 GHz. The choke does not: the model puts its
resonance at 21.0 GHz, above the 3-15 GHz band but inside 3-22 GHz, and the two solves below put
it at 11.6 GHz, inside the band, if the substrate's top is held at ground. Its DC resistance is
7.1 ohm. A choke that stays inductive to 22 GHz needs another form, such as a narrower trace at
more DC resistance; none of the sizes scanned with the model at 3.5 nH (w 4 to 10 um, 1 to 4
turns, a scratch run at f2f5ed2, not kept as a script) resonated higher.

### The model against three calculations of its own

L: a Greenhouse partial-inductance sum over the straight segments read from each drawn GDS
(`odeline/extract/greenhouse.py`) against the model's series L at low frequency, the fitted L
(`tests/test_spiral.py`): 0.305 against 0.304 nH (Lg, 0.3 %), 0.502 against 0.502 (Lint,
0.1 %), 0.665 against 0.669 (Ld, 0.7 %), 3.254 against 3.343 (choke, 2.8 %), within the 10 % the
test holds. The choke drawn with one turn more misses by 49 %. The uncorrected Wheeler L stands
1.6 to 7.6 % over the Greenhouse sum on the same four.

R, C, Q and self-resonance at 10 GHz: a filament solve of the drawn spiral from LA to LB
(`odeline/models/filament.py`, 8 x 4 filaments a segment) and a 2-D field solve of a lone
TopMetal2 trace over the kit's stack with the substrate's top at ground
(`odeline/models/field_c.py`, 120 x 120 mesh). Each side takes what it lacks from the other: the
filaments get the model's via R, the model gets the extracted leads' R. The solves' Q and
self-resonance put half the trace's field-solved C at the driven port, as the model's pi does.
Run: commit a56821e, `python3 -m pytest -q -s tests/test_model_second_calculations.py`.

| cell | series R, model / solve, ohm | C per length, model / field, pF/m | Q, model / solves | self-resonance, model / solves, GHz |
|---|---|---|---|---|
| ind_w6_s2p1_d39p1_n2 | 2.069 / 1.914 | 68.71 / 79.80 | 9.50 / 9.26 | 125.1 / 80.8 |
| ind_w8_s2p1_d63p9_n2 | 2.082 / 1.901 | 75.01 / 86.97 | 14.99 / 15.01 | 70.3 / 48.2 |
| ind_w8_s2p1_d83p1_n2 | 2.450 / 2.202 | 75.01 / 86.97 | 16.28 / 16.80 | 55.9 / 37.5 |
| ind_w4_s2p1_d103p68_n4 | 12.016 / 9.975 | 62.36 / 72.34 | 8.31 / 5.09 | 21.8 / 11.6 |

R holds within 25 % (8 to 20 %), C within 20 % (14 % under: the formula leaves out the
passivation over the trace), Q within 25 % on the three line inductors. The self-resonance does
not hold on any size, nor the choke's Q: the model's substrate (an assumed 50 ohm cm, 20 um deep)
sits in series with the oxide C, where the field solve grounds the substrate's top; with the
substrate shorted the model gives 82.1, 48.9, 37.9 and 11.8 GHz, within 2 % of the solves. The
kit's files here give no substrate resistivity, so both stand as listed misses in
`signoff/pending`. The model's C between its terminals holds the underpass overlaps only, 1.40 to
2.49 fF, where the field-solved C between neighbouring turns gives 3.38 to 6.91 fF; that too is a
listed miss. A model without its loss ladder misses the filament R on Lint and Ld (31.5 and
32.9 %), so the comparison sees the ladder.

Before a56821e the model took skin on two faces only, crowding on every turn, and its oxide C in
the oxide's permittivity alone. At 4b7ca14 (same test file) its R stood 58 to 96 % and its C 22
to 26 % over the solves. The causes were mended in the model's form, not at this point: skin on
all four faces, crowding only in the turns that lie inside another turn, the microstrip
effective permittivity for the field above the trace.

## MOS cells: fT after extraction (bench mos)

Bench `benches/mos.sp`: VGS 0.8 V, VDS 1.2 V; fT where the short-circuit current gain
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
rules, and any field solve or measurement of the spirals: their model is lumped.
