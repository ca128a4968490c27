# Power-clock generator (issue 6): two synchronous 2N drivers on an off-chip LC tank

    make pcgen KIT=ihp-sg13g2 F=13.56e6 Q=100 [MC=30]     # ~15 min (SG13G2), ~25 min (sky130), 2 threads
    python -m odp.bench.pcgen_bench --kit sky130 --only-freq   # S4 again on the saved design (10 s)
    make pcgen-layout KIT=...    # layout, full DRC, LVS, R+C extraction, op + PC-net series R on the extracted netlist
    make pcgen-loop KIT=... [NPAT=8]   # generator sized on the (extracted) adder, driving it: patterns + S5
    make pcgen-fq KIT=...        # efficiency vs F and Q -> docs/img/pcgen-fq-<kit>.png, build/<kit>/figures/pcgen_fq.json
    make pcgen-pvt KIT=...       # S5 at tt/ss/ff x -40/27/125 C x S1 supplies -> build/<kit>/figures/pcgen_pvt.json
    pytest tests/test_pcgen.py tests/test_pcgen_layout.py

Code: `odp/blocks/pcgen.py` (topology, ZVS maths, Design, schematic), `odp/bench/pcgen_bench.py`
(sizing that needs simulation, benches, trim search, Monte Carlo, closed loop, F/Q and PVT sweeps, figures),
`odp/blocks/pcgen_layout.py` (layout, sign-off, extracted-netlist checks), `mk/pcgen.mk`, `mk/pcgen_layout.mk`.

## Circuit

Per phase node PCk: off-chip L from Vdc with series R_s = 2πf0·L/Q (bench element); pad + ESD 0.5 pF
(bench element, an assumption: the inductor is off-chip, so every PC has a pad); main NMOS switch to
ground driven by an on-chip 3-inverter chain (taper 3, PMOS 2x) from the timebase; a cross-coupled
NMOS (¼ of the switch) gated by the other node of the same 2N pair (PC1↔PC3, PC2↔PC4); a fixed MIM
that brings C_tank up to what L ≤ 0.9·100 µH needs; a 4-bit binary MIM trim bank, each bit a MIM in
series with our NMOS to ground, set by static code bits `dk_b`.

**Timebase (input): four square clocks tb1..tb4, 50 % duty, 90° apart, 0..VDD; tbk is high while
PCk is to be high.** Switch k is on while tbk is low.

## Why the tank resonates at 1.29·F, not at F

While the switch is on (T/2) the inductor current ramps from −Ia to +Ia; while off (T/2) the node
rings v = Vdc + B·cos(ω0(t − T/4)) and must be back at 0 when the switch closes (zero-voltage
switching). Matching the current at both ends gives −tan θ = θ with θ = ω0·T/4: θ = 2.0288 rad,
**f0 = (2θ/π)·F = 1.2915·F**, peak = Vdc·(1 + 1/|cos θ|) = 3.26·Vdc (`pcgen.zvs_theta`, tested).
Seen in simulation (SG13G2, RC load, ideal switches' gates): with L chosen for f0 = F the switch
closes on a node still at 0.77 V and the efficiency is 17 %; with f0 = 1.29·F the node is at
≤ 0.09 V when the switch closes. So `choose_inductor(C_tank, 1.29·F)`. Side effect: L ≤ 100 µH
needs only C_tank ≥ 0.83 pF at 13.56 MHz (not the 1.38 pF of hand-analysis S5).

## Sizing (code: `pcgen_bench.size`, `size_switch`, `tune_vdc`)

1. Logic RC: `odp.sizing.extract_rc` on the ECRL ring (tests/cases/sizing), worst phase, scaled by
   7 gates per phase (hand-analysis S5 estimate of the 4-bit adder). `design_for_adder` sizes on the
   adder itself instead (see "Closing the loop": the schematic adder dissipates ~8x less than this model, the extracted
   sky130 adder, with its wire C, ~1.6x more).
2. C the tank sees = logic C + pad + the cell's own C at the node (switch and cross-couple drains,
   trim bank at mid code, measured by an AC run of the generator netlist) + fixed MIM.
3. L from f0 = 1.29·F; R_s from Q; Vdc tuned (2 runs) so the peak is the supply (1.8 / 1.2 V).
4. Switch width by search over 1, 2, 4, 8 µm (efficiency, each at its own tuned Vdc).

Errors (`OdpInputError`, one line): F ≤ 0, Q ≤ 0, L below 10 nH (F too high for the C), L above
the range (F so low that more than 10 pF of balance MIM would be needed), a trim spread beyond the
bank (`check_trim_reach`, before any simulation) and a search that ends on a rail of the bank.

## Results (RC model, tt, 27 °C; `make pcgen KIT=... F=13.56e6 Q=100 MC=30`)

