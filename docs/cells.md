# ECRL gate library (issue 4)

Seven dual-rail ECRL gates, drawn by us from the kit devices (`k.devices.mos`, `k.devices.tap_ring`) on
SKY130 and IHP SG13G2 from one description:

    import odp
    k = odp.kit("sky130")                       # or "ihp-sg13g2"
    g = odp.ecrl.gate(k, "xor")                 # buf, and, nand, xor, mux, carry, sum
    g = odp.ecrl.gate(k, "sum", size={"wn_um": 1.0, "wp_um": 0.84})
    gds, spice = g.write("build/sky130/ecrl/xor")   # layout + LVS reference
    g.sim_spice(k)                              # ngspice subcircuit (kit model instances)

An unknown name is one line: `gate: got 'xnor'; allowed: buf, and, nand, xor, mux, carry, sum`.

## Topologies (`odp/cells/ecrl.py`)

Every gate is the ECRL inverter of Fig. 2.3 (Panda, *Investigating the Tolerance of Wirelessly Powered
Charge-Recycling Logic to Power-Clock Phase Difference Deviations*, §2.2.1; "thesis" below) with its
two NMOS pull-downs replaced by networks (Fig. 3.8): cross-coupled PMOS P1 (out) / P2 (outb) from the
power clock `pc`; `pd_outb` conducts when F is true (pulls outb low, out follows pc), `pd_out` when F is
false. Networks are series/parallel trees over dual-rail literals; a gate's function `func` is written
separately and `tests/test_ecrl_cells.py::test_networks_are_complementary` proves both networks against it
for every input combination.

| gate | inputs | F (out) | pull-down of outb (F) | pull-down of out (¬F) | devices |
|---|---|---|---|---|---|
| buf | a | a | a | ab | 4 |
| and | a b | ab | a–b series | ab ‖ bb | 6 |
| nand | a b | ¬(ab) | ab ‖ bb | a–b series | 6 |
| xor | a b | a⊕b | (a–bb) ‖ (ab–b) | (a–b) ‖ (ab–bb) | 10 |
| mux | s a b | s ? b : a | (sb–a) ‖ (s–b) | (sb–ab) ‖ (s–bb) | 10 |
| carry | a b c | maj(a,b,c) | (a–b) ‖ (c–(a‖b)) | same on ab, bb, cb (majority is self-dual: mirror adder) | 12 |
| sum | a b c co | abc + ¬co(a+b+c) | (a–b–c) ‖ (cob–(a‖b‖c)) | same on ab, bb, cb, co | 16 |

`carry` and `sum` are the two halves of the 28-transistor mirror adder (Figs 3.14–3.16): `sum` takes
`co` from a `carry` gate one phase earlier (a, b, c pass through buffers to stay in phase).
Pins (subcircuit order): `pc vss <x xb for each input> out outb`. PMOS body = pc, NMOS body = vss.

**Sizes.** `Size(wn_um, wp_um, l_um=None)`: finger width of every pull-down NMOS and of each
cross-coupled PMOS (one finger each), L = kit minimum by default. Defaults: see "Sizing" below.

## Cell architecture (`odp/cells/tile.py`)

![sky130 xor](img/ecrl_sky130_xor.png)

(Drawn by `python -m odp.views.picture --kit sky130 --gate xor`, as every picture below.)

Bottom to top:

* **vss rail**: met1, the bottom side of the NMOS row's p-tap ring widened to the full cell width and
  **centred on y = 0**: a row mirrored about y = 0 lays its ring exactly onto this one (the
  contacts coincide — offset by the rail width they violated SG13G2 Cnt.b, seen in the abutment test).
* **NMOS row** in its closed p-tap ring (`k.devices.tap_ring`): one nf=1 device per transistor, in
  network order; gate straps up to one met2 track per input rail; below the diffusion one met2 track per
  S/D net, **nearest first: out, vss, outb** (the body track shields the two rails of the latch from each
  other), then the series-stack nodes. Each S/D stripe goes down **only to its own track**, and each track
  spans only its own connections (input tracks run on to the left end for the pins, out/outb tracks to the
  right end for the verticals). Every gate reserves as many S/D track slots as `sum` needs, so the ring
  height and the **input tracks (pins) are at the same y in every cell** (pitch = one track).
