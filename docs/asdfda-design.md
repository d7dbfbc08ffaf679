# AS-DFDA: design

![The block's schematic, schematics/asdfda.sch](pictures/asdfda.svg)

You have the active-split dual-feed distributed amplifier as `schematics/asdfda.sch`, made only of
the library's cells. On the schematic it meets every binding row of its specification at all
five corners and over 40 mismatch samples, at both bounds of the spirals' substrate: the
network derived from the vendor's stack and the substrate's top held at ground. Its layout is
drawn, DRC and LVS clean, and signoff now judges every row on the block's own extraction, where
S21, K and the balance of the two split outputs miss (section "Results after extraction"); the
re-centring on the extraction is still to do.

## The block

| port | what |
|---|---|
| IN | 50 ohm input, behind a 5 pF DC block |
| OUT | 50 ohm output, behind a 5 pF DC block |
| VDD | 1.2 V supply. Decouple it outside the block, next to the pin: every figure is measured with the pin at AC ground over the band, as the benches' ideal source holds it, and the 10 pF inside does not |
| VSS | ground |
| IBIAS_AS | 286 uA into the active-split gate line's two-finger reference (finger ratio 120 to 2) |
| IBIAS_DF | 286 uA into the dual-feed gates' two-finger reference (finger ratio 84 to 2). On the layout the dual-feed devices draw less than that ratio, because the ground straps lift their sources above the reference's |

Labelled inner nets: ASL, ASR (the two active-split outputs), DFG_L, DFG_R (dual-feed gates),
DFD_L, DFD_R (dual-feed drains).

| line | sections, nH | cells |
|---|---|---|
| active-split gate line | 0.286 / 0.341 / 0.286, taps at the two mirrored pairs, 50 ohm into the IBIAS_AS reference | ind_w4_s2p1_d36p34_n2, ind_w6_s2p1_d43p7_n2, rppd_w12_l2p04 |
| split drain lines, left and right | 0.286 / 0.572 / 0.286, idle end 110 ohm behind a 5 pF DC block, choke from VDD of two 1.5 nH spirals in series | ind_w4_s2p1_d36p34_n2, ind_w8_s2p1_d72p08_n2, rppd_w6_l2p275, cmim_w28p8_l28p8_r2_c2, ind_w3_s2p5_d80p54_n3 |
| dual-feed gate line | 0.286 / 0.572 / 0.286 from ASL to ASR, taps through C_C = 0.5 pF, 5 kohm bias from IBIAS_DF | ind_w4_s2p1_d36p34_n2, ind_w8_s2p1_d72p08_n2, cmim_w18p2_l18p2_r1_c1, rppd_w2_l38p42 |
| dual-feed drain line | 0.385 / 0.286 / 0.286 / 0.385, both ends joined at the output node, 150 ohm from its centre to VDD, choke of two 1.5 nH spirals in series from VDD at the output node | ind_w6_s2p1_d49p04_n2, ind_w4_s2p1_d36p34_n2, rppd_w6_l3p2, ind_w3_s2p5_d80p54_n3 |

Each line spiral is drawn 10 % over its line's inductance (0.26, 0.31, 0.52 and 0.35 nH), which
holds each line's impedance with the spirals' own C and their L falling towards the band; the
spirals' figures are in `docs/primitives.md`, "Spiral inductors". The devices are Table 1's at
L 0.13 um: two `pair_nmos_f10_w1p25_l0p13_m3` (10 fingers x 1.25 um, m 3 each side) and two
`nmos_f14_w1p25_l0p13_m3`; the references are `nmos_f2_w1p25_l0p13_m1`, diode-connected, each
with a 10 pF `cmim_w40p8_l40p8_r2_c2`. Each spiral's substrate terminal SUB is wired to VSS, as
the layout's substrate is the rings' VSS; the resistors' substrate terminal is the global `sub!`,
which the benches tie to ground.

## Floorplan

![The block's floorplan: spiral markers in orange, device boxes in blue, wiring channels in green](pictures/asdfda_floorplan.png)

`make floorplan` places every instance of the schematic as its footprint, a spiral's whole IND
marker with its 30 um clearance and a device's box with 3 um around it for its links, keeps every
pair at least 4 um apart and out of the main wiring channels, and prints the box. The left half
is placed once and mirrored about the vertical axis through IN and OUT.

- The gate line's centre section hangs over the axis; its two half sections face the axis from
  either side, so that both taps, with the two mirrored pairs, sit in one hub on the axis.
- Each split drain line has its own hub beside the gate hub: its centre section to the outside,
  its half sections above and below. The drain feeds run straight across to the pairs.
- The dual-feed gate line crosses the axis above the gate line. The dual-feed devices, with their
  coupling capacitors and bias resistors, sit in a row above it, and the dual-feed drain loop
  above them with both its spirals of each side facing the axis, where the centre resistor is.
  The output choke's two halves face each other across the axis, the output DC block between
  them.
- The split drain lines' chokes stand in the outer columns; the supply decoupling stands alone at
  the top left, a declared exception to the symmetry.

| figure | value |
|---|---|
| box | 969.9 x 1179.2 um |
| area | 1.144 mm2 |
| area row (stretch) | at most 0.6 mm2 |

Run: `make floorplan` at 45cd43e, which drew the picture. The boxes of the 22 spirals' markers
alone add up to 0.45 mm2, so with these inductances the stretch row is out of reach. The
floorplan misses it by 0.54 mm2, a stretch row that gates nothing.

The spirals' clearance, not their trace, sets most of their area. For the centre section of the
split drain lines (0.572 nH, 2 turns, s 2.1 um), the model gives at 10 GHz:

| w, um | d, um | Q | marker, um |
|---|---|---|---|
| 3 | 65.72 | 4.39 | 141.9 |
| 4 | 67.64 | 8.61 | 147.8 |
| 6 | 70.38 | 12.07 | 158.6 |
| 8 | 72.08 | 14.88 | 168.3 |

Going from 8 to 4 um would save 20.5 um of marker, about 0.6 % of the block's area for each of
the three such spirals, and halve their Q, so the block keeps the drawn widths. The half sections (w 4)
cannot be drawn wider at their inductance, and at w 3 their Q falls from 6.08 to 2.66.

## Layout

![The block's layout, drawn by make layouts at 45cd43e](pictures/asdfda_layout.png)

`make layouts` draws the block into `build/gds/asdfda.gds` (`odeline/blocks/asdfda_layout.py`).
It places the library's cells where the floorplan puts them, draws the left half with its
wiring in one cell, `asdfda_left_half`, and places that cell twice: as drawn, and with
`db.Trans.M90` about the axis. What lies on the axis, and each region declared asymmetric, is
drawn once in the top cell. Nothing of the block enters a spiral's IND marker: each lead is
joined on the stub below the marker's edge.

| wiring | layers and widths |
|---|---|
| links between spiral leads | TopMetal1, the lead's own width out of the marker, then 4 um |
| feeds to the pairs' drains, the split outputs, the idle ends | TopMetal2, 6 um, with TopVia2 arrays at the leads; the two drain feeds of each half run 5 um apart, the kit's least space beside a TopMetal2 line wider than 5 um (TM2.bR) |
| each drain connection of a pair or a dual-feed device | arrays at every level from Metal2 up: Via2, Via3 and Via4 along the drain strap, TopVia1, then TopMetal1 and TopMetal2 over the device |
| supply | TopMetal1 rails, 4 um; TopMetal2 on the axis from the centre resistor |
| ground | Metal3: a 14 um bar between the two taps, where VSS is labelled, 4 um straps from it to the references, the dual-feed devices and the outer risers, 8 um along the bottom |
| bias | Metal2, 2 um |

Each spiral's SUB is a p+ tap in each lower corner of its marker's box; the kit's LVS deck ties
the substrate under the spiral to the rings' VSS, so the schematic wires every spiral's SUB to
VSS. Where a chain of spirals crosses the axis, the right-hand spiral is the mirror image of the
left-hand one and takes its leads in the opposite order; the schematic gives those seven
spirals (xlg2, xlcl2, xlcr2, xlf2, xld2, xld3, xlcd2) their leads in the layout's order. The
spiral is symmetric, so the circuit is the same.

### Declared exceptions to the symmetry

| element | box, um | reason |
|---|---|---|
| xlg1, xlf1 | round each crossing | the crossing of a symmetric spiral on the axis swaps its two metals under the mirror |
| xcin | -54, -56 to 54, 8 | the DC block's bottom plate lands on one side; the gate line enters it from the left and leaves to its termination on the right |
| xp1 | -41, 70 to 41, 104 | tap 1 takes its gate from the left, tap 2 from the right |
| xrefdf, xrefas | -66, -110 to -38, -55 and its mirror | each bias pin joins its reference on its own side |
| xlcd | -42, 740 to 42, 960 | the output choke's outer leads carry the output node on one side, the supply on the other |
| xcdv | -490, 612 to -299, 716 and its mirror | the supply decoupling stands alone on one side |

### Checks on the layout

| check | result |
|---|---|
| DRC, the kit's KLayout deck, main and extra rules (density and antenna rules not run, as signoff notes) | no violation |
| LVS, the kit's KLayout deck for the inductors | 61 devices and 6 ports match |
| pex, the own extraction against the schematic | matches |
| `make check-layout`: every layer its own mirror image outside the exceptions, every exception on the axis or paired, every gate inside a closed ring | 54 of 54 items pass |
| area, the bounding box (`asdfda.area_um2`) | 1.195 mm2, against the 0.6 mm2 stretch row |

Run: `signoff run signoff/asdfda.toml` at 50a819c (DRC, LVS, pex, area) and `make check-layout`
at the same commit.

## Results after extraction

signoff simulates the own extraction (`build/extracted/asdfda.spice`: 6,401 wire R, 4,757 of them
with a series L from the lines file, and 22,859 C) at the five corners and over the 40 samples, at
the derived bound. Run: `signoff run signoff/asdfda.toml` at 50a819c, 4.4 minutes on 6 cores.

| row | limit | schematic | extraction | where, on the extraction |
|---|---|---|---|---|
| least S21, 3-15 GHz | at least 8 dB | 8.95 dB | 5.21 dB, missed | slow |
| greatest S11, 3-15 GHz | at most -8 dB | -10.85 dB | -9.81 dB | fast MOS, slow passives |
| greatest S22, 3-15 GHz | at most -6 dB | -8.50 dB | -9.22 dB | slow |
| DC power | at most 45 mW | 37.41 mW | 33.53 mW | fast |
| least K, 0.1-40 GHz | at least 1 | 4.02 | -0.52, missed | fast |
| amplitude imbalance, mean + 3 sigma | at most 0.5 dB | 0.068 dB | 1.09 dB, missed | typical, 40 samples |
| phase imbalance, mean + 3 sigma | at most 5 deg | 0.79 deg | 16.1 deg, missed | typical, 40 samples |
| least S21 over 40 samples | at least 8 dB | 9.80 dB | 5.74 dB, missed | typical |
| greatest S11 over 40 samples | at most -8 dB | -11.93 dB | -10.23 dB | typical |
| greatest S22 over 40 samples | at most -6 dB | -9.05 dB | -9.86 dB | typical |
| DC power over 40 samples | at most 45 mW | 38.03 mW | 34.47 mW | typical |
| least K over 40 samples | at least 1 | 4.33 | -0.24, missed | typical |

With the spirals' substrate top at ground, on the second extraction (`make bounds` at a081c1f, which runs
both extractions through the line step and at the derived bound prints signoff's figures to the
digit): least S21 3.32 dB at the slow corner, greatest S11 -9.31 dB, greatest S22 -7.46 dB,
DC power 33.53 mW, least K -1.06 at the fast corner.

The misses stand in `signoff/pending` with their figures. What the layout added:

- Ground. An earlier drawing, never committed, tied every device to VSS through 4 um Metal3
  straps up to 700 um long with the port at the bottom, and lifted the sources well over the
  port. The port now sits on a 14 um bar between the two taps, with straps from it to the
  references and the dual-feed devices, and the block takes 32.8 to 33.5 mW.
- Inductance of the routes. With the series L of every section dropped from the fast corner's
  deck, K stays over 8; with it, K falls to -0.52 near 21.6 GHz, where the supply chokes
  resonate. Dropping it from the ground alone lifts K to 0.53, from the bias nets alone to
  0.51, from the devices' own wiring alone to 0.72: the feedback runs through the lines and the
  shared ground together. Dropped from one net alone, the drain of one pair's right-hand device
  with its feed to the split drain line, it lifts K to 1.07 at 22.7 GHz: the drain feeds, about
  215 um of TopMetal2 from each pair to its drain line's hub, are the first to shorten.
  (Diagnostic decks: the fast corner's sp deck of `signoff sim signoff/asdfda.toml sp --corner
  fast` at 50a819c, the series L of one net's sections set to 1 fH, one ngspice run each.)
- Balance. Both pairs drive both split outputs, but the taps' gate links, the DC block with the
  termination, and the output choke's outer leads are not mirror images, and the split outputs
  stand 1.1 dB and 16 deg apart.

The first run on the extraction, at 5d35c25, divided a section's flux by its own current even
where a side branch of the ground mesh carried almost none, and some sections took up to 2 uH;
a section under a tenth of its run's largest current now keeps its own partial L, and none takes
more than its own partial L with all its mutual partial L (README, "Own extraction").

Stretch rows on the extraction, printed by the same run: least S21 over 3-22 GHz 2.91 dB (asked
10), greatest noise figure 5.99 dB (asked 7, met), group delay ripple 82.2 ps (asked 20), least
mu -0.43 (asked 1) and least S21 at -40 and 125 C 3.52 dB (asked 8). The output P1dB is not
measured: one p1db run is 18 transients of about 2.5 minutes each on the extracted block, so the
bench is held to one minute a run (three with signoff's patience) in `signoff/asdfda.toml` to
keep CI within its hour, and signoff prints the row as not measured.

The benches of the block solve with ngspice's KLU solver (`.option klu`), which halves an sp run
on the extraction (18.5 to 10.0 s for the typical corner's deck of `signoff sim
signoff/asdfda.toml sp --corner typical` on the layout of 06aff6e, run with and without the
card, the S-parameters within 1e-8); the noise bench keeps the default solver, as KLU computes
no noise.


## Results on the schematic

### With the chokes split in two

The spiral model now counts the C between neighbouring rings of the symmetric winding (README,
"Inductor model"). With it the single 3.0 nH choke resonated at 14.1 GHz (12.3 GHz with the
substrate's top at ground), inside the band, so each choke became two 1.5 nH spirals in series.
Binding rows on the schematic. Both bounds, worst over the five corners: `make bounds` at
190f718, when it ran the schematic (now `python3 -m odeline.blocks.bounds --schematic`). Mismatch rows, 40 fixed-seed samples at the typical corner on the derived bound: `signoff
run signoff/asdfda.toml` at 190f718, whose corner rows equal the derived column.
(`python3 docs/asdfda/study.py` prints the same corner figures for attempt 6.)

| row | limit | derived | shorted |
|---|---|---|---|
| least S21, 3-15 GHz | at least 8 dB | 8.95 dB | 8.28 dB |
| greatest S11, 3-15 GHz | at most -8 dB | -10.85 dB | -10.58 dB |
| greatest S22, 3-15 GHz | at most -6 dB | -8.50 dB | -7.02 dB |
| DC power | at most 45 mW | 37.41 mW | 37.41 mW |
| least K, 0.1-40 GHz | at least 1 | 4.02 | 4.59 |
| amplitude imbalance, mean + 3 sigma | at most 0.5 dB | 0.068 dB | |
| phase imbalance, mean + 3 sigma | at most 5 deg | 0.79 deg | |
| least S21 over 40 samples | at least 8 dB | 9.80 dB | |
| greatest S11 over 40 samples | at most -8 dB | -11.93 dB | |
| greatest S22 over 40 samples | at most -6 dB | -9.05 dB | |
| DC power over 40 samples | at most 45 mW | 38.03 mW | |
| least K over 40 samples | at least 1 | 4.33 | |

Every binding row holds at both bounds. Stretch rows from the same signoff run, printed only:
least S21 over 3-22 GHz 5.47 dB (asked 10), greatest noise figure 7.13 dB (asked 7), least
output P1dB 1.62 dBm (asked 5), group delay ripple 58.6 ps (asked 20), least mu 1.013 (asked 1)
and least S21 at -40 and 125 C 6.36 dB (asked 8), each at slow MOS, fast passives but the ripple
(fast MOS, slow passives) and mu (fast).

The least S21 falls at slow MOS, fast passives, the greatest S22 at fast MOS, slow passives.
Each choke now resonates at 20.4 GHz (15.8 GHz with the top at ground; `tests/test_chokes.py` at 190f718), above the band but under
the 22.5 GHz asked of it, a listed miss (`miss:choke_srf_under_22p5_ghz`). The attempts:

| attempt | chokes | bound | S21 min, dB | S11 max, dB | S22 max, dB | Pdc, mW | K min |
|---|---|---|---|---|---|---|---|
| the schematic before | one 3.0 nH spiral, w 4, s 2.1 um, 4 turns | derived | 9.15 | -10.06 | -7.53 | 38.51 | 3.95 |
| | | shorted | 8.50 | -9.70 | -6.18 | 38.51 | 4.52 |
| 4 | one 1.5 nH spiral, w 3, s 2.5 um, 3 turns: resonates at 28 GHz | derived | 3.89 | -9.26 | -6.22 | 38.22 | 3.90 |
| | | shorted | 4.35 | -9.07 | -6.39 | 38.22 | 4.37 |
| 5 | one 2.0 nH spiral, w 3, s 3 um, 4 turns: resonates at 23 GHz | derived | 6.53 | -10.00 | -8.73 | 37.98 | 3.93 |
| | | shorted | 7.05 | -9.77 | -7.66 | 37.98 | 4.44 |
| 6 (the schematic) | two 1.5 nH spirals in series | derived | 8.95 | -10.85 | -8.50 | 37.41 | 4.02 |
| | | shorted | 8.28 | -10.58 | -7.02 | 37.41 | 4.59 |

Run: `python3 docs/asdfda/study.py 4 5 6 "the schematic"` at 4e8c6fe. The choke
must keep its reactance at 3 GHz, so less L costs the low band edge; two spirals in series keep
3 nH and move the resonance up by half. With the faults on this schematic (`signoff run
signoff/asdfda.toml` at 4e8c6fe) df_halved_s21 is now caught, S21 falling to 7.03 dB at slow
MOS, fast passives: the block was changed for the chokes' resonance, and its S21 margin fell.

### Before the chokes were split

Binding rows on the schematic. Derived bound: `signoff run signoff/asdfda.toml` at d3389c9 (the
corner rows and the 40 mismatch samples at the typical corner). Shorted bound: `make bounds` at
c3bd8bb (the five corners; mismatch is not run at this bound).

| row | limit | derived, worst | where | shorted, worst | where |
|---|---|---|---|---|---|
| least S21, 3-15 GHz | at least 8 dB | 9.37 dB | slow MOS, fast passives | 8.69 dB | slow MOS, fast passives |
| greatest S11, 3-15 GHz | at most -8 dB | -9.91 dB | fast MOS, slow passives | -9.57 dB | fast MOS, slow passives |
| greatest S22, 3-15 GHz | at most -6 dB | -8.90 dB | fast MOS, slow passives | -7.29 dB | fast MOS, slow passives |
| DC power | at most 45 mW | 38.51 mW | fast | 38.51 mW | fast |
| least K, 0.1-40 GHz | at least 1 | 3.83 | fast MOS, slow passives | 4.32 | fast MOS, slow passives |
| amplitude imbalance, mean + 3 sigma | at most 0.5 dB | 0.070 dB | typical, 40 samples | | |
| phase imbalance, mean + 3 sigma | at most 5 deg | 0.79 deg | typical, 40 samples | | |
| least S21 over 40 samples | at least 8 dB | 10.28 dB | typical | | |
| greatest S11 over 40 samples | at most -8 dB | -11.06 dB | typical | | |
| greatest S22 over 40 samples | at most -6 dB | -9.48 dB | typical | | |
| DC power over 40 samples | at most 45 mW | 39.12 mW | typical | | |
| least K over 40 samples | at least 1 | 4.13 | typical | | |

Every binding row holds at both bounds. At the derived bound the margins are 1.37 dB on S21,
1.91 dB on S11 and 2.90 dB on S22; at the shorted bound 0.69, 1.57 and 1.29 dB. No
`miss:bound_` row is listed.

Stretch rows, printed only: `python3 -m odeline.blocks.bounds --stretch` on the tree committed
as 434567f (the project's own decks; at the derived bound they print the same worst figures as
signoff's run).

| stretch row | asked | derived, worst | shorted, worst |
|---|---|---|---|
| least S21, 3-22 GHz | at least 10 dB | 6.14 dB | 4.91 dB |
| greatest noise figure, 3-15 GHz | at most 7 dB | 6.87 dB | 6.77 dB |
| least output P1dB at 3, 9, 15 GHz | at least 5 dBm | 3.37 dBm | 3.61 dBm |
| group delay ripple, 3-15 GHz | at most 20 ps | 80.5 ps | 95.0 ps |
| least mu, 0.1-40 GHz | at least 1 | 1.005 | 1.005 |
| least S21 at -40 C | at least 8 dB | 10.45 dB | 9.81 dB |
| least S21 at 125 C | at least 8 dB | 7.35 dB | 6.60 dB |


## Checks of the benches and the analysis

- Acceptance (`make acceptance`, in CI): S-parameters from two `.ac` runs' port waves against the
  `.sp` bench at the typical corner, 0.1-40 GHz: worst 3.6e-8 dB and 1.7e-7 deg apart (limits
  0.05 dB and 0.5 deg), at 957ce1d. On the own extraction with its lines' L (`python3 -m
  odeline.rf.acceptance --netlist build/extracted/asdfda.spice`, in `make acceptance`): worst
  3.99e-8 dB and 2.26e-7 deg apart, at 17e386b.
- Noise: the bench's figure against ngspice's `.sp` noise figure referred to 290 K, 6.0622 dB
  from both at 9 GHz (`python3 -m pytest -s tests/test_noise.py` at 5d35c25).
- Operating point: each IBIAS pin's diode-connected reference is off at ngspice's 0 V start, so
  its 286 uA through a nanosiemens or less threw the first Newton step to kilovolts and beyond,
  and the kit's rppd model warned that V(i1,c) passed its vmax on the resistors behind the bias
  pins until gmin stepping took over. The sp testbench now starts both bias nets at 0.8 V with
  its operating point converged to a reltol of 1e-6, and split, noise and p1db go straight to
  gmin stepping (`.option noopiter`). No warning is left. Of the 530 figures that `signoff sim
  signoff/asdfda.toml BENCH` prints for sp, split and noise over their corners and samples, 528
  are unchanged and two moved in their sixth digit (least S21 at the slow corner 9.91129 to
  9.9113 dB, greatest S22 at slow and 125 C -9.20459 to -9.2046 dB), run at 5a1d90b, against the same runs at 3e86b92.
- The analysis's equations against the block's S21 (`tests/test_block_tracking.py`): the shape
  from 3 GHz misses the 1.2 dB tolerance, a listed miss (`miss:analysis_block_tracking`), whose
  figures `signoff/pending` gives.

## Planted faults

Three faults act on the circuit; each is a patch in `tests/faults/` that `signoff run
signoff/asdfda.toml` applies to a copy, rebuilds with `make netlists benches` and runs against
its rows on the schematic. The predictions are in `docs/analysis.md` ("On the block re-centred
at both substrate bounds", at d3389c9), written before the run on the schematic with one
3.0 nH choke on each supply feed. Results on the present schematic: `signoff run
signoff/asdfda.toml` at 190f718; where signoff reports no figure (a row that can't catch), the
figure is from `signoff sim signoff/asdfda.toml sp` or `split` on a copy with the patch applied.

| entry | predicted | result |
|---|---|---|
| cc_shorted_s21 | misses | missed: least S21 rises to 10.34 dB (clean 8.95) |
| cc_shorted_power | catches | caught: 43.3 to 55.7 mW |
| lint_scaled_amp | catches | caught: 1.20 dB at mean + 3 sigma |
| lint_scaled_phase | misses | missed: 2.89 deg at mean + 3 sigma |
| df_halved_s21 | misses | caught: least S21 7.03 dB, down 1.92 dB |

df_halved_s21 was predicted on the earlier schematic, whose S21 margin was 1.37 dB; with the
chokes split the margin is 0.95 dB, and the fault now crosses the row. The two misses stand in
`signoff/pending`.

## What to watch

- Each supply choke, two 1.5 nH spirals in series, resonates at 20.4 GHz (15.8 GHz with the
  substrate's top at ground), above the band and under the 22.5 GHz asked of it. Above that
  frequency the choke loads its line as a capacitor.
- S21 at 125 C falls under 8 dB at the slow MOS, fast passives corner (6.36 dB, a stretch row):
  the bias currents are fixed while the carriers' mobility falls.
- On the extraction the block misses S21, K and the split outputs' balance at both bounds
  (section "Results after extraction"); its ground straps and routes are what to mend first.

## History

The block reached its present form in three steps. Each attempt below is a variant of the
schematic's netlist simulated with the `sp` bench at the five corners by `python3
docs/asdfda/study.py` (after `make netlists benches`), the worst over the five corners given; the
script prints each corner.

### First design

Attempts run at commit fb45960.

| attempt | what changed and why | S21 min, dB | S11 max, dB | S22 max, dB | Pdc max, mW | K min |
|---|---|---|---|---|---|---|
| 1 first | the analysis's proposed line values (Lg 0.31, Lint 0.52, Ld 0.70 nH), each end section as large as a whole one, Table 1's 3.5 nH chokes, 50 and 110 ohm terminations, the power split's 286 uA | 12.79 | -8.46 | -4.74 | 38.51 | 1.79 |
| 2 half sections | the lines as the analysis models them: half sections at every end (Lg/2 0.155 nH as a one-turn spiral, 0.26 nH on the drain lines, 0.35 nH on the dual-feed drain line), to raise the lines' cut-off | 10.93 | -9.17 | -5.56 | 38.47 | 2.79 |
| 3 centre resistor (the schematic) | S22 stayed worst near 15 GHz, where the output node looks into the dual-feed drain line's reactive ladder with both ends joined: about 15 ohm and no match. A 150 ohm resistor from the line's centre to VDD gives that ladder a real part; the centre section splits into two 0.26 nH spirals, and the gate line's ends take the 0.26 nH spiral too, which keeps S11 clear | 9.77 | -10.37 | -8.87 | 38.49 | 3.48 |

Attempt 3 became the schematic, and the study script's figures for it equalled signoff's to the
last digit. The first attempt already met S21 with 4.8 dB to spare, because the spiral model's Q at
10 GHz (10.8 to 17.4 on the line spirals) is higher than the pessimistic Q 11 stand-in that the
analysis took; it missed S22 by 1.3 dB at the fast MOS, slow passives corner. The centre
resistor costs about 1 dB of S21 for 4 dB of S22.

The first design's rows, before the spiral model was mended:

Run: commit fb45960, `CI=true HOME=$(mktemp -d) bash .ci/run` (stage `signoff asdfda`, which runs
`signoff run signoff/asdfda.toml`: benches sp and split at the five corners and 40 fixed-seed
samples at the typical corner).

| row | limit | typical | slow | fast | slow MOS, fast passives | fast MOS, slow passives |
|---|---|---|---|---|---|---|
| s21_min_db | at least 8 dB | 10.89 | 10.31 | 11.15 | 9.77 | 11.67 |
| s11_max_db | at most -8 dB | -11.75 | -11.20 | -12.27 | -13.10 | -10.37 |
| s22_max_db | at most -6 dB | -9.62 | -9.99 | -9.46 | -10.60 | -8.87 |
| pdc_mw | at most 45 mW | 37.78 | 37.10 | 38.49 | 37.11 | 38.48 |
| k_min | at least 1 | 3.90 | 4.13 | 3.86 | 4.59 | 3.48 |

| row over 40 samples | limit | worst |
|---|---|---|
| amp_imbalance_db, mean + 3 sigma | at most 0.5 dB | 0.068 |
| phase_imbalance_deg, mean + 3 sigma | at most 5 deg | 0.74 |
| s21_min_db_mc | at least 8 dB | 10.67 |
| s11_max_db_mc | at most -8 dB | -11.52 |
| s22_max_db_mc | at most -6 dB | -9.49 |
| pdc_mw_mc | at most 45 mW | 39.10 |
| k_min_mc | at least 1 | 3.74 |

Stretch rows (they gate nothing), from `signoff run signoff/asdfda.toml` at 413ce26:

| stretch row | limit | worst | where | verdict |
|---|---|---|---|---|
| nf_max_db (bench noise) | at most 7 dB | 6.76 | slow MOS, fast passives, at 3 GHz | met |
| mu_min | at least 1 | 1.005 | fast | met |
| op1db_min_dbm (bench p1db) | at least 5 dBm | 3.68 | slow MOS, fast passives, at 3 GHz | missed |
| s21_min_22g_db | at least 10 dB | 6.54 | slow MOS, fast passives | missed |
| gd_ripple_ps | at most 20 ps | 81.7 | fast MOS, slow passives | missed |
| s21_min_db at -40 and 125 C | at least 8 dB | 7.75 | slow MOS, fast passives, 125 C | missed |
| area_um2 | at most 0.6 mm2 | | | not measured: no layout |

The output P1dB is set by the dual-feed devices' current: 12.8 mA each at typical, of which
about 0.68 reaches the load beside the 150 ohm centre resistor (hand value 5.3 dBm at 9 GHz
against the bench's 4.9, `tests/test_p1db.py`); at 3 GHz the 3.5 nH output choke takes some of
the load's current too. More current in the dual-feed devices or a larger centre resistor would
raise it, at the cost of power or of S22.

What was to watch then:

- The 3.5 nH chokes resonate near 21 GHz in the model, so S21 above 15 GHz falls (the 3 to 22 GHz
  stretch row). A filament and field solve with the substrate's top at ground put a choke's
  resonance at 11.6 GHz, inside the band (`docs/primitives.md`); if the substrate acts so, the
  block's band edge will suffer. Smaller chokes or a narrower trace are the first lever.
- The group delay ripple, 71 to 82 ps, comes with the gain's shape: 14.6 dB at 3 GHz, 16.3 at
  5 GHz, 12.6 at 10 GHz and 11.0 at 15 GHz at the typical corner (the same run); a flatter response
  needs the lines' cut-offs pushed up.
- Layout and extraction will take some of the margin; the smallest is 1.77 dB on S21.

The faults on the first design:

Three faults act on the circuit; each is a patch in `tests/faults/` that `signoff run
signoff/asdfda.toml` applies to a copy, rebuilds with `make netlists` and runs against its rows
on the schematic. The predictions come from `docs/analysis.md` ("Fault predictions"), written
before the entries ran. Run: commit 957ce1d,
`signoff run signoff/asdfda.toml`.

| entry | patch | row | predicted | result |
|---|---|---|---|---|
| cc_shorted_s21 | both C_C replaced by wires | s21_min_db | S21 rises, the entry misses | missed: least S21 11.45 dB (worst corner) |
| cc_shorted_power | both C_C replaced by wires | pdc_mw | the block draws about 74 mW at typical, caught | caught: 54.2 to 72.0 mW |
| lint_scaled_amp | one Lint of the right split drain line x1.5 (0.78 nH spiral) | amp_imbalance_db | -0.42 dB before mismatch, may miss | caught: 0.96 dB at mean + 3 sigma |
| lint_scaled_phase | the same | phase_imbalance_deg | -2.98 deg before mismatch, may miss | missed: 2.8 deg at mean + 3 sigma |
| df_halved_s21 | the right dual-feed device at 7 fingers | s21_min_db | S21 down 2.50 dB, caught at the corners under 10.50 dB | missed: S21 down 0.6 dB only, least 9.12 dB |

The three misses stand in `signoff/pending`. The halved device's small effect was not foreseen:
the analysis sums the two devices' currents, while in the block the dual-feed drain line's
joined ends and its centre resistor share the output between the devices. signoff words each
miss as its row failing without the fault too, because the row's item on the extracted layout
is open until the layout exists.

### On the mended spiral model

The spiral model was mended after the runs above: its series L is fitted to filament solves, its
substrate network is derived from a field solve of the vendor's stack, and every spiral of the
block was drawn again to its line's inductance with the mended model (`docs/primitives.md`,
"Spiral inductors"). The block was not tuned. Run: `signoff run signoff/asdfda.toml` on the tree
committed as 7a1f607, at the derived substrate network.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| least S21, 3-15 GHz | at least 8 dB | 8.81 dB | slow MOS, fast passives |
| greatest S11, 3-15 GHz | at most -8 dB | -9.81 dB | fast MOS, slow passives |
| greatest S22, 3-15 GHz | at most -6 dB | -8.90 dB | fast MOS, slow passives |
| DC power | at most 45 mW | 38.47 mW | fast |
| least K, 0.1-40 GHz | at least 1 | 4.05 | fast MOS, slow passives |
| amplitude imbalance, mean + 3 sigma | at most 0.5 dB | 0.063 dB | typical, 40 samples |
| phase imbalance, mean + 3 sigma | at most 5 deg | 0.69 deg | typical, 40 samples |
| least S21 over 40 samples | at least 8 dB | 9.73 dB | typical |
| greatest S11 over 40 samples | at most -8 dB | -10.83 dB | typical |
| greatest S22 over 40 samples | at most -6 dB | -9.43 dB | typical |
| DC power over 40 samples | at most 45 mW | 39.08 mW | typical |
| least K over 40 samples | at least 1 | 4.37 | typical |

The least S21 fell from 9.77 to 8.81 dB. The stretch rows at the same run: S21 to 22 GHz 6.14 dB
(10 asked), noise figure 6.82 dB (met), P1dB 3.64 dBm (5 asked), group delay ripple 83.7 ps (20
asked), S21 at 125 C 6.80 dB (8 asked), mu 1.005 (met).

The faults of the same run: cc_shorted_s21 still misses (least S21 rises to 10.66 dB),
cc_shorted_power catches (54.0 to 71.7 mW), lint_scaled_amp catches (0.86 dB), lint_scaled_phase
misses (2.94 deg), df_halved_s21 misses (least S21 8.11 dB, over the 8 dB row by 0.11 dB).

### Re-centring at both substrate bounds

Attempts run at both bounds at commit c3bd8bb; the least S21 falls at the slow MOS, fast passives
corner in every attempt.

| attempt | what changed and why | bound | S21 min, dB | S11 max, dB | S22 max, dB | Pdc, mW | K min |
|---|---|---|---|---|---|---|---|
| 0 | each spiral drawn at its line's inductance by the mended model | derived | 8.81 | -9.81 | -8.90 | 38.47 | 4.05 |
| | | shorted | 8.08 | -9.52 | -7.20 | 38.47 | 4.55 |
| 1 | both bias currents up 8 %, to 309 uA: more gm | derived | 9.11 | -9.68 | -8.71 | 41.29 | 3.93 |
| | | shorted | 8.40 | -9.40 | -7.08 | 41.29 | 4.41 |
| 2 | every line spiral drawn 10 % over its line's inductance: the spiral's L falls 5 to 9 % towards the band and its own C loads the line | derived | 9.30 | -10.15 | -8.58 | 38.47 | 3.85 |
| | | shorted | 8.61 | -9.80 | -6.95 | 38.47 | 4.36 |
| 3 | attempt 2 with the chokes at 3.0 nH in place of 3.5 nH: less turn length, a self-resonance above the band at both bounds | derived | 9.37 | -9.91 | -8.90 | 38.51 | 3.83 |
| | | shorted | 8.69 | -9.57 | -7.29 | 38.51 | 4.32 |

Attempt 1 was set aside: it gains less than attempts 2 and 3 at both bounds and spends 2.8 mW
more, which leaves the power row 8 % under its limit at the fast corner where attempt 3 leaves
14 %. Attempt 3 is the schematic: the line spirals Lg 0.341, Lint 0.572, half
section 0.286 and dual-feed drain end 0.385 nH, the chokes 3.0 nH (`docs/primitives.md`,
"Spiral inductors"); the study's row "the schematic" prints the same figures as attempt 3.
Topology, Table 1's device sizes at L 0.13 um and the bias are unchanged.