| | sky130 (1.8 V) | SG13G2 (1.2 V) |
|---|---|---|
| C_tank (logic / pad / cell / fixed MIM) pF | 0.918 | 0.918 (0.151 / 0.5 / 0.090 / 0.176) |
| L, R_s | 90 µH, 99 Ω | 90 µH, 99 Ω |
| switch width search (1/2/4/8 µm) | 0.403 / 0.487 / **0.506** / 0.450 | 0.455 / **0.519** / 0.502 / 0.414 |
| Vdc | 0.544 V | 0.362 V |
| **S5 efficiency** (limit) | **0.506** (≥ 0.40) | **0.519** (≥ 0.50) |
| P_core / P_dc / P_gate-drive (µW) | 7.64 / 12.20 / 2.88 | 3.94 / 6.56 / 1.02 |
| 10 MHz / 30 MHz (Q 100) | 0.384 / 0.511 | 0.377 / 0.502 |
| Q = 30 / 50 / 200 (13.56 MHz) | 0.356 / 0.429 / 0.555 | 0.378 / 0.448 / 0.563 |
| **S4** tank f vs 1/(2π√(L·C_tank)), 9 corners×temps | +0.69 … +0.70 % | +0.76 … +0.85 % |
| detune of the tank vs the design value over corners | +0.9 % | −0.2 … +2.7 % (MIM corner) |
| trim code found (PC1..PC4), imbalance PC2 −1.5 %, PC3 +3 % C | 8, 9, 7, 8 | 8, 9, 7, 8 |
| phase error before → after trim, worst (deg) | 0.69 → 0.23 | 0.79 → 0.25 |
| **S6** worst of 30 seeds × 4 clocks (deg), σ | **0.359**, 0.18 | **0.372**, 0.19 |

Efficiency counts every source: Vdc, the gate-driver supply (which also holds the trim gates) and
the four timebase sources; core = power in the logic's R. S4 is the small-signal resonance of the
whole bench at one node (switch off, partner clamped, as while it rings) against the formula with
C_tank measured at the same corner; a planted +20 % pad C makes it miss (test). A large-signal fit
of the node's free ring while the switch is off gives 8 % higher frequency (SG13G2 18.99 vs
17.51 MHz): the logic's series R (ωRC ≈ 0.35) makes the ring not a single sinusoid, so the fit is
reported (`pcgen_freq.json`, detail) but not used as the S4 figure.
Monte Carlo: `.option seed=1..30` with the kits' mismatch sections (sky130 `tt_mm`, SG13G2
`mos_tt_mismatch`), trim code fixed from the nominal search; histogram
`build/<kit>/figures/pcgen_mc_hist.png` (+ `.txt` with the bins).

Planted fault (a), `tests/test_pcgen.py::test_efficiency_and_planted_fault_a`: both switch widths
(all four switches) at a quarter: the efficiency falls below the kit's S5 limit and
`odp.spec.check` returns FAIL for it.

## Layout (`make pcgen-layout KIT=...`, `odp/blocks/pcgen_layout.py`)

One phase = switch + 2N partner as one matched NMOS row (partner unit in the middle), the 3-stage driver
(NMOS/PMOS rows in their rings), the **4-bit** binary trim switches as one row of equal units in ruler order
(bit b = 2^b units, every bit centred on the row; `ruler_order(4)` = `DCDBDCDADCDBDCD`), the fixed MIM and the
four trim MIMs (bit b = 2^b unit C); four phases placed 2 x 2 and joined by a second routing pass. The design
drawn is `small_design` (the `make pcgen` numbers, 4-bit bank, code 8/9/7/8); LVS compares against
`pcgen.schematic` of the same design (pins d1_0..d4_3 included, W/L and MIM sides).

| kit (13.56 MHz design) | size µm | full DRC | LVS (pins, sizes) | PEX |
|---|---|---|---|---|
| sky130 | 154.9 x 89.5 | Magic 0, KLayout 0 | match, 0 property errors | Magic extresist 19 801 R, 12 338 C |
| SG13G2 | 166.6 x 92.2 | run_drc.py full 0 | match, 0 property errors | kpex 2.5D 4 394 R, 14 579 C |

**Power-clock nets and their ground return are rails.** Each PC net and vss is routed by `odp.route` as a
rail (`pcgen_layout.pc_rail`, `vss_rail`): its rms current is π·f0·C_tank·V/√2 (vss: four phases), 0.043 mA on
SG13G2 — one cut and a minimum wire would carry it, so current is not what limits. The series resistance is:
before this change the router's single-cut layer changes and minimum wires put (kpex, SG13G2) 91.5 / 131.5 Ω
between the PC3 / PC4 pins and their switch drains and 88.5 / 109.5 Ω between the vss pin and the switch
sources, against a 589 Ω switch. So the rails carry a floor of `PC_CUTS` = 4 cuts per via (2 x 2; new
`Rail.min_cuts` in odp/route/rails.py), and the wire is as wide as that array's landing (0.70 µm on SG13G2).

