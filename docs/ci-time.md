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

From db8fdaf on, the install stage makes the build's own environment in `build/venv` and
installs scipy, scikit-rf, matplotlib, scikit-fem and pytest into it, since the machine's Python
has none of them. In the clean-clone run at db8fdaf under `taskset -c 0,1`, while another build
ran on the other six cores, it took 28 s and CI as a whole 987 s (test 149 s, signoff
primitives 62 s, signoff asdfda 724 s). The other rows were not measured again on an idle
machine.
