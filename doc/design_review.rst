Second design review of the plan: three cases
=============================================

Three cases were filed against the plan ("odeline-cells: architecture"), after the first
review ("Design review of the plan, round 1"). Each was checked by the shortest closed-form
calculation that shows it, from the kit's stack file (typical ITF: thicknesses, ER and RPSQ
read at run time, D5) and, for case 3, one ngspice run of the kit's MOS model and the Magic
extraction of one drawn MOS cell. None of the parts concerned exists yet: the own extractor
(section 7), the inductor model (section 6), the spiral primitive and the block. So no case
was shown on a drawn or extracted block; each was checked against the plan's text, and the
rule it yields is written below for the part that will carry it.

The scripts were committed at ``0aa165c`` and run there, from the repository's root::

    python3 doc/review2/case1_line_inductance.py
    python3 doc/review2/case2_inductor_model.py
    python3 doc/review2/case3_crossing_capacitance.py   # after the two commands below
    python3 -m odeline.library build/gds
    signoff extract signoff/primitives.toml nmos_f14_w1p25_l0p13_m3

Not run: any field solve, any extraction of a line or spiral, any simulation of the amplifier
or of a line with and without L, and so no S21 or S22 figure; the effect on the binding rows
that the cases state is not recomputed here.

Stack values used (read from the ITF file by ``doc/review2/stack.py``): TopMetal2 bottom
11.63 um above the substrate, 3.0 um thick, 11 mohm/sq; series ER of the oxide below it 4.18;
Metal1 top to Metal2 bottom 0.50 um, Metal2 top to Metal3 bottom 0.54 um, ER 4.1.


R2-1. The extracted netlist has no line inductance
--------------------------------------------------

Case. D17 and D18 emit kit devices, ``inductor2`` instances, R and C only. An RC pi ladder
has no sqrt(L*C) delay; a 200 um route from a DF drain to the combiner has about 0.16 nH
(15 ohm at 15 GHz) that the netlist shows as a fraction of an ohm, and a shared 50 um
source return (40 pH, 3.8 ohm) degenerates the gain devices unseen.

Calculation. Partial self-inductance of a straight rectangular bar (Greenhouse, "Design of
Planar Rectangular Microelectronic Inductors", the straight-segment term that D15's sum uses;
return at infinity), and the inductance per length of a microstrip with the substrate as a
perfect ground (Hammerstad, "Equations for Microstrip Circuit Design"; the nearest return
the stack offers, so a lower bound).

================================  ==========  ==========  ==========
200 um line                       TopMetal2   TopMetal2   Metal3
                                  w 5 um      w 10 um     w 5 um
================================  ==========  ==========  ==========
L, bar (nH/mm)                    0.885       0.790       0.960
L, microstrip (nH/mm)             0.586       0.451       0.353
X at 15 GHz, bar (ohm)            16.7        14.9        18.1
X at 15 GHz, microstrip (ohm)     11.0        8.5         6.7
R from RPSQ (ohm)                 0.44        0.22        3.52
X / R, bar                        38          68          5.1
================================  ==========  ==========  ==========

A 50 um return: 28 pH (Metal1, w 10 um) to 34 pH (Metal3, w 5 um), 2.7 to 3.2 ohm at 15 GHz,
against 0.55 to 0.88 ohm of sheet resistance.

Result: held for the plan. The case's 0.8 nH/mm and 15 ohm are reproduced; its 40 pH return
is a little high (28 to 34 pH here), which does not change the finding. On TopMetal2 a
route's reactance at the band edge is 20 to 70 times the R that D17 emits.

Rule for the own extractor (section 7). Every pi section of every signal, supply and ground
line carries a series L from its drawn segments by the segment code of D15 (Greenhouse
partial self-inductance), with mutual coupling between parallel segments of a line and its
return within a set distance, so that a loop is not counted as two free wires. D18's check
at one point adds the L of a straight TopMetal2 line against the Greenhouse closed form.
Whether signoff's match of an own ``extracted`` netlist accepts L and K elements is not
shown by its help; the pending row ``extract:rc:line_inductance`` says so, and if a run shows
that signoff refuses them, a row whose reason starts with 'tool:' takes its place.


R2-2. The inductor model leaves out most of the loss and capacitance
--------------------------------------------------------------------

Case. D14 takes R at DC and C from trace area only. For w 8, s 2.1, d 40 um, 2 turns it gives
0.31 nH and about Q 37 at 10 GHz, where the reference simulation of R5 assumed Q 12; an
isolated 8 um trace has about 90 aF/um with fringe against about 26 aF/um from area, so the
3.5 nH chokes resonate much lower than simulated.

