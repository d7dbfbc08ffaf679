# CI time per stage

Measured on this machine from a clean clone with an empty HOME, at commit 413ce26:
`CI=true HOME=$(mktemp -d) bash .ci/run` (8 cores), and the same under `taskset -c 0,1` (2 cores).
The signoff rows are the group times that `signoff run` prints; its groups run side by side, so
they add up to more than the whole.

| stage | seconds, 8 cores | seconds, 2 cores |
|---|---|---|
| install (pip install -e .[test], tools present; before the build's own environment) | 6 | 6 |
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

## At 434567f

Measured from a clean clone with an empty HOME at 434567f, `CI=true HOME=$(mktemp -d) bash
.ci/run` on 8 cores, while two other processes ran on the machine; the 2-core column was not
measured again at this commit.

| stage | seconds, 8 cores |
|---|---|
| install (the build's own environment in `build/venv`, its Python packages from PyPI) | 30 |
| build (xschem netlists and testbench decks, GDS of 20 cells, the spirals' own extraction) | 6 |
| analysis | 13 |
| test (ring check, 1080 pytest cases and 25 expected failures) | 254 |
| acceptance | 2 |
| bounds (`make bounds`: sp and split at five corners, both substrate bounds) | 5 |
| signoff primitives, whole | 19 |
| asdfda: spec on the schematic | 284 |
| asdfda: faults (five entries on the schematic) | 37 |
| signoff asdfda, whole | 322 |
| datasheet ind | 4 |
| CI whole | 655 |

The test stage grew with the spiral model's solves: the filament fit's tests, the lossy field
solve's tests and the model's reference networks (`tests/test_l_fit.py`,
`tests/test_substrate.py`, `tests/test_model_second_calculations.py`).

## At c5018a9 and cab8d27, with the own extractor

Measured from clean clones with an empty HOME: `CI=true HOME=$(mktemp -d) bash .ci/run` at
c5018a9 on 8 cores, and at cab8d27 (documents only since) under `taskset -c 0,1` on 2 cores,
with nothing else running.

| stage | seconds, 8 cores | seconds, 2 cores |
|---|---|---|
| install | 37 | 31 |
| build (netlists, testbench decks, 20 layouts, the own extraction of ten cells) | 36 | 31 |
| analysis | 12 | 12 |
| test (ring check, 1163 pytest cases and 24 expected failures) | 244 | 246 |
| acceptance | 2 | 2 |
| bounds | 5 | 10 |
| primitives: drc / lvs / pex / spec | 17 / 19 / 13 / 16 | 29 / 47 / 38 / 53 |
| signoff primitives, whole | 20 | 54 |
| asdfda: spec on the schematic / faults | 284 / 45 | 724 / 57 |
| signoff asdfda, whole | 330 | 783 |
| datasheet ind | 5 | 6 |
| CI whole | 691 | 1175 |

The own extraction adds about 30 s to the build stage; the block's own extraction, DRC and LVS
are not built yet and so not measured.

## At 3e86b92, the block's benches through the line step

Measured from a clean clone with an empty HOME at 3e86b92, `CI=true HOME=$(mktemp -d) bash
.ci/run` on 8 cores, while three other builds and tests ran on the machine; the 2-core column was
not measured at this commit.

| stage | seconds, 8 cores |
|---|---|
| install | 43 |
| build (netlists, testbench decks, 20 layouts, the own extraction of ten cells with their lines files) | 45 |
| analysis | 20 |
| test (ring check, 1207 pytest cases and 24 expected failures) | 329 |
| acceptance | 1 |
| bounds | 5 |
| signoff primitives, whole | 18 |
| asdfda: spec on the schematic (the four benches as command benches through the line step) / faults | 404 / 77 |
| signoff asdfda, whole | 482 |
| datasheet ind | 7 |
| CI whole | 950 |

The step adds no simulation: each run is still one ngspice run and one figure script, now in
one Python process. The new tests took 3.7 s (`tests/test_lines.py`), 2.5 s
(`tests/test_line_s21.py`) and 10.4 s (`tests/test_line_step.py`), each file run alone by pytest
at 3d0f938.

## At 9e365c4, the block on its layout and own extraction

Measured from a clean clone with an empty HOME at 9e365c4, `CI=true HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, so on 2 cores of the 8-core machine while it did little else.

| stage | seconds, 2 cores |
|---|---|
| install | 19 |
| build (netlists, testbench decks, 21 cell layouts and the block's, the own extraction of eleven cells and of the block) | 53 |
| analysis | 8 |
| test (ring and layout checks, pytest) | 198 |
| acceptance | 1 |
| bounds | 7 |
| signoff primitives, whole | 34 |
| asdfda: drc / lvs / pex | 16 / 35 / 9 |
| asdfda: spec on the own extraction (sp and split at every corner and sample, noise, p1db held to one minute a run) / faults | 754 / 13 |
| signoff asdfda, whole | 768 |
| datasheet ind | 3 |
| CI whole | 1091 |

The block's own extraction takes 33.4 s (the median of three runs, 32.5 to 34.0 s, `python3 -m
odeline.extract build/gds/asdfda.gds build/netlist/asdfda.spice OUT` on one core at 7a92b8b), once
a build. The faults take 13 s because none of them reaches a row of the extracted block.
