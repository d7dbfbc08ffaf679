# Review table

One row per finding of the first design review (O1-O5, L1-L5, B1-B4) and per case
of the second review (R2-1 to R2-3, written up in `docs/design_review.md`): the failing case,
the test or run that covers it, and that test's last result. A row whose test is not written
yet names the issue part that will write it.

| id | failing case | test or run that covers it | last result |
|---|---|---|---|
| O1 | a single-ended spiral is read by the kit's LVS deck as nr_r = 2 with a wrong d | each spiral size's LVS item in `signoff run signoff/primitives.toml` (symmetric spirals with crossovers, the drawing refusing sizes where the deck misreads the width) | passed on all four spirals at f2f5ed2 (`.ci/run`): the deck reads w, s, d and the turns as drawn |
| O2 | xschem writes the `.subckt` line commented out; no cell can be signed off | `tests/test_netlists.py::test_subckt_ports_as_configured` on every cell; `tests/test_asdfda_netlist.py::test_ports_in_the_configured_order` on the block | passed on every cell and on the block (ports IN OUT VDD VSS IBIAS_AS IBIAS_DF) at fb45960 (`.ci/run`, stage test) |
| O3 | shorting C_C moves the DF bias to VDD; the S21 fault entry likely misses | prediction in `docs/analysis.md`, "Fault predictions" (`make analysis`); fault entries `cc_shorted_s21`, `cc_shorted_power` of `signoff/asdfda.toml`, patch `tests/faults/cc_shorted.patch` | at 957ce1d (`signoff run signoff/asdfda.toml`): as predicted, cc_shorted_s21 misses (least S21 rises to 11.45 dB) and is a listed miss; cc_shorted_power catches it (54.2 to 72.0 mW against 45) |
| O4 | a full-precision Verilog-A fit differs in its last digits on another machine; `[[rebuilt]]` fails | own test of the Verilog-A view against a fresh `.sp` run, 0.5 dB, 3-22 GHz (later block issue, views) | not yet covered |
| O5 | one via of an array opened leaves the net connected; LVS passes | fault entry `drain_via_opened` fails lvs (later block issue) | not yet covered |
| L1 | `sg13_lv_nmos` defaults to rfmode=0: no gate resistance, less gate C | `tests/test_netlists.py::test_gain_devices_carry_rfmode` on every cell; `tests/test_asdfda_netlist.py::test_every_gain_device_carries_rfmode` on the block's whole netlist | passed on every cell and on the block's M1-M6 and references at fb45960 (`.ci/run`, stage test) |
| L2 | as O3, from the limits side: the short moves the bias, not the cut-off | the same entries | at 957ce1d, as O3: the power row catches the short, the S21 row does not |
| L3 | as O5, from the own extractor's via model (resistance per via over the count) | fault entry `drain_via_opened` (later block issue) | not yet covered |
| L4 | fault entries simulate the clean build: every patched check passes | `build = "make netlists"` on each entry of `signoff/asdfda.toml`; `tests/test_faults.py` holds that each patch applies and changes the rebuilt netlist | passed at 957ce1d (`.ci/run`, stage test); the layout entries wait for the block's layout |
| L5 | amplitude and phase imbalance cannot share one entry; the amplitude entry probably misses | prediction in `docs/analysis.md`; entries `lint_scaled_amp`, `lint_scaled_phase`, patch `tests/faults/lint_scaled.patch` (one Lint drawn at 0.78 nH) | at 957ce1d: the amplitude entry catches (0.96 dB at mean + 3 sigma against 0.5), the phase entry misses (2.8 deg against 5) and is a listed miss |
| B1 | P1dB as a plain sweep: about 240 transients and 30 GB of vectors | `benches/p1db.sp`: bisection on input power with alterparam in one ngspice run per corner, 6 transients a frequency (18 a corner), only v(out) saved; its time in the table below | at 413ce26 (`.ci/run`): about 145 s and 268 KB a corner; the block's spec stage 162 s on 8 cores, 452 s on 2 |
| B2 | at the paper's bias the block draws about 51 mW and fails pdc_mw | power split in `docs/analysis.md` (`make analysis`), limits held by `tests/test_analysis_device.py`; the current mirror cells and their row mirror_layout_error_pct (`signoff run signoff/primitives.toml`, bench mirror) | split at 21a0cfb: 286 uA on each two-finger reference (1:60 and 1:42), gain devices 37.96 mW at tt with the 8.4 % mirror error, references 0.69 mW, worst total 39.45 mW at ff against 42.75 mW; slow-corner least S21 over 3-15 GHz from the equations 11.92 dB with Table 1 lines and 17.87 dB with the proposed ones (upper bounds: no chokes, DC blocks or combiner). Drawn mirrors at 835b0ae (`.ci/run`): output within 0.35 to 0.43 % of the bare mirror over the three corners. The block on the schematic at fb45960 (`signoff run signoff/asdfda.toml`): pdc_mw 37.10 to 38.49 mW over the five corners and at most 39.10 mW over 40 mismatch samples, against 45 mW |
| B3 | the inductors' markers alone take 0.55-0.78 mm2 against the 0.6 mm2 area row | a floorplan of boxes with every marker footprint counted, area row printed from the first floorplan (later block issue) | not yet covered |
| B4 | block DRC, LVS, Magic extraction and faults pile up serially on 2 cores | per-stage time table below, printed by `.ci/run` on every run | primitives only so far: whole CI 23 s on 8 cores, 28 s on 2 (table below); the block's stages are not built yet |
| R2-1 | the extracted netlist has R and C only: a 200 um TopMetal2 route's 15-17 ohm at 15 GHz is simulated as 0.2-0.4 ohm | own extractor's series L per pi section from the inductance code's straight-segment term, checked on a straight TopMetal2 line (later block issue, own extractor); pending row `extract:rc:line_inductance` until then | case held at 0aa165c; the same lines at 52eaef7 from the scripts' new place (`python3 docs/review2/case1_line_inductance.py`); not yet covered |
| R2-2 | the inductor model's DC R and area-only C: Q 37 instead of about 11 at 10 GHz; a 3.5 nH choke's self-resonance 17 GHz instead of 8.3-11.7 GHz | `models/inductor2.lib` with an R-L ladder for four-face skin and inner-turn crowding, fringe C in the microstrip effective permittivity and underpass C; `tests/test_model_second_calculations.py` holds R, C and Q at 10 GHz to a filament solve and a 2-D field solve; listed misses `miss:model_srf_over_field`, `miss:model_choke_q_over_field` | at a56821e (`.ci/run`): R within 8 to 20 % of the filaments, C 14 % under the field, Q within 3 % on the line spirals; Q at 10 GHz 10.8, 16.4 and 17.4 on the line spirals, 8.3 on the choke (`signoff sim signoff/primitives.toml ind`); self-resonance 46 to 88 % over the solves, from the model's substrate in series with the oxide C: on a grounded substrate the choke resonates at 11.6 GHz, in band. Case held at 0aa165c; the same lines at 52eaef7 from the scripts' new place (`python3 docs/review2/case2_inductor_model.py`) |
| R2-3 | C between nets on different layers extracted as C to ground: 4.4 fF of a 60 um2 Metal1/Metal2 crossing, 15 % of a DF device's 28 fF Cgd | own extractor's overlap and fringe C between layers, lower metal shielding the substrate; one MOS cell's D-G C against Magic's 1.633 fF (later block issue, own extractor) | case held at 0aa165c; the same lines at 52eaef7 from the scripts' new place (`python3 docs/review2/case3_crossing_capacitance.py`); not yet covered |

