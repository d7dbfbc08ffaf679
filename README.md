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

`make` installs nothing outside the clone. It makes a Python environment of its own in
`build/venv` (`python3 -m venv --system-site-packages`, so the machine's klayout and numpy are
used where present), installs the `odeline` package there in editable form with its deps
(scipy, scikit-rf, matplotlib, scikit-fem, pytest), and puts `build/venv/bin` first on PATH for
every command it starts, signoff's post scripts among them. A second clone builds its own and
leaves this one's imports as they are. To use the package by hand, run `build/venv/bin/python3`.

The project works with one kit, so the Makefile sets `PDK=ihp-sg13g2` whatever your shell
holds, and prints one line when it replaces another value.

| target | what it does |
|---|---|
| `make setup` | makes `build/venv`, installs the package and its deps there (`pip install -e .[test]`), makes `$HOME/.xschem` |
| `make netlists` | xschem netlists every schematic in `schematics/` into `build/netlist/` |
| `make benches` | xschem netlists every testbench `benches/tb_NAME.sch` into `build/benches/NAME.sp` |
| `make floorplan` | places every instance of the block as its footprint, checks them apart and clear of the wiring channels, prints the area, draws `build/floorplan/asdfda.png` |
| `make layouts` | `python3 -m odeline.library build/gds` draws every cell into `build/gds/`, then `python3 -m odeline.blocks.asdfda_layout` the block |
| `make extract` | writes the own extracted netlists into `build/extracted/`, for every cell whose signoff entry names one and for the block |
| `make check-layout` | reads the block's GDS alone: every layer its own mirror image about the axis outside the declared exceptions, every exception on the axis or paired, every gate inside a closed guard ring; runs in `make test` |
| `make models` | writes `models/inductor2.lib` again from the kit's stack file |
| `make substrate` | solves the inductor model's substrate network again into `models/substrate_network.csv` (about 90 s) |
| `make acceptance` | the block's S-parameters from two `.ac` runs' port waves against its `.sp` bench at the typical corner, on the schematic and on the own extraction with its lines' L; fails past 0.05 dB or 0.5 deg |
| `make bounds` | the block's sp and split figures at five corners on its two own extractions through the line step: the one signoff judges, with the spirals' substrate network as derived, and one made with `--sub-short`, its top at ground; into `build/bounds/table.md`; fails on a miss at the grounded bound that `signoff/pending` does not list. `python3 -m odeline.blocks.bounds --schematic` runs the schematic at both bounds instead |
| `make signoff` | builds what signoff judges (netlists, bench decks, layouts, own extractions), then runs both configurations: `signoff run signoff/primitives.toml` and `signoff run signoff/asdfda.toml` |
| `make pictures` | xschem draws the block and every testbench as SVG into `build/pictures/` |
| `make docs-pictures` | copies the block's and the sp testbench's pictures into `docs/pictures/`, each naming its commit in its first line, and the floorplan and layout pictures |
| `make analysis` | writes `docs/analysis.md` again |

`.ci/run` does the same from a clean clone and prints `signoff/pending`. It also prints which
`python3` signoff will start, and stops unless that is `build/venv/bin/python3`.

### If `make` fails

| message | cause | what you do |
|---|---|---|
| `PDK_ROOT is not set` | your shell does not name the folder of the process kits | `export PDK_ROOT=FOLDER` with the folder that holds `ihp-sg13g2`, then `make` again |
| `kit folder .../ihp-sg13g2 is missing or holds no libs.tech` | PDK_ROOT names a folder without the SG13G2 kit | point PDK_ROOT at the folder that holds `ihp-sg13g2/libs.tech`, or install the kit there |

After a failed install, `make clean` removes `build/` with its environment, and `make` starts
again from nothing.

## Sign-off

