# Monte Carlo, N = 200 (issues 7, 15), 2026-12-16

Seeds 1..200, fixed (`.option seed=N`), tt, 27 °C; generator: `pcgen_layout.small_design` (the loop-tuned design,
schematic, 24 periods); adder: the schematic of the sign-off tile, first 16 patterns, at both S1 supply ends.
Command: `make mc N=200 KIT=both VAR=both` (per kit and variation `python -m odp.bench.mc --kit K --n 200
--variation V --patterns 16`), run on 3 cores of a shared 8-core machine in a scratch clone of d814a41
(the per-seed documents are those of the code in this tree; the figure files were rewritten from them by
`odp.bench.mc.figure_file`). Results per seed: build/<kit>/mc/mc_<variation>.json and histograms; the figures,
committed: docs/figures/mc-<kit>-<variation>.json, held by odp.spec in profile "mc" (S1 and S6 per variation).

| kit, variation | S6 worst / σ of phase error (limit 5°) | S1 low end: worst wrong, min margin | S1 high end | seeds that did not simulate | wall |
|---|---|---|---|---|---|
| sky130 mismatch | 2.23° / 1.47° | 0, 1.343 V | 0, 1.735 V | none | 1009 s |
| sky130 process | 2.34° / 1.47° over 199 seeds; **no figure** | 0, 1.347 V | 0, 1.735 V | generator seed 99 | 1355 s |
| SG13G2 mismatch | 2.56° / 1.71° | **16** (seeds 69, 111, 168 did not simulate), 0.858 V | **16** (16 seeds did not simulate), 1.152 V | adder: 3 at 0.9 V, 16 at 1.2 V | 1967 s |
| SG13G2 process | 2.54° / 1.69° | 0, 0.818 V | **16** (seed 111 did not simulate), 1.152 V | adder: seed 111 at 1.2 V | 1997 s |

The figures in bold miss their limit. They are not prose-only shortfalls: each is a row of **spec/unmet.json**
(the one list of unmet figures, printed by CI), with its value, why it misses and the issue that meets it
(issue 26); `make mc` fails on any other miss and on a listed figure that now passes, and
tests/test_unmet.py holds the committed figure files against the list.

- S6 (limit 5°) holds with about 2.4° of margin over every seed that simulates, on both kits and both variations.
- **sky130 process seed 99**: ngspice stops on a BSIM4 fatal parameter check (`Pclm = -0.0035 is not positive`)
  in the generator, in the model bin of the 1 µm switch unit (the 4 µm switch is drawn as four 1 µm fingers). A
  seed that does not simulate leaves the S6 figure without a number (a miss, never a pass).
- **SG13G2 adder, both variations**: the runs that did not simulate fail the DC operating point (gmin and source
  stepping). With every power clock at 0 V at t = 0 the dual-rail nodes are floating, so the operating point is
  ill-posed; the extracted bench starts from `uic` for this reason (commit a4aa61c), the MC adder bench does not
  yet. They are counted as all 16 patterns wrong. Every seed that did simulate passed all 16 patterns.
- The SG13G2 process population (`mos_tt_stat`) was run for the first time here.