## CI time per stage

Measured on this machine from a clean clone with an empty HOME, at commit 413ce26:
`CI=true HOME=$(mktemp -d) bash .ci/run` (8 cores), and the same under `taskset -c 0,1` (2 cores).
The signoff rows are the group times that `signoff run` prints; its groups run side by side, so
they add up to more than the whole.

| stage | seconds, 8 cores | seconds, 2 cores |
|---|---|---|
| install (pip install -e .[test], tools present) | 6 | 6 |
| build (xschem netlists, GDS of 20 cells, the spirals' own extraction) | 3 | 2 |
| analysis (`make analysis` into build/, ngspice on the kit's devices and ideal decks) | 10 | 9 |
| test (ring check, 861 pytest cases and 15 expected failures) | 107 | 91 |
| acceptance (`make acceptance`: .ac port waves against .sp on the block) | 1 | 2 |
| primitives: drc (20 cells, kit KLayout deck) | 7 | 13 |
| primitives: lvs (Magic + netgen; the kit's KLayout deck for the spirals) | 9 | 27 |
| primitives: pex (Magic, resistance on 7 cells; own netlists for the spirals) | 7 | 18 |
| primitives: spec (benches mos, pair, mirror, cmim, rterm, 3 corners) | 9 | 27 |
| signoff primitives, whole | 10 | 27 |
| asdfda: spec on the schematic (sp, split, noise, p1db; 5 corners, 40 samples, -40 and 125 C) | 162 | 452 |
| asdfda: faults (five entries on the schematic) | 28 | 38 |
| signoff asdfda, whole | 190 | 490 |
| datasheet ind (`signoff sim`, 3 corners) | 4 | 4 |
| CI whole | 331 | 630 |

Within the test stage at 8 cores: the P1dB hand test about 47 s, the spiral model's solves about
10 s (each file alone under `taskset -c 0,1` at a56821e: `tests/test_filament.py` 3.0 s,
`tests/test_field_c.py` 1.6 s, `tests/test_model_second_calculations.py` 4.9 s).

Not built yet and so not measured: the block's layout, DRC, LVS and Magic capacitance, and the
layout faults.
