# odeline-cells

A Python layout library (klayout.db) for the IHP SG13G2 open kit, with xschem schematics,
ngspice benches and analysis, built to carry one central block: the active-split dual-feed
distributed amplifier (AS-DFDA) of "Fully Integrated Efficient and Wideband Distributed
Amplifier Employing Dual-Feed Output Stage With Active Input Split-Stage in 0.13 um CMOS".

## Set-up and use

On a fresh machine of the project's kind (the kit in `$PDK_ROOT/ihp-sg13g2`; xschem, ngspice,
KLayout, Magic, netgen and `signoff` on PATH):

    make        # install the Python deps, build every netlist and layout, run every sign-off
    make test   # the project's own tests (pytest) and own checks

`make` is `make setup netlists layouts signoff`: `setup` installs the package and its deps
(`pip install -e .[test]`) and makes `$HOME/.xschem`; xschem netlists every schematic in `schematics/`
into `build/netlist/`, `python3 -m odeline.library build/gds` draws every cell into
`build/gds/`, and `signoff run signoff/primitives.toml` judges them. `.ci/run` does the same
from a clean clone and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command (`signoff help`); it is the project's sign-off and the
project does not re-implement its checks. Only a run whose last line is `SIGNOFF PASS` is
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
| `guard_ring_17p88x3p89_r0p36` | the active-split device's substrate ring standing alone (DRC; its LVS is a 'tool:' row, `make check-ring` stands in) | VSS |

The multiplier is drawn as m copies of the finger group abutted in one diffusion row (an even
finger count begins and ends each copy on source). Gates are strapped in poly with contacts at
the bottom end; sources run up on Metal1 to a strap above the row; drains go up through Via1 to
a Metal2 bar over the row.

## Layout of the repository

See the plan's section 3: `odeline/` (Python package), `schematics/` (xschem), `benches/`
(ngspice decks and their post script), `signoff/` (configurations, locked limits, pending),
`tests/` (pytest; `tests/cases` own inputs, `tests/fixtures` files from elsewhere,
`tests/faults` planted patches), `docs/` and `doc/` (reports), `build/` (generated, ignored).

## Reports

- `docs/analysis.md`: the amplifier's gain equations against the reference paper and an ideal-element
  simulation, the devices at their bias, the power split, line values and fault predictions, with
  the run that made them. `make analysis` writes it again.
- `docs/primitives.md`: the primitive cells' figures (fT after extraction over corners), with the
  run that made them.
- `docs/review.md`: one row per design-review finding with the test or run that covers it, and
  the CI time per stage.
- `doc/design_review.rst`: the second review's cases, each checked by a short calculation.
