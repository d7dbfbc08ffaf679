# odeline-cells

odeline-cells is a Python layout library (klayout.db) for the IHP SG13G2 open kit, with xschem
schematics, ngspice benches and analysis. It carries one central block: the active-split
dual-feed distributed amplifier (AS-DFDA) of "Fully Integrated Efficient and Wideband
Distributed Amplifier Employing Dual-Feed Output Stage With Active Input Split-Stage in
0.13 um CMOS". Every cell is drawn from the kit's rule values, has an xschem schematic, and
is signed off on its own (DRC, LVS, its figures after extraction over corners).

## Set-up and use

You need a machine of the project's kind: the kit in `$PDK_ROOT/ihp-sg13g2`, and xschem,
ngspice, KLayout, Magic, netgen and `signoff` on PATH. Then:

    make        # install the Python deps, build every netlist and layout, run every sign-off
    make test   # the project's own tests (pytest) and own checks

| target | what it does |
|---|---|
| `make setup` | installs the package and its deps (`pip install -e .[test]`), makes `$HOME/.xschem` |
| `make netlists` | xschem netlists every schematic in `schematics/` into `build/netlist/` |
| `make layouts` | `python3 -m odeline.library build/gds` draws every cell into `build/gds/` |
| `make signoff` | `signoff run signoff/primitives.toml` judges them |
| `make analysis` | writes `docs/analysis.md` again |

`.ci/run` does the same from a clean clone and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command (`signoff help`); it is the project's sign-off, and
the project does not re-implement its checks. Only a run whose last line is `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has failures that are all listed in
`signoff/pending`, each with its reason; CI prints that list. The specification's limits are
locked copies (`signoff/*.limits.toml`) that the configurations include and never edit.

## Kit facts that shape the cells

- Channel length is 0.13 um, not the 0.12 um of the reference paper's Table 1: the kit's rules
  Gat.a and Gat.a1 (SG13G2 layout rules, GatPoly section) set 0.13 um as the least 1.2 V NFET
  gate. Every drawn and simulated device uses 0.13 um.
- Devices are the kit's `sg13_lv_nmos` (w is the total width, fingers x finger width; ng
  fingers; m multiplier). The gain devices carry `rfmode=1`, as the kit's RF symbol does:
  with the default rfmode=0 the model has no gate resistance and less gate capacitance.
- Rule values are read at run time from the kit's DRC rule file
  (`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`), layer numbers from its
  layer properties file (`libs.tech/klayout/tech/sg13g2.lyp`; the kit's stream map
  `sg13g2.map` names only the back-end layers). No kit value is retyped (`odeline/tech.py`).

## Cells (release 1, so far)

| cell | what | ports |
|---|---|---|
| `nmos_f10_w1p25_l0p13_m3` | active-split device: 10 fingers x 1.25 um, L 0.13 um, m 3, one dummy each end, in a p+ ring | D G S B |
| `nmos_f14_w1p25_l0p13_m3` | dual-feed device: 14 fingers x 1.25 um, L 0.13 um, m 3, one dummy each end, in a p+ ring | D G S B |
| `pair_nmos_f10_w1p25_l0p13_m3` | the two active-split devices of one gate-line tap, mirror images of each other about the pair's axis, one gate node, in one ring | DL DR G S B |
| `mirror_2to120_w1p25_l0p13` | gate-line bias mirror of the four active-split devices: a two-finger reference among 120 output fingers, in one ring | IREF OUT S B |
| `mirror_2to84_w1p25_l0p13` | gate bias mirror of the two dual-feed devices: a two-finger reference among 84 output fingers, in one ring | IREF OUT S B |
| `cmim_w18p2_l18p2_r1_c1` | coupling capacitor C_C, 0.50 pF, one MIM unit | PLUS MINUS |
| `cmim_w28p8_l28p8_r2_c2` | DC block, 5.0 pF, 2 x 2 MIM units | PLUS MINUS |
| `cmim_w40p8_l40p8_r2_c2` | supply decoupling, 10.0 pF, 2 x 2 MIM units | PLUS MINUS |
| `rppd_w12_l2p04` | 50 ohm input gate-line termination | PLUS MINUS |
| `rppd_w6_l2p275` | 110 ohm idle drain-line termination | PLUS MINUS |
| `rppd_w2_l38p42` | 5 kohm gate-bias resistor of the dual-feed gates | PLUS MINUS |
| `guard_ring_17p88x3p89_r0p36` | the active-split device's substrate ring standing alone (DRC; its LVS is a 'tool:' row, `make check-ring` stands in) | VSS |

The multiplier is drawn as m copies of the finger group abutted in one diffusion row (an even
finger count begins and ends each copy on source). Gates are strapped in poly with contacts at
the bottom end; sources run up on Metal1 to a strap above the row; drains go up through Via1 to
a Metal2 bar over the row.

The pair's left row is its right row placed with `db.Trans.M90`, so every layer of the pair is
its own mirror image. Each mirror is a column of rows of two-finger groups; the reference is
the middle group of the middle row, so it shares its source and drain strips, contacts and vias
with output fingers and carries the same current per finger, so the wiring's drops reach the
reference as they reach every output finger (`docs/primitives.md` has the figures).

A cmim cell's PLUS is its TopMetal1 top plate and MINUS its Metal5 bottom plate, which reaches
2 um past the MIM on the left so that a Via4 can land on it. An rppd cell has no substrate tap:
its body pin is the substrate that the block's rings tie.

## Layout of the repository

| folder | holds |
|---|---|
| `odeline/` | the Python package: kit facts (`tech.py`), geometry, primitives, the cell library (`library.py`), bench figures, the analysis |
| `schematics/` | one xschem schematic per cell |
| `benches/` | ngspice decks of the sign-off benches and their post script `figures.py` |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases` holds inputs the project wrote, `tests/fixtures` files from elsewhere |
| `docs/` | reports, and the scripts of the second design review in `docs/review2/` |
| `build/` | everything generated (ignored by git) |

## Reports

- `docs/analysis.md`: the amplifier's gain equations against the reference paper and an ideal-element
  simulation, the devices at their bias, the power split, line values and fault predictions, with
  the run that made them. `make analysis` writes it again.
- `docs/primitives.md`: the primitive cells' figures after extraction over corners, with the run
  that made them.
- `docs/review.md`: one row per design-review finding with the test or run that covers it, and
  the CI time per stage.
- `docs/design_review.md`: the second design review's three cases, each checked by a short calculation.