* **PMOS row** (the cross-coupled pair) in its closed n-tap ring whose nwell covers the row, **right-aligned
  with the NMOS row** next to the out/outb verticals (short out/outb tracks); S/D tracks (out, pc, outb)
  below, gate tracks (outb, out) above. It sits at a fixed height: the tallest NMOS ring of the kit plus a
  gap of twice the edge margin (≥ nwell space to the p-ring).
* **pc rail**: met1, the top side of the n-tap ring widened to the full width, at a fixed y. Above it
  the n-ring's nwell enclosure plus half the nwell space: two rows of **different** phases may abut
  pc side to pc side.
* **out / outb**: met3 verticals right of the rings, **two met3 pitches apart** (one free met3 track between
  them: less rail-to-rail coupling), join the channels each appears in; the pins are on them. Input pins:
  met2, at the left end of their tracks (same x in every cell).
* Left/right: every well, implant and conductor stays half its largest spacing rule (`edge_margin`:
  nwell.2a / NW.b) from the cell edge, except the rails, which run to the edge and merge. Cell widths
  are whole multiples of the met2 track pitch.

One row = one power clock (abutting cells merge their pc rails). Tested: `buf | sum | xor` side by side
plus the same row mirrored below, sharing vss: zero DRC errors on Magic drc(full), KLayout
sky130A_mr.drc (feol/beol/offgrid/floating_met) and the SG13G2 full deck
(`test_abutted_and_mirrored_rows_are_drc_clean`).

| kit | height | met2 track w / pitch | met3 w / pitch | edge margin | widths buf / and,nand / xor,mux / carry / sum |
|---|---|---|---|---|---|
| sky130 | 18.3 µm | 0.37 / 0.51 µm | 0.37 / 0.67 µm | 0.635 µm | 9.18 / 10.71 / 14.79 / 16.83 / 20.91 µm |
| ihp-sg13g2 | 16.58 µm | 0.29 / 0.50 µm | 0.29 / 0.50 µm | 0.31 µm | 8.5 / 9.5 / 13.5 / 15.5 / 20.0 µm |

(at the default sizes; read from the drawn cells, `odp.ecrl.gate(k, g).params` and `odp.cells.tile`
`track_width`, `track_pitch`, `vert_pitch`, `edge_margin`, at commit 8792e7f, 2026-12-17, the same figures as first
written in 924cad7. The height follows the size, common to all gates of one size. The free met3 track
between out and outb adds one met3 pitch of width to every cell compared with the first tile.)

Still one diffusion per transistor (no shared diffusion between series devices: the kit's SG13G2 PCell
has one gate net per device, and the generator keeps its DRC-by-construction spacing); the wiring is
what was cut, see "Extracted failure at ss/−40 °C: cause and fix" below.

### Pictures (KLayout, kit layer properties)

Drawn by `python -m odp.views.picture --kit sky130` and `--kit ihp-sg13g2` (each gate at the kit's default size,
KLayout's LayoutView with the kit's own layer properties) at commit 8792e7f (2026-12-17): the files came out
byte-identical to the ones first committed in e10febe (2026-12-16).

| gate | sky130 | SG13G2 |
|---|---|---|
| buf | ![](img/ecrl_sky130_buf.png) | ![](img/ecrl_ihp-sg13g2_buf.png) |
| and | ![](img/ecrl_sky130_and.png) | ![](img/ecrl_ihp-sg13g2_and.png) |
| nand | ![](img/ecrl_sky130_nand.png) | ![](img/ecrl_ihp-sg13g2_nand.png) |
| xor | ![](img/ecrl_sky130_xor.png) | ![](img/ecrl_ihp-sg13g2_xor.png) |
| mux | ![](img/ecrl_sky130_mux.png) | ![](img/ecrl_ihp-sg13g2_mux.png) |
| carry | ![](img/ecrl_sky130_carry.png) | ![](img/ecrl_ihp-sg13g2_carry.png) |
| sum | ![](img/ecrl_sky130_sum.png) | ![](img/ecrl_ihp-sg13g2_sum.png) |

## Sign-off