The project needs the `signoff` command (`signoff help`); it is the project's sign-off, and
the project does not re-implement its checks. Only a run whose last line is `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has failures that are all listed in
`signoff/pending`, each with its reason; CI prints that list. The specification's limits are
locked copies (`signoff/*.limits.toml`) that the configurations include and never edit.

## Benches

Every bench is an xschem testbench, `benches/tb_NAME.sch`: the cell under test as its symbol,
its sources, port terminations and bias feeds drawn, and the `.control` section in a code block
on the sheet. `make benches` netlists each one into `build/benches/NAME.sp`. The primitives'
configuration names it as the bench's deck, and `benches/figures.py` reads what the deck writes.

The block's four benches (sp, split, noise, p1db) run as signoff command benches through the line
step, `python3 benches/line_step.py BENCH`. For each corner and sample it writes a deck from
signoff's header, signoff's netlist and the testbench's own lines, runs ngspice once and prints
the same figures as `benches/figures.py`. When the netlist is an own extraction (it holds a
`.param extract_digest` card) the step puts each line section that `build/extracted/CELL.lines.csv`
lists in series with its inductance. It stops with a message when that file is missing, holds
another digest, is garbled or names a resistor that the netlist lacks. On the schematic it adds
nothing and says so in `command.log`.

`docs/pictures/tb_sp.svg` shows the sp testbench as drawn. To open one, you start xschem with
the project's set-up from the repository's root:

    PDK=ihp-sg13g2 xschem --rcfile schematics/xschemrc benches/tb_sp.sch

To run a bench by hand, you netlist it and let signoff add the models, the corner and the cells:

    make benches
    signoff sim signoff/asdfda.toml sp --corner typical --schematic

`signoff sim` prints every figure and leaves the run's deck (`run.sp`) and log in
`build/signoff/`; for the block's benches the step writes `run.sp`, `run.log` and the netlist it
simulated, `cells_lines.spice`, into the same folder. To run ngspice yourself, you start in that run folder, beside a copy of the
kit's `.spiceinit` (`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`), with `PDK=ihp-sg13g2`:
`ngspice -b run.sp`.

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
- Via stacks (`odeline/layout/route.py`) need a 2 x 2 um box from Metal1 to TopMetal2: TM2.a
  sets it, TopVia2 with its 0.5 um enclosures alone would take 1.9 um. A 1 x 1 um box holds a
  stack up to Metal5 only. On the thin levels the least box is 0.38 x 0.38 um, set by the
  metal's least area (Mn.d, 0.144 um2), not by the cut. Arrays of more than 3 x 3 cuts on
  Via1..Via4 take the 0.29 um space (V1.b1, Vn.b1) in one direction. The kit's rule file lacks
  the upper metal's endcap over Via1..Via4 (M2.c1..M5.c1, 0.05 um in the maximal deck); the
  via's own endcap rule (V1.c1, Vn.c1) stands in.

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
| `ind_w6_s2p1_d43p7_n2` | Lg, 0.341 nH: TopMetal2 spiral, w 6 um, s 2.1 um, inner diameter 43.7 um, 2 turns | LA LB SUB |
| `ind_w8_s2p1_d72p08_n2` | Lint, 0.572 nH: w 8 um, d 72.08 um, 2 turns | LA LB SUB |
| `ind_w8_s2p1_d86p56_n2` | Ld, 0.70 nH: w 8 um, d 86.56 um, 2 turns | LA LB SUB |
| `ind_w4_s2p1_d94_n4` | single supply choke, 3.0 nH: w 4 um, d 94 um, 4 turns; the block no longer uses it | LA LB SUB |
| `ind_w3_s2p5_d80p54_n3` | half a supply choke, 1.5 nH: w 3 um, s 2.5 um, d 80.54 um, 3 turns; two in series make each choke | LA LB SUB |
| `ind_w4_s2p1_d36p34_n2` | half section, 0.286 nH: w 4 um, d 36.34 um, 2 turns | LA LB SUB |
| `ind_w6_s2p1_d49p04_n2` | dual-feed drain line end, 0.385 nH: w 6 um, d 49.04 um, 2 turns | LA LB SUB |
| `nmos_f2_w1p25_l0p13_m1` | bias reference: 2 fingers x 1.25 um, L 0.13 um, diode-connected in the amplifier | D G S B |
| `rppd_w6_l3p2` | 150 ohm resistor at the centre of the dual-feed drain line | PLUS MINUS |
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

Each spiral is the kit's `inductor2` form drawn by odeline's own code: a symmetric octagon, one
TopMetal2 ring per turn, TopMetal1 crossovers through TopVia2, LA and LB leaving the inner turn
at the bottom on TopMetal1, the IND marker and pins, the `inductor2` text and the no-fill
markers. Its third terminal SUB is the substrate, with a p+ tap in each lower corner of the
marker's box, outside the octagon; the block wires SUB to VSS, which its rings tie to the same
substrate.
The kit's LVS deck reads w, s, d and the turns from the TopMetal2 rings, and misreads the width
where a crossing cuts the inner turn too near its corner, so the drawing refuses such sizes.

## The amplifier

`schematics/asdfda.sch` is the AS-DFDA made only of the cells above (symbols beside their
schematics; `schematics/xschemrc` adds them to the kit's xschem set-up). Its ports, in order:
IN, OUT, VDD, VSS, IBIAS_AS, IBIAS_DF; each IBIAS pin takes 286 uA into a two-finger reference.
Decouple VDD outside the block, next to the pin: every figure is measured with the pin at AC ground
over the band, as the benches' ideal source holds it, and the 10 pF inside does not.
`signoff run signoff/asdfda.toml` judges it with the benches `sp` (S-parameters, stability,
DC power) and `split` (balance of the two active-split outputs) at five corners and over 40
mismatch samples, and with `noise` and `p1db` for its stretch rows. It judges every row on the
block's own extraction (`build/extracted/asdfda.spice` with its lines file), with the spirals'
substrate network as derived; its DRC and LVS on the layout `build/gds/asdfda.gds`, which
`odeline/blocks/asdfda_layout.py` draws mirror-symmetric about the vertical axis through IN and
OUT from the floorplan of `odeline/blocks/asdfda_floorplan.py`.
`make bounds` runs the same sp and split benches on a second extraction made with the spirals'
substrate top at ground as well.
`docs/asdfda-design.md` has the design, its figures at both bounds and the attempts that led to
it.

## Inductor model

The kit has no simulation model of its `inductor2` spiral, so the project writes one:
`models/inductor2.lib`, generated by `python3 -m odeline.models.inductor` from the kit's stack
file, and included in every simulation through `signoff/primitives.toml`. Every element is
computed from the instance's w, s, d (in metres) and nr_r.

| port or parameter | meaning |
|---|---|
| `p`, `m` | the spiral's terminals |
| `sub` | the substrate under it |
| `d` | inner diameter across flats of the innermost octagon |
| `shunt=0` | drops the oxide, substrate and between-terminal C, so that an extracted netlist can carry them as elements |
| `sub_short=1` | puts each oxide C straight onto `sub`, the bound of a substrate whose top is at ground; 0, the default, keeps the substrate network |

This is a lumped model, not a field solve. Its inductance is the modified Wheeler expression
times a correction fitted to filament solves (below);
its loss a fitted R-L ladder for skin effect (current on all four faces of the trace) and for
current crowding in the turns that lie inside another turn; its shunt, at each terminal, half
the oxide C to a node and from that node the substrate R in parallel with C to `sub`; and the
underpass C between the terminals. The shunt's values per length come from
`models/substrate_network.csv`, which `make substrate` writes: a 2-D field solve of
sigma + j omega eps over the kit's oxide and the silicon of IHP Open PDK, openEMS example for
SG13G2 (stack of the 2 nH octagon test case), 3.75 um of 20 ohm cm over 280 um of 50 ohm cm with
its back side at ground, fitted over 1 to 40 GHz. The model takes the turns side by side as one
band of their build width along the mean turn. It leaves out eddy currents in the substrate, coupling
between inductors, the lateral C between turns and the effect of neighbouring metal.

Three calculations of its own check it (`docs/primitives.md` has the figures): a Greenhouse sum
over the drawn segments for L (`odeline/extract/greenhouse.py`, within 10 %), a filament solve
of the drawn spiral for series L (`odeline/models/filament.py`, within 5 % at 1, 5, 10 and
20 GHz) and series R (within 25 % at 10 GHz), and a 2-D field solve of the trace over the stack
for C per length (`odeline/models/field_c.py`, within 20 %). Cases that miss are listed in
`signoff/pending`. `python3 -m odeline.models.filament_report [CELL ...]` prints the filament R
and L beside the model's at 1, 5, 10 and 20 GHz for the library's spirals (all of them when you
name none).

The L correction is a least-squares fit, not a published formula: the Wheeler L times
c0 + c1 fill + c2 ln fill, where fill is (outer - inner) / (outer + inner) of the diameters,
fitted to the filament L of the drawable spirals of a grid at 1, 5, 10 and 20 GHz
(`models/spiral_l_grid.csv`, from LA to LB, leads included). The ladder's R-L pairs carry L of
their own at low frequency, so the model's core L is the fitted L less theirs, and its series L
at low frequency is the fitted L; `diameter_for` solves that L. The model refuses a size outside
the fit's range:

| size | least | greatest |
|---|---|---|
| w | 3 um | 8 um |
| s | 2.1 um | 3 um |
| d | 30 um | 130 um |
| turns | 2 | 5 |

The .lib carries the same range in its comments but does not refuse a size. When you change the
spiral cell or the kit's stack, solve the grid again with `python3 -m odeline.models.l_fit`
(about 7 minutes on one core), then `make models`.

The C between the terminals holds the underpass overlaps and the C between neighbouring rings.
inductor2 is a symmetric winding: ring j, counted from the outside, carries half-turns j and
2n+1-j, so neighbouring rings stand (n-j)/n of the spiral's voltage apart, and each gap counts
with that share squared along the octagon at its centre. The C per length between neighbouring
rings is a fit, not a published formula: eps0 (c0 + c1 t/s + c2 ln(1 + w/s)) over 2-D field
solves of the turns side by side (`models/turn_c_grid.csv`, `python3 -m odeline.models.turn_c
models/turn_c_grid.csv`, about a minute), over w 3 to 8 um, s 2.1 to 3 um and 2 to 5 turns, worst
residual 3.4 % (that command at 4e8c6fe). The Python model refuses a size outside that grid; the .lib cannot.

Magic can't extract an inductor, so each spiral cell is signed off on the project's own
extracted netlist (`make extract`): the `inductor2` instance with the measured w, s, d and
turns and `shunt=0`, the model's shunt network beside it as elements (each terminal's oxide C
to a node of the spiral's own, the substrate R and C from it to SUB, the C between the
terminals), and the R and C of the two leads. Add `--sub-short` to the command below to write
the grounded-top bound instead, each oxide C straight to SUB.

## Own extraction

`python3 -m odeline.extract CELL.gds SCHEMATIC.spice OUT.spice` writes a cell's extracted
netlist with the schematic's ports in its order. `make extract` runs it for every cell whose
entry in `signoff/primitives.toml` names an `extracted` netlist: the spirals, the two MOS
cells with ten and fourteen fingers, the mirrored pair and the one-unit cmim.

| part | what you get |
|---|---|
| MOS | one `sg13_lv_nmos` a gate finger, drawn w and l, ad, as, pd and ps from the diffusion beside it, `pre_layout=0`, the schematic device's other parameters (`rfmode=1`) |
| cmim | one `cap_cmim` a MIM polygon, drawn w and l, top plate first |
| rppd | one `rppd` a body (PolyRes under EXTBlock, SalBlock and pSD, as the kit's LVS deck reads it): w across the body, l between the GatPoly heads at its two ends, `m=1 b=0 postsim=1`, the ends and the substrate terminal (`sub!`) of the schematic's device; the heads, their contacts and the Metal1 plates are wire, so `postsim=1` leaves the contacts out of the model, as signoff writes Magic's rppd |
| spiral | as above, from the IND marker |
| R | each net's wire on each layer cut into rectangles at every vertex, none longer than 20 um; R from each centre to the shared edge, each via array's R over its count; each port a node at its label, joined by R to the centre of the rectangle under it; no R on the gate poly over the channel, where the gate terminal joins the poly beside it (the kit's `rfmode=1` model holds the gate's own R) |
| L | for each wire R, in `CELL.lines.csv` beside the netlist: the partial self-inductance of the two halves it spans plus their mutual partial inductance with every other section of the same run (joined sections of one net on one layer), each weighted by the ratio of the DC currents when the run carries 1 A between its two farthest terminals; the sections of a straight line add up to the whole line's partial L; a section carrying under a tenth of its run's largest current keeps its own partial L, and none takes more than its own partial L with all its mutual partial L |
| C | plate C to the nearest conductor below, else to the substrate; the fringe of each outer edge shared over bands beside it, out to 3.2 um and beyond, among what lies below there (a nearer band takes more), a neighbour on the same layer within 2 um taking what it covers and shadows; side-wall C to another net on the same layer within 2 um; none from the gate poly over the channel, which the device model holds |

The substrate is the net of a p+ tap, or a node held at ground where no tap lies. A device that
matches no schematic device is written as found with a warning, and so is a net that reaches a
single device pin and nothing else, as a cut wire leaves it ("an open?"). An rsil marker (RES) is
left out with a warning. PolyRes outside EXTBlock, SalBlock or pSD, PolyRes under nSD (rhigh), a
resistor marker over poly that holds no PolyRes, a bent body or one without a head at each end
stops the command with a message, as does a missing or garbled file. A `.param extract_digest`
card holds a 15-digit digest of the two input files, and the lines file's first line holds the
same digest. signoff refuses an inductor in an own extracted netlist, so the L travels in the
lines file and the block's benches put it back. Spirals list no section: their model holds their
L. A resistor under 1 milliohm joins its two nodes and its L is dropped with it.

### Blocks

A block is a top cell that places the library's cells, spirals among them, and wires them. Give
the command the block's schematic netlist as xschem writes it, the subckts of its cells below the
top one:

```
python3 -m odeline.extract asdfda.gds build/netlist/asdfda.spice build/extracted/asdfda.spice
```

The extraction finds each spiral by the IND marker in its cell's own shapes. It cuts every
marker's region and the spiral's own substrate taps out of the drawing and runs the rest (MOS, cmim, rppd and wires) flat, as for a
cell; each spiral's leads join that wire where its LA and LB labels lie, on the marker's edge.

| part of the output | what you get |
|---|---|
| spiral subckts | first in the file, one `.subckt CELL LA LB SUB` for each spiral cell the block places: the cell's own extraction line for line, without its digest card |
| block subckt | `.subckt BLOCK` with the ports of the schematic's top in its order and the digest card; `XM`, `XC` and `XR` lines as for a cell; `XL0`, `XL1`, ... one instance of its spiral subckt for each placed spiral, numbered from the lowest marker up and then from the left, its leads on nodes `XL0_LA`, `XL0_LB` and its SUB on the substrate; the wires' R and C |
| `BLOCK.lines.csv` | the L of the block's wire sections; the spirals list none |

For the matching, the schematic's top is flattened into devices named by their instance path
(`xcin/XC1`), each instance of a spiral cell kept whole (`xlg0`). A drawn device takes the
parameters of the schematic device of its model and size whose port-named pins agree, and a
spiral looks for an instance of its cell in the same way; either warns where it finds none. The
command compares no more of the circuit than that: signoff's match of the extraction against the
schematic judges the rest.

Draw the block so that the extraction can read it:

- Place each spiral as an instance of its library cell, turned or mirrored in steps of 90
  degrees.
- Join each lead on the stub that the cell draws outside its marker, on the lead's own layer
  (TopMetal1 for the library's spirals), and go up or down through vias outside the marker.
- Keep every shape of the block, wire, via or device, out of the markers.
- Wire on Metal1 to TopMetal2 with the kit's vias; Activ and GatPoly are read too, as in a cell.
- Label each port once, on the top cell's own metal (`Metal1.text` to `TopMetal2.text`); the labels
  inside the placed cells are not read.

| drawing fault | result |
|---|---|
| a lead whose net reaches no port, device or other lead | the command stops: "lead LA of spiral XL0 (CELL) joins nothing" |
| a shape of the block inside a marker | the command stops, naming the layer, the place and the spiral |
| a spiral cell without its LA and LB labels | the command stops |
| a wire cut between two devices | a warning for the net that reaches one device pin, and for the device that no longer matches the schematic; the netlist is written as drawn |

## Layout of the repository

| folder | holds |
|---|---|
| `odeline/` | the Python package: kit facts (`tech.py`), geometry, primitives, the cell library (`library.py`), bench figures, the analysis |
| `schematics/` | one xschem schematic per cell |
| `models/` | the generated inductor model and its substrate table |
| `benches/` | xschem testbenches of the sign-off benches, their post script `figures.py` and the block's line step `line_step.py` |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases` holds inputs the project wrote, `tests/fixtures` files from elsewhere |
| `doc/` | the design review's table |
| `docs/` | reports, and the second design review's calculations in `docs/review2/` |
| `build/` | everything generated (ignored by git) |

## Reports

- `docs/analysis.md`: the amplifier's gain equations against the reference paper and an ideal-element
  simulation, the devices at their bias, the power split, line values and fault predictions, with
  the run that made them. `make analysis` writes it again.
- `docs/primitives.md`: the primitive cells' figures after extraction over corners, with the run
  that made them.
- `docs/asdfda-design.md`: the amplifier on the schematic, its figures at every corner and the
  design study's attempts (`python3 docs/asdfda/study.py` runs them again).
- `doc/design_review.rst`: one row per design-review finding, with its severity, the fix, the
  test or run that covers it and that run's last result.
- `docs/review2/README.md`: the second design review's three cases, each checked by a short
  calculation, with their scripts beside it.
- `docs/ci-time.md`: the CI time per stage.
