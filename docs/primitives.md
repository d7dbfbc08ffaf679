# Primitive cells: characterisation

Figures below come from one run: commit 6e0736e, clean clone, empty HOME,
`CI=true HOME=$(mktemp -d) bash .ci/run`, which runs `signoff run signoff/primitives.toml`
(values from build/signoff/primitives/spec: values.csv and each corner's post output of the
bench `mos`). Corners are the locked ones of the primitives' specification: typical (tt),
slow (ss, res and cap wcs), fast (ff, res and cap bcs), all at 1.2 V and 27 C.

## MOS cells: fT after extraction (row mos_ft_ratio_min, at least 0.8)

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

The row is met at every corner; the least is the dual-feed cell's at the fast corner, 0.933.
The drawn wiring costs about 11% of fT against the finger-by-finger device; against the
kit's pre-layout device the cost is about 6-7%, since that device already carries an estimate
of the layout's gate capacitance.

Second calculation: `tests/test_ft_hand.py` runs an ngspice op of the bare active-split device
at the typical corner and compares gm / (2 pi Cgg) (Cgg = cgg + cgsol + cgdol of the PSP model)
with the bench's bare fT, within 25%. The bench's value lies about 13% under the hand value, because
with rfmode 1 the model is non-quasi-static and carries gate resistance; the test's docstring
gives the reason and the numbers. The same file runs the bench with the cells replaced by their
bare devices (ratio 1 within 1e-6) and by their finger-by-finger devices (wiring ratio 1).

## Layout and sign-off of the cells

From the same run: drc passes on all three cells (kit KLayout deck, main and extra rules;
density and antenna rules not run, as signoff notes), lvs passes on both MOS cells (3 devices,
4 ports; the two dummies are tied to source and dropped as shorted by the match), pex passes.
Areas (bounding box): nmos_f10_w1p25_l0p13_m3 85.7 um2, nmos_f14_w1p25_l0p13_m3 114.0 um2,
guard_ring_17p88x3p89_r0p36 87.1 um2. The standalone ring's LVS is open as a 'tool:' row
(signoff refuses a cell with no device); `make check-ring` stands in and passes (5 of 5 items).

Not run for these cells: mismatch (no row asks for it), the other primitives' rows (cells not
built yet: signoff/pending), density and antenna rules.