Each gate: zero errors on the full decks (sky130: Magic drc(full) + KLayout sky130A_mr.drc with
feol/beol/offgrid/floating_met; SG13G2: run_drc.py full deck, no density), LVS match with pins and W/L
(sky130 Magic + Netgen; SG13G2 run_lvs.py deep). `tests/test_ecrl_cells.py::test_drc_clean_and_lvs_match`
(buf and sum in CI, the rest with `-m slow`). Planted fault (b), layout half: the buffer drawn by a copy
of the package patched with `tests/cases/faults/b_open_pmos_gate_riser.patch` (P1's gate riser left out), held
against the product's schematic; LVS reports a mismatch on both kits (`test_open_cross_coupled_pmos_gate_fails_lvs`).

Extraction with R and C: sky130 Magic extresist (`k.signoff.pex`), SG13G2 klayout-pex 2.5D RC; the
bench runs the extracted netlist (`--extracted`).

## Truth-table bench (`odp/bench/ecrl_bench.py`)

    python -m odp.bench.ecrl_bench --kit sky130 [--gate xor] [--profile short|full] [--minpeak] [--extracted]

* Power clocks: four **sinusoids** PC_i = V/2 − V/2·cos(ωt − (i−1)·90°), 13.56 MHz.
* Inputs: each rail pair driven by an ECRL buffer on PC1 (itself fed by an ideal PC4-shaped stage);
  DUT on PC2; each output loaded by an ECRL buffer on PC3.
* Every input combination, ascending then descending (each follows a different predecessor), after a
  warm-up cycle. Check in ±T/16 around PC2's peak: true rail ≥ 0.8·V, false rail ≤ 0.2·V.
* Energy per cycle: `E` = energy the DUT absorbs from all its pins (0 V probes on every pin), i.e. its
  dissipation; `E_pc` = energy drawn from PC2 alone. They differ because coupling capacitance moves
  energy between the DUT's clock and its inputs' clock.
* Short profile (CI): tt/27 °C/S1 high, ss/−40 °C/S1 low, ff/125 °C/S1 high (S1: sky130 1.4–1.8 V,
  SG13G2 0.9–1.2 V). Full: tt ss ff sf fs × −40/27/125 °C × both S1 ends.
* Figures: `build/<kit>/figures/ecrl/*.json`, schema `odp-figure/1`, rows `ECRL_E`, `ECRL_E_PC` (J),
  `ECRL_ERR` (count), `ECRL_MARGIN` (V). **spec/spec.json has no per-gate row**: the spec checker reads
  the files but holds none of these against a limit (the specification has no per-gate row).
* Planted fault (b), netlist half: a copy of the buffer's netlist with P1's gate floating (1 TΩ to vss) or
  tied to pc (`tests/planted.py`, `rewire_gate`), run by the bench as its `netlist`: the bench fails on both
  kits (`test_buffer_with_broken_cross_coupled_pmos_fails`).
* Corner grid: `make ecrl-grid KIT=...` (`--grid`; `ONLY=tt/27,ss/-40` for a subset), see Results.
* Max time step T/200: energy within 0.2 % of T/400 (mux, sky130 tt: 1.4125 vs 1.4152 fJ; the bench at both
  steps, committed in 924cad7, 2026-12-16, on the first tile; not rerun).

## Results

Corner grid (every gate × tt/ss/ff × −40/27/125 °C × schematic/extracted; energy per cycle at both S1 ends
and the minimum power-clock peak): `make ecrl-grid KIT=sky130|ihp-sg13g2`, tables in
[ecrl-corners-sky130.md](ecrl-corners-sky130.md) and [ecrl-corners-ihp-sg13g2.md](ecrl-corners-ihp-sg13g2.md),
figures `build/<kit>/figures/ecrl/ecrl_grid.json` (rows `ECRL_E`, `ECRL_OK` per S1 end, `ECRL_VMIN`).
The minimum peak is the lowest peak on a 0.1 V grid below the S1 low end at which the gate and every
tested peak above it pass; the search stops at the first failure. **spec/spec.json has no per-gate row**:
the spec checker reads the files but holds none of these against a limit.

### Extracted failure at ss/−40 °C: cause and fix

Before (first tile, SG13G2 0.5/0.3): the extracted nand, xor, mux, carry and sum latched the wrong value at
ss/−40 °C/0.9 V; the schematic passed. Measured on the klayout-pex netlist of `nand`
(`build/diag`-style scripts: per-net sum of the extracted C and R). Those scripts are not in the tree and the table
(committed in e10febe, 2026-12-16) was not rerun: its first two rows are of tiles no longer drawn; the last row's
tile is the current one, whose extracted figures at every corner are in docs/ecrl-corners-ihp-sg13g2.md:

| nand, SG13G2 | C(out) | C(outb) | stack node | out–outb | out–pc | R per net (sum of all segments) | ss/−40 °C/0.9 V |
|---|---|---|---|---|---|---|---|
| first tile | 6.31 fF | 6.81 fF | 2.59 fF | 1.90 fF | 1.63 fF | ≤ 156 Ω | FAIL (cycle a=b=1 after a=1,b=0: out 0.90 V, outb 0.08 V), 18.5 fJ |
| tracks cut to their connections | 5.06 | 5.32 | 1.45 | 1.56 | 1.30 | ≤ 156 Ω | FAIL, 18.1 fJ |
| + stripes to own track, PMOS row beside the verticals, verticals 2 pitches apart | 3.51 | 4.23 | 1.11 | | | ≤ 155 Ω | pass, margin 0.852 V, 11.7 fJ |

* **Not R**: the largest net resistance (sum of every segment, an upper bound on any path) is 156 Ω; with
  ~5 fF that is < 1 ps against a 74 ns clock period. No resistive power-clock strap either (pc ≤ 80 Ω).
* **Wiring C on the rails**: 63 % of C(out) was on met2 (every track ran the full row width, every S/D
  stripe crossed every track), against ≈1.5 fF of device capacitance on the schematic rail. A rail that
  was high in the previous cycle keeps its residual charge (the PMOS turns off at |Vtp| on the way down);
  the two-high stack at Vgs = 0.9 V, ss/−40 °C, must remove it before the clock climbs past |Vtp|, and the
  out–outb and out–pc coupling push the rail that must stay low upwards. With 4× the rail C the stack loses.
* `sum` after the first two steps still failed (28.6 fJ): its out and outb met2 tracks were adjacent over
  the 17 µm row (1.85 fF out–outb). With the vss track between them: C(out) 5.73 fF, C(outb) 4.99 fF, pass
  with margin 0.861 V, 11.0 fJ (0.5/0.3); tt/1.2 V extracted energy 11.84 → 5.72 fJ.
* sky130 `sum` extracted (Magic extresist), same change: 51.4 → 21.2 fJ at tt/27 °C/1.8 V, 91.0 → 35.8 fJ at
  ss/−40 °C/1.4 V.
* CI: `tests/test_ecrl_bench.py::test_extracted_gate_passes_at_cold_slow_low_supply` (sky130 nand, SG13G2
  nand and sum, extracted, ss/−40 °C/S1 low end, margin > 0.6·V).

### Sizing

SG13G2 sweep on the compact tile, extracted (klayout-pex) and schematic, drivers at the kit default
(`E` fJ per cycle, margin V = worst min(high) − max(low)). The truth-table bench per size; the command of the
sweep was not recorded with the table (committed in e10febe, 2026-12-16) and it was not rerun:

| gate | wn/wp | sch ss/−40/0.9 V | ext ss/−40/0.9 V | sch tt/27/1.2 V | ext tt/27/1.2 V | sch min peak ss/−40 |
|---|---|---|---|---|---|---|
| sum | 0.5/0.3 | 3.52 (m 0.81) | 11.00 (m 0.86) | 1.68 | 5.72 | 0.9 V |
| sum | 0.8/0.3 | 4.22 (0.84) | 9.76 (0.86) | 1.90 | 5.41 | 0.8 V |
| sum | 1.0/0.2 | 3.65 (0.85) | 8.42 (0.86) | 2.03 | 5.40 | 0.8 V |
| sum | 1.0/0.3 | 4.67 (0.85) | – | 2.08 | – | 0.8 V |
| sum | **0.5/0.2** | 2.04 (0.80) | 8.94 (0.86) | 1.59 | 5.55 | 0.8 V |
| nand | 0.8/0.3 | 2.98 (0.82) | 6.39 (0.85) | 0.98 | 2.23 | |
| nand | **0.5/0.2** | 2.22 (0.77) | 6.35 (0.85) | 0.88 | 2.23 | |

Every swept size passes extracted at ss/−40 °C/0.9 V on the compact tile. **SG13G2 default 0.5/0.2**: the
least schematic energy, extracted energy within 0.5 fJ of the best, and sum works down to 0.8 V at
ss/−40 °C (0.5/0.3: 0.9 V = no margin below S1). On the first tile (before the wiring fix) the same sweep
gave: nand 0.5/0.3 ext FAIL, 0.8/0.3 and wider pass; sum 0.5/0.3 ext FAIL (39.8 fJ), 0.8/0.3 29.9 fJ,
1.0/0.2 24.0 fJ — i.e. widening the stack alone would also have fixed the logic failure, at 3× the energy.

These are the cells' default sizes. The adder tile draws its gates wider (SG13G2 4.0/0.5, sky130 3.36/0.42 µm,
`adder4.BLOCK_SIZES`): with one clock 30° off (row S2) the defaults kept the previous pattern's value on the extracted
tile at ss/−40 °C at the low supply end (docs/adder4.md, "S2 at the slow cold corner").

