# Monte Carlo, N = 200 (issue 7), 2026-12-16

Seeds 1..200, fixed (`.option seed=N`), tt, 27 °C; generator: `pcgen_layout.small_design` (the loop-tuned
design, schematic, 24 periods); adder: the schematic of the sign-off tile, first 16 patterns, at both S1 supply
ends. Commands: `python -m odp.bench.mc --kit K --n 200 --variation V --patterns 16` (what `make mc N=200`
runs per kit), on 2–4 cores of a loaded machine. Results: build/<kit>/mc/mc_<variation>.json and histograms.
Since commit dc6404f a seed that does not simulate is recorded and counted as a failure (S1: all patterns
wrong; S6: no figure) instead of ending the run; before it, each of the failures below stopped `make mc`.

| kit, variation | S6 worst / σ of phase error | S1 low end: wrong, min margin | S1 high end | seeds that did not simulate | wall |
|---|---|---|---|---|---|
| sky130 mismatch | 2.23° / 1.47° | 0 of 200 seeds wrong, 1.343 V | 0 wrong, 1.735 V | none | 734 s, 4 workers |
| sky130 process | 2.34° / 1.47° | 0 wrong, 1.347 V | 0 wrong, 1.735 V | generator seed 99 | 1634 s, 4 workers |
| SG13G2 mismatch | 2.56° / 1.71° | 3 seeds (69, 111, 168) | 16 seeds | adder: those 19 runs | 1606 s, 4 workers |
| SG13G2 process | not run (stopped for time) | | | | |

- S6 (limit 5°) holds with 2.4° of margin on both kits. σ close to the worst value: the errors sit around a
  common offset (the schematic generator at the loop's trim code, without the extracted adder's C imbalance
  the code was chosen for), not a wide spread.
- **sky130 process seed 99**: ngspice stops on a BSIM4 fatal parameter check (`Pclm = -0.0035 is not
  positive`) in the generator. The same check stopped the RC-model PVT sweep at ss (docs/pcgen.md). It is the
  bin of the 1 µm switch unit (the new design draws the 4 µm switch as four 1 µm fingers; the 2N partner was
  1 µm before). A switch unit in another bin, or a second look at the model card, is open.
- **SG13G2 mismatch adder**: the 19 runs that did not simulate all fail the DC operating point (gmin and
  source stepping). With every power clock at 0 V at t = 0 the dual-rail nodes are floating, so the operating
  point is ill-posed; the extracted bench already starts from `uic` for this reason (commit a4aa61c). The MC
  adder bench does not yet. They are counted as wrong: S1 at the SG13G2 supply ends is **not** shown to hold
  over 200 mismatch seeds until that is fixed. Every seed that did simulate passed all 16 patterns (min margin
  0.858 V at 0.9 V, 1.152 V at 1.2 V).