Calculation. Modified Wheeler (Mohan et al., "Simple Accurate Expressions for Planar Spiral
Inductances", octagonal K1 = 2.25, K2 = 3.55); TopMetal2 trace along the centre of one
octagon per turn; skin effect on one face (Yue and Wong, "Physical Modeling of Spiral
Inductors on Silicon", R = rho l / (w delta (1 - exp(-t/delta))), rho = RPSQ t); one line
over a plane with fringe (Sakurai and Tamaru, "Simple Formulas for Two- and
Three-Dimensional Capacitances", single-line formula; its stated range starts at t/h = 0.3,
here t/h = 0.26, and it assumes one dielectric, here the series ER of the stack below).

- Spiral w 8, s 2.1, d 40 um, 2 turns: L = 0.312 nH; trace 385 um, 48.1 squares;
  R at DC 0.53 ohm, Q at 10 GHz 37.0; skin depth at 10 GHz 0.91 um against 3.0 um of
  TopMetal2; R with skin effect 1.81 ohm, Q 10.9. Proximity effect is not computed and
  lowers Q further.
- C per um of 8 um trace: area only 25.4 aF/um; area and fringe 105.9 aF/um (4.2 times);
  plate between neighbouring turns at s 2.1 um 52.8 aF/um.
- A 3.5 nH choke of the same trace, 4 turns: d = 110 um, trace 1966 um. C to substrate and
  self-resonance with D14's C/2 across L: area only 50 fF, 17.0 GHz; with fringe, the
  whole winding as one plate 106 fF, 11.7 GHz; every turn fringed as if alone 208 fF,
  8.3 GHz. Turn-to-turn and crossover C are not in these figures and lower them further.

Result: held for the plan. D14 gives a Q three times R5's assumption at 10 GHz and puts the
choke's self-resonance above the band (17 GHz), where fringe alone brings it inside the
3-15 GHz band (8.3 to 11.7 GHz).

Rule for the inductor model (section 6, issue "TopMetal2 spiral inductor"). The model
carries an R-L ladder for skin and proximity loss, fringe C to the substrate and
turn-to-turn C besides the area C; its Q and self-resonance are compared at one point with
an independent calculation, as D15 compares its L. Trace width, spacing and turns of the
chokes are chosen against this self-resonance as well as Q and area (D22).


R2-3. Capacitance between nets on different layers becomes C to ground
----------------------------------------------------------------------

Case. D17 extracts C to the substrate and coupling only between nets on the same layer. A
drain strap crossing a gate strap on the next metal (60 um2, 0.54 um of oxide, about 4 fF)
is extracted as C to ground, against a DF device's own Cgd of about 15 fF: a quarter more
feedback, lowering K and changing S21 and S22. Lines over grounded metal are too light, since
their height is taken to the substrate. Neither the half-of-Magic check nor D18's line cell
need catch it.

Calculation. Parallel plate over the overlap only (fringe adds to it); the DF device's Cgd
from one ngspice AC run at 1 GHz of ``sg13_lv_nmos`` w 17.5 um, 14 fingers, m 3, L 0.13 um,
rfmode 1, typical corner, VGS 0.875 V (the paper's bias, first review B2), VDS 1.2 V;
Magic's D-G wiring capacitance of the drawn DF cell ``nmos_f14_w1p25_l0p13_m3``.

- 60 um2 overlap: Metal1 under Metal2 (0.50 um) 4.36 fF; Metal2 under Metal3 (0.54 um, the
  case's gap) 4.03 fF.
- DF device Cgd from the kit model: 28.2 fF, not 15 fF. The Metal1/Metal2 crossing adds
  15.4 % to the feedback C, not a quarter.
- Plate C of a line over a grounded Metal1 against the same line over the substrate:
  TopMetal2 1.17 times, Metal3 2.10 times.
- Magic, drawn DF cell: 1.633 fF between D and G. In this cell the Metal2 drain bar lies over
  the row and the Metal1 gate strap below it, so they do not cross; the 1.6 fF is drain
  metal to gate poly and its fringe, which coupling on one layer only would also miss.

Result: held for the plan, at a smaller size than stated: 15 % more gate-drain feedback for
60 um2 of crossing, and a line over lower metal up to twice the plate C that the plan
computes.

Rule for the own extractor (section 7). Overlap and fringe C are emitted between nets on
different layers, and a lower metal shields the substrate: C to the substrate only where no
lower conductor lies beneath. The gate-to-drain C of one drawn MOS cell
(``nmos_f14_w1p25_l0p13_m3``, Magic 1.633 fF) is compared with Magic's in a test with a
stated tolerance, and the line cell of D18 includes a crossing of two nets on adjacent
metals.