sky130 keeps 0.84/0.84 (sweep on the first tile, schematic, buf and sum, ss/−40 °C, drivers at default; the
command was not recorded with the table, committed in 924cad7, 2026-12-16, and the first tile is no longer drawn):

| kit | wn/wp | buf E tt (fJ) | buf E ss low (fJ) | sum E tt | sum E ss low |
|---|---|---|---|---|---|
| sky130 | 0.84/0.84 | 2.63 | 1.86 | 2.88 | 2.60 |
| sky130 | 0.84/0.42 | 3.27 | 3.31 | 3.09 | 3.49 |
| sky130 | 1.26/0.84 | 2.77 | 2.45 | 3.33 | 3.71 |
| sky130 | 1.26/0.42 | 3.44 | 4.32 | 3.58 | 4.44 |

### Corner summary

**Full grid (tt/ss/ff × −40/27/125 °C × schematic/extracted, 126 points per kit)**, run with
`python -m odp.bench.ecrl_bench --kit K --grid --jobs 3..5 [--resume]` (= `make ecrl-grid KIT=K JOBS=.. RESUME=1`),
tables in ecrl-corners-<kit>.md (committed in c382731 for sky130 and f15f2ec for SG13G2, 2026-12-16; this
summary in 3075fc3): every gate passes its truth table at both S1 ends on every point, on both
kits, schematic and extracted. Worst minimum peak, always at ss/−40 °C: sky130 schematic 1.0 V, extracted
1.1 V (buf, carry, mux, xor) / 1.2 V (and, nand, sum) against the 1.4 V S1 low end; SG13G2 schematic 0.8 V
(xor 0.7 V), extracted 0.8 V (buf, mux, xor) / 0.9 V (and, nand, carry, sum) against 0.9 V. Largest
extracted energy per cycle over the grid (ss/−40 °C, S1 high): sky130 sum 41.0 fJ, SG13G2 sum 14.0 fJ.

