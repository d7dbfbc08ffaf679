Design review
=============

This table gives you one row for each finding of the design review. Each row holds the case
that fails, its severity, what the project does about it (or why it does nothing), the test or
run that covers it, and that test's last result. A last result names the commit and the
command of the run. Where the test is not written yet, the row names the issue and build item
that will write it, and the last result reads *not yet covered*. Ids O, L and B are the first
round's findings (ordinary operation, limits and errors, budgets), R2 the second round's, F the
third round's and G the fourth round's.

Severity, from what each failing case states:

- *blocking*: sign-off cannot run, or cannot give a true verdict for a whole kind of cell, row
  or entry, or a binding row passes where it should fail.
- *major*: one figure, row or fault outcome moves enough to change its verdict.
- *minor*: the case costs run time or storage, or it has a ready workaround.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 23 21 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - last result
   * - O1
     - The kit's LVS deck reads a single-ended spiral with a TopMetal1 underpass as 2 turns
       whatever it has, and with a wrong d. A 4-turn choke then fails LVS, or passes with a
       schematic that copies wrong numbers into the model.
     - blocking
     - The spiral cell draws the kit's ``inductor2`` geometry: a symmetric octagon, one
       TopMetal2 ring per turn, TopMetal1 crossovers, both leads on one side. The drawing
       refuses sizes whose width the deck would misread.
     - Each spiral's LVS item in ``signoff run signoff/primitives.toml``.
     - Passed on the four spirals drawn at f2f5ed2 (``.ci/run``). The deck read w, s, d and
       the turns as drawn.
   * - O2
     - xschem writes the ``.subckt`` line commented out by default, so signoff finds no
       subcircuit and neither LVS nor spec can run on any cell.
     - blocking
     - ``make netlists`` runs xschem with ``set top_is_subckt 1`` into ``build/netlist``, and
       a test holds each netlist's ``.subckt`` ports to the cell's configured order.
     - ``tests/test_netlists.py::test_subckt_ports_as_configured`` on every cell,
       ``tests/test_asdfda_netlist.py::test_ports_in_the_configured_order`` on the block.
     - Passed on every cell and on the block (ports IN OUT VDD VSS IBIAS_AS IBIAS_DF) at
       fb45960 (``.ci/run``, stage test).
   * - O3
     - Shorting C_C also ties the dual-feed gates to the drain lines' DC level, VDD. A
       dual-feed device then draws 21 mA with 40 % more gm while the gate line's cut-off
       moves only from about 70 to 62 GHz, so S21 at 15 GHz likely rises and an S21 entry
       alone misses the fault.
     - major
     - Two fault entries share one patch, ``cc_shorted_s21`` on the stated claim and
       ``cc_shorted_power`` on pdc_mw, and the analysis predicts both first. A miss stays
       listed.
     - *AS-DFDA analysis*, section *Fault predictions* (``make analysis``). Entries
       ``cc_shorted_s21`` and ``cc_shorted_power`` of ``signoff/asdfda.toml``, patch
       ``tests/faults/cc_shorted.patch``.
     - At 957ce1d (``signoff run signoff/asdfda.toml``), as predicted: cc_shorted_s21 misses
       (least S21 rises to 11.45 dB) and is a listed miss, and cc_shorted_power catches the
       short (54.2 to 72.0 mW against 45).
   * - O4
     - The Verilog-A view holds its fitted coefficients at full precision. Another CPU or
       numerics library changes their last digits, and the exact ``[[rebuilt]]`` check fails.
     - major
     - ``[[rebuilt]]`` will cover the symbol and the LEF only. The Verilog-A model will be held
       by its own test against a fresh ``.sp`` run, within 0.5 dB over 3-22 GHz.
     - The Verilog-A view's own test, to be written by a later issue of the block's views.
     - Not yet covered.
   * - O5
     - Opening one via of a drain-line array leaves the net connected through the others, so
       LVS passes and the fault is not caught.
     - major
     - The patch will remove every via at one level of one named dual-feed drain connection,
       and the layout will draw its via arrays at every level.
     - Fault entry ``drain_via_opened``, which must fail lvs, from *The planted faults on the
       laid-out block*. The layout draws each dual-feed drain connection with full arrays at
       Via2, Via3, Via4 and TopVia1 along the drain strap and TopVia2 onto the slab
       (``odeline/blocks/asdfda_layout.py``, ``draw_dual_feed``).
     - The arrays are drawn and pass DRC and LVS; the fault is not planted yet (pending row
       ``fault:drain_via_opened``).
   * - L1
     - The kit's ``sg13_lv_nmos`` defaults to rfmode=0, with no gate resistance and 20-24 %
       less gate C (a dual-feed device's Re(Zin) 1.9 against 15.8 ohm, Cgg 73 against
       91 fF). Analysis and simulation share the missing loss, so the band-edge rows pass
       optimistically.
     - blocking
     - Gain devices carry rfmode=1 in schematics, analysis decks and benches, and the
       analysis takes the gate resistance from the rfmode=1 model.
     - ``tests/test_netlists.py::test_gain_devices_carry_rfmode`` on every cell,
       ``tests/test_asdfda_netlist.py::test_every_gain_device_carries_rfmode`` on the block's
       whole netlist.
     - Passed on every cell and on the block's M1-M6 and references at fb45960 (``.ci/run``,
       stage test).
   * - L2
     - As O3, seen from the limits: the C_C short moves the bias, not the cut-off.
     - major
     - As O3.
     - The entries of O3.
     - At 957ce1d (``signoff run signoff/asdfda.toml``), as O3: the power row catches the
       short, the S21 row does not.
   * - L3
     - As O5, seen from the own extractor's via model (resistance per via over the count):
       the net stays connected, so the fault is not caught.
     - major
     - As O5.
     - As O5.
     - As O5: the arrays are drawn, the fault is not planted yet.
   * - L4
     - No fault entry rebuilt what its patch touched. signoff copies the project with its
       build, so the faults simulate the clean netlist, lvs reads the clean GDS, and every
       fault goes uncaught.
     - blocking
     - Each fault entry rebuilds what its patch touches (``build = "make netlists benches"``
       while the block is judged on the schematic, since the bench decks carry copies of the
       block's cells), and a test shows that each patch changes the
       rebuilt netlist.
     - ``build`` of each entry in ``signoff/asdfda.toml``. ``tests/test_faults.py`` holds
       that each patch applies and changes the rebuilt netlist.
     - Passed at 957ce1d (``.ci/run``, stage test). The layout entries wait for the block's
       layout.
   * - L5
     - Amplitude and phase imbalance cannot share one fault entry, since signoff takes one
       row per entry. A Lint scaled by 1.5 adds about 1.1 ps, near 6 deg at 15 GHz before
       the dual-feed gate line evens the sides, and little amplitude difference, so the
       amplitude entry probably misses.
     - major
     - Two entries share one patch, ``lint_scaled_amp`` and ``lint_scaled_phase``, and the
       analysis predicts both. Whichever misses is listed, and the fault is never enlarged.
     - *AS-DFDA analysis*, section *Fault predictions*. Entries ``lint_scaled_amp`` and
       ``lint_scaled_phase``, patch ``tests/faults/lint_scaled.patch`` (one Lint drawn at
       0.78 nH).
     - At 957ce1d (``signoff run signoff/asdfda.toml``): the amplitude entry catches
       (0.96 dB at mean + 3 sigma against 0.5), the phase entry misses (2.8 deg against 5)
       and is a listed miss.
   * - B1
     - P1dB as a plain sweep takes 5 corners, 3 frequencies and 16 powers, 240 transients of
       about 20 ns (the dual-feed gate bias settles through a large rppd behind 0.5 pF). That
       is about 32 CPU-minutes on a small probe netlist and about 30 GB of saved vectors.
     - minor
     - The bench bisects on input power with alterparam in one ngspice run per corner, 6
       transients a frequency, settles for twice the slowest bias time constant and saves
       v(out) only.
     - ``benches/tb_p1db.sch``, its time in
       `CI time per stage <../docs/ci-time.md>`__.
     - At 413ce26 (``.ci/run``): about 145 s and 268 KB a corner. The block's spec stage
       162 s on 8 cores, 452 s on 2.
   * - B2
     - At the paper's bias the six gain devices draw 37.5 mA (45 mW) at VGS 0.875 V. With a
       1:10 reference (3.3 mW) and the mirror's 6 % Vds error the block draws about 51 mW
       and fails pdc_mw at every corner and sample.
     - major
     - The power is split before layout: gain devices at most 38 mW at typical with the
       mirror error, references at most 1 mW, 5 % margin at the fast corner and over
       mismatch. The slow-corner gain is estimated again at those gm values.
     - *AS-DFDA analysis*, section *Power split* (``make analysis``), its limits held by
       ``tests/test_analysis_device.py``. The mirrors' row mirror_layout_error_pct (bench
       mirror of ``signoff/primitives.toml``) and the block's pdc_mw rows.
     - Split at 21a0cfb (``make analysis``): gain devices 37.96 mW at tt with the 8.4 %
       mirror error, references 0.69 mW, worst total 39.45 mW at ff against 42.75 mW. Drawn
       mirrors at 835b0ae (``.ci/run``) within 0.35 to 0.43 % of the bare mirror. The block
       on the schematic at fb45960 (``signoff run signoff/asdfda.toml``): pdc_mw 37.10 to
       38.49 mW over the five corners, at most 39.10 mW over 40 samples, against 45 mW.
   * - B3
     - The inductors alone, with the kit-style IND and no-fill markers, take 0.55-0.78 mm2 at
       the paper's values, and mirrored parallel halves of the on-axis choke would double
       that. The 0.6 mm2 area row is lost before any device is placed.
     - major
     - No parallel halves: the on-axis spirals are symmetric ``inductor2`` spirals with
       declared crossover exceptions. The floorplan will be drawn first with every marker
       footprint counted, and the area printed from the first floorplan on.
     - ``make floorplan`` (``odeline/blocks/asdfda_floorplan.py``) places every instance as its
       whole footprint, a spiral's marker box included, checks the gaps and the wiring channels
       and prints the area; ``tests/test_floorplan.py``. The layout follows it, and signoff
       prints ``asdfda.area_um2``.
     - Floorplan 1.144 mm2 (``make floorplan``), drawn block 1.195 mm2 (``signoff run
       signoff/asdfda.toml`` at 50a819c), against the 0.6 mm2 stretch row: the spirals' marker
       boxes alone take 0.45 mm2. Missed, printed, as a stretch row.
   * - B4
     - Block DRC, LVS, Magic extraction for the C check, Magic resistance extraction for an
       unused RC netlist, and faults that extract again and rerun 40 samples pile up
       serially on 2 cores with no time budget.
     - minor
     - The block will take C only from Magic, since the own extractor supplies R. ``.ci/run``
       prints each stage's time, and the serial path is budgeted at most 50 minutes on
       2 cores.
     - `CI time per stage <../docs/ci-time.md>`__, printed by ``.ci/run`` on every run.
     - At 413ce26 (``CI=true HOME=$(mktemp -d) bash .ci/run``, and under
       ``taskset -c 0,1``): whole CI 331 s on 8 cores, 630 s on 2. The block's layout
       stages are not built yet.
   * - R2-1
     - The extracted netlist holds R and C only. A 200 um TopMetal2 route (about 0.8 nH/mm,
       15-17 ohm at 15 GHz) is simulated as 0.2-0.4 ohm and a shared source return
       degenerates the gain devices unseen, so S21 and S22, with about 1 dB of margin, can
       pass at sign-off and miss on silicon.
     - blocking
     - Each wire section gets a series L from its drawn halves, written to
       ``CELL.lines.csv`` beside the RC netlist. The block's four benches are command
       benches (``benches/line_step.py``) that put each listed section's L in series with
       its R, so every figure judged on an extraction carries it. The block has no layout
       yet, so today its figures are the schematic's.
     - ``tests/test_line_s21.py``: S21 at 15 GHz of the 200 um TopMetal2 test line between
       50 ohm ports, extracted and simulated with and without its L, against a hand ladder
       of ten pi sections (sheet R, Greenhouse's bar L, Sakurai and Tamaru's C), within
       0.1 dB and 1 deg; the same test shows that L doubled or halved, R and X swapped,
       or no L each fall outside that tolerance.
     - Passed at 3d0f938 (``make test``): -0.0698 dB, -11.59 deg with L against the hand
       ladder's -0.0684 dB, -11.71 deg; -0.0344 dB, -2.85 deg without L against -0.0352 dB,
       -2.95 deg. Case held at 0aa165c and again at 52eaef7
       (``python3 docs/review2/case1_line_inductance.py``), in
       `Second design review: three cases <../docs/review2/README.md>`__.
   * - R2-2
     - The inductor model took R at DC and C from the trace area only. It gave Q about 37 at
       10 GHz instead of about 11, and put a 3.5 nH choke's self-resonance at 17 GHz instead
       of 8-12 GHz.
     - major
     - ``models/inductor2.lib`` carries an R-L ladder for four-face skin loss and inner-turn
       crowding, fringe C in the microstrip effective permittivity and underpass C. Its R,
       C and Q are compared at 10 GHz with a filament solve and a 2-D field solve.
     - ``tests/test_model_second_calculations.py``, with the listed misses
       ``miss:model_srf_over_field``, ``miss:model_choke_q_over_field`` and
       ``miss:model_turn_c``.
     - At a56821e (``.ci/run``): R within 8 to 20 % of the filaments, C 14 % under the
       field, Q within 3 % on the line spirals, self-resonance 46 to 88 % over the solves,
       a listed miss, and on a grounded substrate the choke resonates at 11.6 GHz, in band.
       Case held
       at 0aa165c and 52eaef7 (``python3 docs/review2/case2_inductor_model.py``), in
       `Second design review: three cases <../docs/review2/README.md>`__.
   * - R2-3
     - C between nets on different layers is extracted as C to ground. A 60 um2
       Metal1/Metal2 crossing is 4.4 fF of gate-drain feedback lost on a dual-feed device
       whose Cgd is 28 fF, which moves K, S21 and S22.
     - major
     - The own extractor writes overlap C between nets on different layers and shares each
       edge's fringe over bands beside it among what lies below, a nearer conductor
       shielding a farther one and the substrate.
     - ``tests/test_extract_second.py``: one MOS cell's gate-to-drain C against Magic's
       (a factor of 1.5 allowed) and each net's total C of the mirrored pair against
       Magic's (30 %).
     - Passed at bfdf49d (``make test``): nmos_f14 gate to drain 1.83 against Magic's
       1.63 fF; the pair's net totals 8 to 20 % over Magic's. Case held at 0aa165c and
       52eaef7 (``python3 docs/review2/case3_crossing_capacitance.py``), in
       `Second design review: three cases <../docs/review2/README.md>`__.
   * - F1
     - The bench step that adds the lines' L looks for the extractor's first-line comment,
       which signoff drops when it rewrites the netlist. Every run then looks like a
       schematic run: no L goes in at any corner or sample, the missing-lines failure never
       fires, and tests on the raw file still pass.
     - blocking
     - The extraction carries a ``.param extract_digest`` card inside the ``.subckt``, which
       signoff keeps, and the lines file holds the same digest in its first line. The step
       keys on that card, never on a comment, and stops when the lines file is missing,
       holds another digest, is garbled or names an R that is not there.
     - ``tests/test_lines.py``: the split of ``tests/fixtures/signoff_cmim_w18p2_l18p2_r1_c1.spice``,
       the one-unit cmim's extraction copied from a ``signoff sim`` command bench's
       ``$SIGNOFF_NETLIST`` (signoff's comments, no generator line); a digest in a comment is
       no card. ``tests/test_line_step.py``: the step started as signoff starts it, on the
       block's schematic (nothing inserted, said in its output), on the block with that cmim
       extraction in place (its two sections get their L), and with the lines file missing
       or stale (exit 1, the file named).
     - Passed at 3d0f938 (``make test``).
   * - F2
     - Each section gets only its partial self-L, so a line's L falls with its section
       count. A 200 um TopMetal2 line 8 um wide is 164 pH whole, 110 pH in 4 sections and
       77 pH in 10, so the drain lines lose half to three quarters of their L.
     - major
     - Each section's L is its own partial L plus its mutual partial L with every other
       section of its run, weighted by the ratio of their DC currents when the run carries
       1 A between its two farthest terminals. Sections of one straight bar then add up
       exactly to the bar's partial L.
     - ``tests/test_lines.py``: the 200 um, 8 um TopMetal2 line in 1, 4 and 10 sections
       against Greenhouse's bar formula (1 %), four sections taken alone against the line
       (under 0.75 of it), and the matrix against the pairwise Greenhouse code on 24 random
       segments. The extracted test line's eleven sections add up to 163.1 pH against the
       bar formula's 163.5 pH over its 199 um between the labels.
     - Passed at 3d0f938 (``make test``).
   * - F3
     - signoff counts only the C elements of an own extraction against Magic's wiring C,
       and Magic sees a spiral as wire (about 0.15 pF for a 3.5 nH choke). The extraction is
       then refused, or, with the spiral's C added to pass, the model's own C is counted
       twice and the chokes' self-resonance falls by sqrt(2).
     - blocking
     - The spiral extraction writes the spiral's shunt network as C and R elements beside
       an ``inductor2`` instance with ``shunt=0``, which drops the model's own.
     - ``tests/test_spiral_netlist.py::test_netlist_drops_the_model_shunt_and_carries_it_as_elements``
       on the choke. ``tests/test_inductor_model.py::test_shunt_off_plus_shunt_elements_matches_shunt_on``
       holds the split form to the full model (Y11 and Y21 within 0.1 % at 1-20 GHz, one
       spiral).
     - Passed at 1221113
       (``python3 -m pytest tests/test_spiral_netlist.py tests/test_inductor_model.py``).
   * - F4
     - Devices carried over from the schematic keep pre_layout=1, the model's own wiring
       estimate, and the extraction adds the wiring C again: about 32 fF of Cgg per
       dual-feed device counted twice.
     - major
     - The own extractor writes ``pre_layout=0`` on every MOS line and leaves the gate poly
       over the channel out of its R and C, which the kit's ``rfmode=1`` model holds. The rppd
       cells stay on Magic's extraction, which writes ``postsim=1``; the own extractor, which
       takes rppd bodies for the block, writes it too.
     - ``tests/test_extract.py::test_extraction_runs_in_ngspice_and_every_mos_has_pre_layout_0`` and the gate-poly
       test of the same file; the fT row ``mos_ft_ratio_min`` on the own extraction in
       ``signoff run signoff/primitives.toml``.
     - Passed at bfdf49d (``make test``; ``signoff run signoff/primitives.toml``:
       mos_ft_ratio_min 0.898 to 0.907 on the own extraction against 0.933 on Magic's).
   * - F5
     - The lvs fault entries build the extraction, which stops on the patched block, so the
       catch is lost. A Lint patch to the half that is mirrored scales both sides, and the
       imbalance entries miss for the wrong reason.
     - major
     - The own extractor writes what it finds and says so on stderr when a device or net
       matches nothing in the schematic, leaving the judgement to signoff's LVS. The Lint
       patch replaces the right-hand instance ``xlir1`` only. The lvs fault entries wait for
       the block's layout.
     - ``tests/test_extract.py`` (a device the schematic does not hold still writes a
       netlist); ``tests/test_faults.py::test_lint_patch_changes_the_right_hand_instance_only``;
       the entry ``lint_scaled_amp``. The lvs entries with the block's layout faults.
     - Passed at bfdf49d (``make test``). At d3389c9 (``signoff run signoff/asdfda.toml``)
       the amplitude entry catches the one-sided Lint (1.04 dB). The lvs entries are not yet
       covered.
   * - G1
     - The build's virtual environment is not on the PATH that signoff passes on, so each
       bench's ``post = "python3 ..."`` and each command bench import skrf from the
       machine's Python. On a fresh machine that Python has no scipy, scikit-rf or
       scikit-fem, no row runs and the verdict is SIGNOFF FAIL, and a machine with a
       system-wide install hides it.
     - blocking
     - ``make setup`` makes a virtual environment in ``build/venv`` and installs the package
       there, and the Makefile and ``.ci/run`` put its bin first on PATH before any signoff
       call. ``.ci/run`` prints which ``python3`` signoff will start and stops unless it is
       ``build/venv/bin/python3``.
     - The clean-clone ``.ci/run`` on this machine, whose own Python has no scipy,
       scikit-rf or scikit-fem; ``tests/test_make_kit.py`` holds the Makefile's PATH.
     - Passed at db8fdaf (``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone,
       under ``taskset -c 0,1``): signoff started ``build/venv/bin/python3`` of the clone,
       every bench's post script ran, SIGNOFF OPEN with listed rows only, 987 s. The machine's
       own ``python3`` still has no odeline, scipy, scikit-rf or scikit-fem after it.
   * - G2
     - With the substrate bound held only as a parameter of the model's shunt, which the
       extraction drops for C elements, both bounds print the same extracted figures and the
       -0.25 dB S22 miss at the shorted bound disappears without a word. C elements alone
       are also wrong at the derived bound, since 2 S/m silicon relaxes near 3 GHz, inside
       the band.
     - blocking
     - The spiral extraction writes the whole shunt network (each terminal's oxide C to a
       node of the spiral's own, the substrate R and C from there, the turn C across the
       terminals) and takes the bound as its own option (``--sub-short``); the model takes it
       as ``sub_short=1``. The block's shorted-bound stage and its own extraction are still to
       come.
     - ``tests/test_spiral_netlist.py::test_split_form_equals_the_full_model_in_python`` and
       ``::test_split_form_equals_the_full_model_in_ngspice`` at both bounds. For the block,
       to be written by *Own extractor, part 1: devices, connectivity, R and C of every net
       from klayout.db*, build item 3. The block on the schematic: ``make bounds``, a stage of
       ``.ci/run``.
     - Spirals passed at 7a1f607 (``make test``): the split form within 2e-5 of the full
       model at both bounds. The block on the schematic at c3bd8bb (``make bounds``): every
       binding row met at both bounds, least S21 9.37 dB derived and 8.69 dB shorted. The
       block's own extraction is not yet covered.
   * - G3
     - A hex digest in a ``.param`` card stops ngspice-45 ("Undefined parameter", fatal)
       unless every character happens to be a decimal digit, about 0.4 % of digests. Nearly
       every extraction would void every corner and sample of the command benches, while
       the Python-side tests pass.
     - blocking
     - The extraction's digest is a decimal number of 15 digits in a ``.param extract_digest``
       card inside the ``.subckt``.
     - ``tests/test_extract.py``: the digest holds at most 15 decimal digits and changes with
       the GDS, and an extracted netlist with its card runs through ngspice with the kit's
       ``.spiceinit``.
     - Passed at bfdf49d (``make test``). The bench step that keys on the card waits for
       *Own extractor, part 2: the lines' inductance and the bench step that puts it back*,
       build item 2.
   * - G4
     - Once the layout is configured, signoff judges each row on the extraction only, and
       the twelve pending rows that say the block has no layout yet still cover them. An
       extracted S22 of -5.9 dB fails its item, the run ends SIGNOFF OPEN and CI is green
       under a reason that is no longer true.
     - blocking
     - The change that configures the layout will remove every "no layout yet" pending row.
       A row that then misses is listed again with its extracted figure and cause.
     - ``tests/test_pending_rows.py`` (``odeline/checks/pending.py``): fails when
       ``signoff/asdfda.toml`` gives the block a layout and a row of the block in
       ``signoff/pending`` still says it has none; cases of a stale row, the same rows without a
       layout, a cell's own layout, garbled and missing inputs.
     - Passed in ``make test`` with the layout configured; the rows that miss on the extraction
       are listed again with their figures.
   * - G5
     - A series-L correction fitted on the drawn sizes only (w 4-8 um, s 2.1 um,
       d 32-104 um, 2 or 4 turns) refuses the choke the re-centring needs. Holding 3.5 nH
       after the correction takes d of about 114-120 um at 4 turns, and a narrower trace,
       the first lever against the in-band resonance, is refused too.
     - blocking
     - The correction is fitted to filament solves over a grid of w 3-8 um, s 2.1-3 um,
       d 30-130 um and 2-5 turns (``models/spiral_l_grid.csv``, 97 drawable sizes solved), and
       the model refuses sizes outside it. With the fit the choke holds 3.5 nH at d 108.02 um.
     - ``tests/test_l_fit.py``: the table against fresh solves, the series L of every drawn
       spiral within 5 % of the filament solve at 1, 5, 10 and 20 GHz, a size just outside
       the range refused in each of w, s, d and turns.
     - Passed at 7a1f607 (``make test``). The low-frequency L stands 1.6 to 3.7 % over the
       filament solve, a listed miss (``miss:model_low_frequency_l``).
   * - H1
     - A fault patch that joins two labelled nets with a wire stops xschem ("Net shorted", exit
       10), so the build fails and signoff counts no catch.
     - major
     - A patch that joins nets removes or renames the second label; the shorted C_C patch wires
       an unlabelled tap to DFG_L.
     - ``tests/test_faults.py``: each patch applies, xschem netlists the patched block and the
       netlist differs. The layout patches come with *The planted faults on the laid-out block*.
     - Passed at 1ea4ede (``.ci/run``).
   * - H2
     - inductor2 is a symmetric winding, so neighbouring rings stand (n-j)/n of the voltage apart;
       a turn-share weighting makes a 4-turn choke's turn C 4.7 times too small and hides a
       resonance near 14 GHz.
     - blocking
     - The model, the spiral extraction and the reference network weight each ring pair by its
       squared share of the winding's voltage, with a fitted C per length between neighbouring
       rings. Each choke is now two 1.5 nH spirals in series.
     - ``tests/test_turn_c.py`` (a 4-turn field solve with each ring at its winding potential,
       20 %; the 2- and 4-turn weights; the ring order), ``tests/test_model_second_calculations.py``
       (self-resonance within 10 % at both bounds), ``tests/test_chokes.py``.
     - Rings at their potentials 75.98 against the model's 75.48 pF/m; every spiral's
       self-resonance within 10 % at both bounds; the chokes at 20.3 and 15.8 GHz, under 22.5 GHz,
       a listed miss.
   * - H3
     - A mended hot crossing kept as a corner joins s21_min_db and leaves the S21 faults nothing
       to turn.
     - major
     - Each crossing is kept as its own project row with ``at`` for temperature and supply.
     - To be written by *The crossings run*.
     - Not yet covered.
   * - H4
     - The behavioural model's testbench set beside the schematic shows the layout's cost as
       model error.
     - minor
     - The transistor side runs on the deck that the line step writes from the extraction.
     - To be written by *Hand-over views and the datasheet*.
     - Not yet covered.
