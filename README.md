# odd-phase

A Python layout library (on `klayout.db`) for charge-recycling (adiabatic, ECRL) circuits. One source tree
produces one design on either open kit: **SKY130** (`nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1`, drawn by us) and
**IHP SG13G2** (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, from the kit's `SG13_dev` PCells).

## Two commands

```sh
make            # set-up (.venv with the package and its Python dependencies) + main job: example primitives, signed off
make test       # sign-off of adder and generator on both kits (profile ci), the test suite (pytest), the issues' cases
```

The process kits and EDA tools are used where they lie: `$PDK_ROOT` (must be set; it holds `sky130A` and
`ihp-sg13g2`: an unset variable stops `make` and `odp.kit` with a one-line error), and `klayout`, `magic`, `netgen`,
`ngspice`, `openvaf`, `iverilog` on `PATH`, and `pdftotext` (Debian's poppler-utils, which `.ci/run` installs
when it is missing): the tests read the SG13G2 process specification's current-density table with it and hold the
kit's table and the rail sizing to it, as they hold sky130's to its tech LEF. The kit's `run_drc.py` / `run_lvs.py` run under the project's own Python
(`.venv`, which has the `klayout` module from PyPI); klayout-pex runs in a Python 3.12 venv of its own
(`build/kpex-venv`, made by `make setup` from `python3.12` on `PATH` or pyenv's 3.12). Nothing from the kits is
copied into this tree.
Build outputs (GDS, reports, extraction) go to `build/` (git-ignored).

`make test` runs everything CI runs: first `python -m odp.signoff.flow --kit both --profile ci` (the sign-off
below on its judged points: DRC, LVS and PEX of the adder tile and the generator, the extracted benches at tt
and the extreme corners, the spec table per kit; it stops `make test` on any FAIL or MISSING row), then pytest
(DRC/LVS of every layout, short benches, spec checker tests, Monte Carlo short form, planted faults);
`make test-grid` adds the rest of the full pair grid (nf x pattern x dummies x ring, both kits) and the ECRL
truth tables at the extreme corners for the gates outside the adder (their full corner grid is `make ecrl-grid`).
Last, `make test` runs the cases the issues name (`tests/fixtures/cases/c-*`, copied unchanged; `make cases`,
tests/run_cases.py): a case that fails is a failure unless a row of spec/unmet.json names it as the miss it shows.

## Blocks

```sh
make adder4 KIT=sky130            # 4-bit ECRL ripple adder tile: generate, DRC (complete: +antenna, +density), LVS, R+C extraction
make adder4-bench KIT=ihp-sg13g2  # short adder benches on the schematic, figures to build/<kit>/figures
make pcgen KIT=ihp-sg13g2 F=13.56e6 Q=100 MC=30   # generator sizing + benches on the logic RC model
make pcgen-layout KIT=sky130      # generator layout (with fill): complete DRC, LVS, extraction, ngspice op on the extracted netlist
make spec KIT=sky130              # hold the figures against spec/spec.json (missing figure = miss)
make ecrl-grid KIT=sky130 [ONLY=tt/27,ss/-40] [JOBS=4] [RESUME=1]   # ECRL gates: energy and minimum PC peak per
                                                # corner, schematic + extracted (docs/ecrl-corners-<kit>.md)
make adder4-bench-full KIT=sky130 EXTRACTED=1   # every adder bench on the extracted netlist (long)
make pcgen-fq KIT=.. / pcgen-pvt KIT=.. / pcgen-loop KIT=..   # efficiency vs F and Q; PVT; generator driving the adder
make signoff KIT=both [PROFILE=short|full]      # DRC+LVS+PEX of adder tile and generator, extracted benches at
                                                # tt/27 C, ss/-40 C/low supply, ff/125 C/high supply, spec table per kit,
                                                # then docs/datasheet-<kit>.md from the figures just produced
make mc N=200 KIT=both [VAR=mismatch|process|both] [PAT=16]  # fixed-seed Monte Carlo (S6 phase error, adder at S1
                                                # ends), held by odp.spec in profile mc with spec/unmet.json
make views KIT=sky130             # LEF (Magic), Verilog adder model (iverilog-checked), Verilog-A generator model
                                  # (OpenVAF), docs/datasheet-<kit>.md again from the committed sign-off figures
make unmet                        # the one list of unmet figures (spec/unmet.json)
make release VERSION=x.y.z        # tag a release: refused while spec/unmet.json holds a row
```

## The unmet list, limits at their edge, datasheets

- **`spec/unmet.json` is the one list of what the specification asks and the tree does not yet give**
  (odp/unmet.py, docs/unmet.md). A *figure* row is a figure that misses its limit: spec row, kit, checker profile
  and condition, the measured value, the limit, why, the command that measured it and the issue that will meet it.
  A *deliverable* row is an item of the specification not built or not measured as written (a row, bench, fault,
  view, corner set, block of Release 1 or Phase 2; every such item is listed in spec/spec.json "items" as built or
  unmet, and `tests/test_spec_written.py` holds that list and every limit against the specification as first
  written, `tests/fixtures/specification-as-first-written.md`). `odp.spec` (and so `make spec`, `make signoff`,
  `make mc`) fails on any miss that is not listed with the same value (within 1 %), and on a listed figure that now
  passes (STALE) until its row is removed. `make test` prints the list, and so does `.ci/run` at its end;
  `make release` refuses unless every row left shows an analysis section, three recorded attempts and its best
  figure.
- **Every limit is the specification's**: S3 is judged as written (E = 2(RC/T)CV², T = 1/(4f), at 13.56 MHz) and
  S4 on the running frequency of the closed loop; both miss and are listed with their analysis. The predictive
  two-term energy model stands beside S3 as the added row S3P.
- **Every gate has a case just past its limit and one just inside** (`tests/test_gates_boundary.py`, both kits):
  the spec rows S1..S6 (one error, one pattern short, +-(limit + 1 %), limit - 0.005, limit + 0.05 deg, one seed
  short), DRC spacing (5 nm under the rule and exactly at it, on every deck), LVS size tolerance (the tool's own,
  written in spec/spec.json "gates": Netgen 1 % on sky130, exact on SG13G2), guard-ring contact gap, density
  (0.5 % under the minimum), antenna ratio (a gate on a metal2 run at 1.02x and 0.98x the kit's ratio), rail
  current (1 % over what the drawn rail carries, `odp.route.check`). A gate added
  later comes with its pair in that file. No test is skipped: a missing tool or kit is a failure.
- **The datasheets are regenerated by the sign-off**: `make signoff` copies its figures to
  `docs/figures/signoff-<kit>.json` and writes `docs/datasheet-<kit>.md` from them (the specification's limit, min/typ/max,
  verdicts, the unmet list's rows for the kit). `tests/test_datasheet_current.py`
  regenerates the datasheet from the committed figures, recomputes its spec table a second way, and compares the
  committed figures with the fresh sign-off that `make test` has just run: a stale datasheet fails CI.

`make signoff KIT=both` passes on both kits with 6 unmet rows per kit (tables in docs/signoff.md): S3 and S4 as
the specification writes them miss at every judged point and are listed in spec/unmet.json with their analysis; every
other judged figure meets its limit (S2 at tt/27 °C, ss/−40 °C at the low supply end and ff/125 °C at the high end, on
8 patterns per clock and offset; S5 on the extracted generator driving the extracted adder, S4 on the same closed
loop's running frequency). Its short profile took 1742 s on 8 cores (with the information points at the extreme
corners: 60 extracted Monte Carlo seeds per kit for S6, closed loops for S4); CI runs profile `ci`, the same without
those. The adders are drawn with wide NMOS trees (SG13G2 wn/wp 4.0/0.5 µm, sky130 3.36/0.42 µm,
`odp.blocks.adder4.BLOCK_SIZES`): at the cells' default sizes one clock 30° off made the extracted tiles keep the
previous pattern's sums at ss/−40 °C at the low supply end (docs/adder4.md, "S2 at the slow cold corner").
`matplotlib` (datasheet
plots) and `pillow` (PNG writer) are Python dependencies of the package; Icarus Verilog and OpenVAF are used from PATH.

## Use

```sh
.venv/bin/odp pair --kit sky130 --w 4 --l 0.15 --nf 8 --pattern ABBA --dummies 2 --ring p --check
.venv/bin/odp mirror --kit ihp-sg13g2 --w 2 --l 0.5 --nf 2 --ratio 4 --ring n
.venv/bin/odp caparray --kit sg13g2 --w 5 --l 6.2 --rows 4 --cols 4 --placement centroid
.venv/bin/odp ring --kit sky130 --type p --w 10 --h 6
```

A cap array's units carry two lines each on the metal above the top plate (the A and the B line of their row), so a
unit must be long enough for both: on SG13G2 two TopMetal2 lines of 2 µm at 2 µm spacing need 6 µm of TopMetal1,
which the kit's `cmim` PCell draws in steps of its via pitch, 5.04 µm tall up to l = 6.17 µm and 6.3 µm from
6.18 µm; so 5 µm units cannot be drawn there and `odp caparray` refuses l below 6.18 µm on SG13G2 (4.8 µm on sky130,
where two met5 lines of 1.6 µm at 1.6 µm need 4.8 µm of met4 plate), naming that bound.

A pair's or mirror's guard ring is its only tap: no tap is drawn inside the array. On sky130, where every diffusion
must lie within 15 µm of a tap (LU.2 / LU.3; Magic grows the tap contacts by 14.915 µm), a row that is both wider and
taller than about 30 µm cannot be drawn clean, so `odp pair` / `odp mirror` refuse it, naming the widest finger that
is drawn with the other parameters as given (`w 40 --l 10 --nf 2 --dummies 1`: w ≤ 25.43 µm). This is not mended:
spec/unmet.json lists it (item `pair_taps`, case c-pair-latchup).

Bad input to any command or to a `make` target's variable (`KIT`, `PROFILE`, `N`, `VAR`, `PAT`, `F`, `Q`, `MC`,
`PATTERNS`, `BENCH`, `JOBS`, ...), including an unset or wrong `$PDK_ROOT`, is one line naming the parameter and its
range, exit code 2, nothing built or written: every command checks all its parameters before it builds or writes
anything, and a target stops at that line. The line names the option the target passes the variable to
(`make pcgen F=fast` prints `odp.bench.pcgen_bench: --f: got 'fast'; allowed: a number > 0 Hz`).

```python
import odp
from odp import primitives as P
k = odp.kit('ihp-sg13g2')
pair = P.diff_pair(k, w_um=4, l_um=0.15, nf=8, pattern='ABBA', dummies=2, ring='p')
gds, spice = pair.write('build/ihp-sg13g2/mine')
```

## Tree (kit -> devices -> primitives -> ... -> signoff)

| module | what it is |
|---|---|
| `odp/kit/` | kit objects: generic layers, rule table (each value with the kit's rule id), grid, models per corner, current density |
| `odp/devices/` | devices per kit (`mos`, `mim`, antenna `diode`, `tap_ring`), via stacks from rules, pins |
| `odp/primitives/` | differential pair, current mirror, MIM cap array, antenna-diode row, guard ring + `ring_is_continuous` |
| `odp/cells/`, `odp/ecrl.py` | ECRL gates (buf, and, nand, xor, mux, carry, sum) on a fixed-height tile |
| `odp/route/` | own maze router with current-sized rails, read-back connectivity and rail-current checks, tile fill |
| `odp/blocks/` | 4-bit adder tile, power-clock generator (sizing, schematic, layout) |
| `odp/bench/` | ngspice runner and benches writing figure JSON for the spec checker |
| `odp/views/`, `views/` | hand-over views: LEF, Verilog adder model, Verilog-A generator model + fitted parameters, datasheet generator |
| `odp/signoff/` | DRC (the complete decks: every rule deck, antenna always, density on finished blocks), LVS (pins, sizes, and the port order against the block's pin table), parasitic extraction; results parsed from reports, never exit codes; `flow.py` = `make signoff` (planted faults are test code: `tests/planted.py`, patches in `tests/cases/faults/`) |
| `odp/sizing.py`, `odp/spec.py`, `spec/` | RC extraction for the power-clock tank, the specification table and its checker |
| `docs/` | hand analysis, design notes |
| `tests/cases/` | our own benches and inputs; `tests/fixtures/` files from elsewhere (cited) |
| `tests/planted.py`, `tests/cases/faults/` | planted faults (deliberate test bugs, never in the package): patches applied to a copy of the package or of a generated model, and edits of a copy of a block's layout or netlist |
| `benchmarks/` | timing figures (not timed tests) |