The earlier three-point run (tt/27 °C, ss/−40 °C, ff/125 °C), on the compact tile at the default sizes
(sky130 0.84/0.84, SG13G2 0.5/0.2): the bench's short profile with `--minpeak`, schematic and extracted (the
command lines were not recorded with the text), committed in e10febe (2026-12-16):

**SG13G2** (complete for the three points, every gate, schematic and extracted): every truth table
correct at both S1 ends (1.2 V and 0.9 V) on every point, schematic and extracted. Minimum peak
schematic: 0.6 V tt, 0.7–0.8 V ss/−40 °C, 0.5 V ff/125 °C; extracted: 0.6–0.7 V tt, 0.5 V ff/125 °C, and at
ss/−40 °C 0.8 V (buf, xor, mux) but **0.9 V for and, nand, carry, sum** — they pass at the S1 low end and
fail 0.1 V below it (no margin on the 0.1 V grid). Extracted energy is 2–6× the schematic's (tt 1.2 V:
buf 3.49 vs 1.69 fJ, sum 5.53 vs 1.57 fJ; first tile: sum 15.1 fJ).

**sky130** (complete for the three points): every truth table correct at both S1 ends (1.8 V, 1.4 V),
schematic and extracted. Minimum peak schematic: 0.8 V tt and ff/125 °C, 1.0 V ss/−40 °C (every gate);
extracted: 0.8 V ff/125 °C, 0.9–1.0 V tt, 1.1 V ss/−40 °C (sum 1.2 V: 0.2 V below the S1 low end).
Extracted energy 4–8× the schematic's (tt 1.8 V: buf 12.9 vs 2.63 fJ, sum 21.2 vs 2.88 fJ; first tile 18.7 and
51.4 fJ).