| SG13G2, extracted (kpex) | before (single cuts) | PC rails | PC + vss rails |
|---|---|---|---|
| R pin → switch drains, PC3 / PC4 (Ω, resistor network of the netlist) | 91.5 / 131.5 | 33.3 / 43.0 | 33.7 / 50.8 |
| R vss pin → switch sources, PC3 / PC4 (Ω) | 88.5 / 109.5 | 88.5 / 109.5 | 31.6 / 44.1 |
| on-R extracted − schematic, PC3 / PC4 (Ω; `pc_series_r`, op with the switch on) | +212 / +269 | +179 / +214 | **+60 / +86** |
| on-node voltage vs schematic (0.3099 V) | +4.0 / +4.7 % | | +1.4 / +1.9 % |

sky130: the same operating-point figure is −20.5 Ω on both PC3 and PC4 before and after (Magic's extracted
device against the schematic's; the wiring is under the 4-digit resolution of the op), i.e. Magic extresist
shows no wiring series R worth sizing on that kit; the rails are drawn there too (DRC/LVS clean above).

The router's own open/short check (`odp.route.connectivity`) is now **capm-aware** and on for both kits: a cut
the kit says the MIM encloses (rule `mim.enc_<cut>`: sky130 via3, SG13G2 topvia1) lands on the MIM top plate
where they overlap, so a MIM is two nets, not a plate-to-plate short (test: a MIM part is clean, a planted
met3 bridge between its plates is reported as a short).

## Closing the loop on the adder (`make pcgen-loop KIT=... NPAT=...`, `pcgen_bench.loop`)

Bench: generator (schematic, or its own extracted netlist) + off-chip L, R_s, pads, driving the 4-bit ECRL
adder (`adder_bench.dut_text(k, dir, extracted=True)`: the R+C netlist of the finished tile) with the adder
bench's patterns and output load buffers. Our PCk peaks T/4 earlier than the adder bench's sines, so its
pattern sources and read windows are moved by T/4; the first 6 patterns let the tank settle and are not
judged. **S5 here = power into the adder's (and its load buffers') PC pins / (Vdc + gate-drive supply +
timebase + the ideal pattern sources).** The generator is **sized on the adder**: `adder_load` runs
`odp.sizing.extract_rc` on the adder under ideal sines with the patterns (per phase R, C), the heaviest phase is
the logic of `size`, the trim bank is sized to span the phases' C spread (+25 %), the switch width is kept at
4 µm (no search: time), and the trim search balances the lighter phases; then that design is laid out,
signed off and extracted for the "extracted generator" run.

Measured (tt, 27 °C, 13.56 MHz, Q = 100; 6 settle + 4 judged patterns — a reduced count: the extracted
sky130 adder, 43 k R, runs about 1 period per minute on the shared core; `npat=4` in `make pcgen-loop`):

| generator (design) | adder | patterns right | worst margin | S5 | P_core / P_dc / P_gate (µW) |
|---|---|---|---|---|---|
| sky130 schematic, RC-model design (`small_design`) | schematic | 4 / 4 | 1.54 V | **0.072** | 0.99 / 10.9 / 2.86 |
| sky130 schematic, sized on the schematic adder | schematic | 4 / 4 | 1.60 V | **0.101** | 0.97 / 6.76 / 2.89 |
| sky130 schematic, sized on the **extracted** adder (2-pattern RC) | **extracted** | 0 / 4 (levels) | 1.01 V | **0.218** | 12.3 / 53.3 / 2.80 |
| SG13G2 schematic, sized on the schematic adder | schematic | 4 / 4 | 1.10 V | **0.078** | 0.41 / 3.31 / 1.89 |
| SG13G2 **extracted** (kpex of its layout, same design) | schematic | 4 / 4 | 1.08 V | **0.060** | 0.39 / 2.61 / 3.91 |

On the extracted sky130 adder every sum is logically right (worst high-minus-low margin 1.01 V) but the
bench's level test fails: the low rail sits at 0.36–0.45 V (> 0.2·V) because the PC peaks reach 2.2–2.9 V —
Vdc was tuned on the RC model of the heaviest phase, not on the adder itself, and the adder's phases differ
(the extracted adder's RC: heaviest phase 0.50 pF / 8.7 kΩ, the sizing put no fixed MIM, L = 70.5 µH,
trim 5/6/9/11). Not fixed in time: tune Vdc (and the trim) in the loop itself. With the extracted
*generator* (SG13G2: the adder-sized design laid out, DRC/LVS clean, kpex-extracted by `make pcgen-loop`, run in
1933 s) the patterns still pass; S5 drops to 0.060 because the extracted driver chain's wiring C doubles the
gate-drive power (3.9 vs 1.9 µW). The sky130 extracted-generator run was not reached in the session.
The adder dissipates only ≈ 1 µW (schematic) to 12 µW (extracted, wire C); the tank and gate-drive overhead
does not shrink with it, hence S5 far below the RC model's 0.51.

## F, Q, supply and temperature (RC model; `make pcgen-fq`, `make pcgen-pvt`)

![sky130](img/pcgen-fq-sky130.png)
![SG13G2](img/pcgen-fq-ihp-sg13g2.png)

Efficiency vs F (Q = 100, the generator re-sized at each F, switch width kept) and vs Q (13.56 MHz, only R_s
changes, Vdc re-tuned), RC model of the logic (`build/<kit>/figures/pcgen_fq.json`):

| | 10 MHz | 13.56 MHz | 30 MHz | Q 30 | Q 50 | Q 100 | Q 150 | Q 200 |
|---|---|---|---|---|---|---|---|---|
| sky130 | 0.384 | 0.506 | 0.511 | 0.354 | 0.426 | 0.504 | 0.535 | 0.551 |
| SG13G2 | 0.377 | 0.519 | 0.502 | 0.374 | 0.442 | 0.511 | 0.539 | 0.554 |

Supply and temperature (benches 7/8, `make pcgen-pvt`): the design as sized, Vdc scaled with the supply so
the peak follows it, trim code kept, S1's two ends as supplies; the logic's RC is the tt 27 °C extraction
at every point (a known approximation). SG13G2 (18 points, `pcgen_pvt.json`):

| SG13G2 S5 | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt 0.9 V / 1.2 V | 0.442 / 0.522 | 0.444 / 0.511 | 0.428 / 0.486 |
| ss 0.9 V / 1.2 V | 0.413 / 0.517 | 0.417 / 0.510 | 0.407 / 0.488 |
| ff 0.9 V / 1.2 V | 0.459 / 0.507 | 0.456 / 0.494 | 0.432 / 0.462 |

Worst 0.407 (ss 125 °C 0.9 V), below the 0.50 limit at 0.9 V and at 125 °C / ff. sky130: tt 1.4 V gave 0.548
(−40 °C), 0.482 (27 °C), **0.284 (125 °C)**; then ss −40 °C 1.4 V did not simulate — ngspice stops on a
BSIM4 fatal parameter check (Pclm < 0, Drout < 0) in the bin of the 1 µm switch unit (`nshort_model.24`) —
and the sweep ended there. `pvt` now records such a point as failed and goes on; the other 14 sky130
points were not run in the session (`make pcgen-pvt KIT=sky130`, ~10 min on a free core).

## Against the paper (001, Table 2: synchronous 2N, 77 % at 10 MHz, 3.3 V)

Ours on the RC model: 38 % at 10 MHz, 51–52 % at 13.56 MHz (and 0.55 at Q = 200); on the real adder far less
(above). What limits it, in order:
1. **The load is tiny.** The paper's CLA is ≈ 5 pF per phase (Table 1), so the tank's C *is* the logic and
   every joule circulating is useful. Our 4-bit ECRL adder is 0.04–0.08 pF per phase (schematic, ≈ 1 µW in all) and up to 0.5 pF with
   its wiring (extracted sky130, ≈ 12 µW); the RC model assumed 0.13–0.15 pF per phase (4–8 µW).
2. **Fixed C that only loses.** The off-chip L ≤ 90 µH forces C_tank ≥ 0.83 pF at 13.56 MHz (1.4 pF at 10 MHz);
   pad (0.5 pF) and balance MIM make up the rest, and their tank loss 2π·E/Q is overhead.
3. **Gate drive is a fixed cost**: 1.0–2.9 µW for the 2–4 µm switches at 13.56 MHz, as large as or larger
   than the adder's whole dissipation.
The efficiency rises with F (less added C), with Q, and with the logic's size; a generator worth its area
drives a much larger logic block (or a 16+-bit datapath) than this adder.

## Not done

- S5 in the closed loop is far below its limit (0.40 / 0.50): 0.07–0.10 on the schematic adder, 0.22 on the
  extracted sky130 adder, whose patterns also fail the level test (PC amplitude not tuned on the adder).
  Next: tune Vdc and trim in the loop; then either the spec's load definition or the generator's use
  (several adders per generator) has to change — not decided here.
- Loop with the extracted generator on sky130 and with the extracted SG13G2 adder (its pex_netlist.txt appeared
  during the session): not run.
- The F/Q and PVT sweeps are on the RC model, not on the extracted adder (an extracted-adder run takes
  minutes per point).
- `m3_access` (pcgen_layout) still gives build_row's inner met2 tracks a met3 pad; moving it into
  `odp.primitives.device_row` is shared code (H-E) and was left.
- S4's formula uses the logic C extracted at tt, 27 °C for every corner.
