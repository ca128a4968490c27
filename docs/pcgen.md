# Power-clock generator (issue 6): two synchronous 2N drivers on an off-chip LC tank

    make pcgen KIT=ihp-sg13g2 F=13.56e6 Q=100 [MC=30]     # ~15 min (SG13G2), ~25 min (sky130), 2 threads
    python -m odp.bench.pcgen_bench --kit sky130 --only-freq   # the tank's small-signal resonance (design note, 10 s)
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
ground driven by one on-chip inverter (w_sw/3, PMOS 2x) from the timebase (a 3-stage chain until
2026-12-16: its drawn wiring tripled the gate drive, "Gate drive of the drawn driver" below); a cross-coupled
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

Errors (`OdpInputError`, one line, exit code 2 from `make pcgen` and every `python -m odp...` entry: no traceback,
nothing run): F, Q or MC that is not a number (`--f F: got 'fast'; allowed: a number > 0 Hz`), F ≤ 0 (a negative F
such as -13.56e6 is read as a value, not as an option), Q ≤ 0, L below 10 nH (F too high for the C), L above the range (F so low that more than 10 pF of balance MIM
would be needed), a trim spread beyond the bank (`check_trim_reach`, before any simulation) and a search that ends on
a rail of the bank. An F far outside the range is refused before the logic is simulated (at 1 kHz the ECRL ring has
no RC to extract: its loss is leakage), from bounds that need no simulation: C_tank at least the pad's 0.5 pF and at
most 1 pF of logic (`pcgen_bench.C_CORE_BOUND_F`, five times the largest the extraction gave from 0.1 to 1000 MHz),
the pad and 10 pF of balance MIM; the message names the inductor F would need and the range that holds.

## Results (RC model, tt, 27 °C; `make pcgen KIT=... F=13.56e6 Q=100 MC=30`)

| | sky130 (1.8 V) | SG13G2 (1.2 V) |
|---|---|---|
| C_tank (logic / pad / cell / fixed MIM) pF | 0.918 | 0.918 (0.151 / 0.5 / 0.090 / 0.176) |
| L, R_s | 90 µH, 99 Ω | 90 µH, 99 Ω |
| switch width search (1/2/4/8 µm) | 0.403 / 0.487 / **0.506** / 0.450 | 0.455 / **0.519** / 0.502 / 0.414 |
| Vdc | 0.544 V | 0.362 V |
| **S5 efficiency** (limit) | **0.506** (≥ 0.40 then; 0.50 since 2026-12-16) | **0.519** (≥ 0.50) |
| P_core / P_dc / P_gate-drive (µW) | 7.64 / 12.20 / 2.88 | 3.94 / 6.56 / 1.02 |
| 10 MHz / 30 MHz (Q 100) | 0.384 / 0.511 | 0.377 / 0.502 |
| Q = 30 / 50 / 200 (13.56 MHz) | 0.356 / 0.429 / 0.555 | 0.378 / 0.448 / 0.563 |
| tank's small-signal resonance vs 1/(2π√(L·C_tank)), 9 corners×temps (design note, not row S4) | +0.69 … +0.70 % | +0.76 … +0.85 % |
| detune of the tank vs the design value over corners | +0.9 % | −0.2 … +2.7 % (MIM corner) |
| trim code found (PC1..PC4), imbalance PC2 −1.5 %, PC3 +3 % C | 8, 9, 7, 8 | 8, 9, 7, 8 |
| phase error before → after trim, worst (deg) | 0.69 → 0.23 | 0.79 → 0.25 |
| **S6** worst of 30 seeds × 4 clocks (deg), σ | **0.359**, 0.18 | **0.372**, 0.19 |

Run: `make pcgen KIT=sky130|ihp-sg13g2 F=13.56e6 Q=100 MC=30`; table committed in ffd8499 (2026-12-16), on the RC-sized design and 3-stage driver of that time (not rerun since).

Efficiency counts every source: Vdc, the gate-driver supply (which also holds the trim gates) and
the four timebase sources; core = power in the logic's R. The tank row is the small-signal resonance of the
whole bench at one node (switch off, partner clamped, as while it rings) against the formula with
C_tank measured at the same corner; a planted +20 % pad C makes it miss (test). It was the S4 figure until
issue 32; row S4 as written is the running frequency on the closed loop ("Row S4 as written" below). A large-signal fit
of the node's free ring while the switch is off gives 8 % higher frequency (SG13G2 18.99 vs
17.51 MHz): the logic's series R (ωRC ≈ 0.35) makes the ring not a single sinusoid, so the fit is
reported (`pcgen_freq.json`, detail) but not used as the S4 figure.
Monte Carlo: `.option seed=1..30` with the kits' mismatch sections (sky130 `tt_mm`, SG13G2
`mos_tt_mismatch`), trim code fixed from the nominal search; histogram
`build/<kit>/figures/pcgen_mc_hist.png` (+ `.txt` with the bins).

Planted fault (a), `tests/test_pcgen.py::test_efficiency_and_planted_fault_a`: the bench run by a copy of
the package patched with `tests/cases/faults/a_quarter_width_switches.patch`, whose netlist draws every switch
(all four) at a quarter of the design's width and fingers: the efficiency falls below the kit's S5 limit and
`odp.spec.check` returns FAIL for it.

## Layout (`make pcgen-layout KIT=...`, `odp/blocks/pcgen_layout.py`)

One phase = switch + 2N partner as one matched NMOS row (partner unit in the middle), the one-stage driver
(NMOS/PMOS rows in their rings), the **4-bit** binary trim switches as one row of equal units in ruler order
(bit b = 2^b units, every bit centred on the row; `ruler_order(4)` = `DCDBDCDADCDBDCD`) with one antenna diode
per trim gate beside them (issue 16, "Antenna protection of the trim gates" below), the fixed MIM and the
four trim MIMs (bit b = 2^b unit C); four phases placed 2 x 2 and joined by a second routing pass. The design
drawn is `small_design` (the `make pcgen` numbers, 4-bit bank, code 8/9/7/8); LVS compares against
`pcgen.schematic` of the same design (pins d1_0..d4_3 included, W/L and MIM sides).

| kit (13.56 MHz design) | size µm | complete DRC (antenna, density) | LVS (pins, sizes) | PEX |
|---|---|---|---|---|
| sky130 | 160.4 x 83.7 | Magic 0, KLayout 0, antenna 0, density 0 | match, 0 property errors | Magic extresist 15 257 R, 9 552 C |
| SG13G2 | 168.7 x 90.3 | run_drc.py full + antenna + density 0 | match, 0 property errors | kpex 2.5D 4 224 R, 39 451 C (fill) |

Run: `make signoff KIT=both` (profile short, 2026-12-17); table committed in 397b8c4.

(`make signoff KIT=both`, 2026-12-17, docs/signoff.md; the antenna diodes and the fill are described below.)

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

Run: kpex extraction of the SG13G2 generator layout (`make pcgen-layout KIT=ihp-sg13g2`) and `pc_series_r`; the command that summed the R rows was not recorded with the table. Table committed in e10febe (2026-12-16), not rerun since.

sky130: the same operating-point figure is −20.5 Ω on both PC3 and PC4 before and after (Magic's extracted
device against the schematic's; the wiring is under the 4-digit resolution of the op), i.e. Magic extresist
shows no wiring series R worth sizing on that kit; the rails are drawn there too (DRC/LVS clean above).

The router's own open/short check (`odp.route.connectivity`) is now **capm-aware** and on for both kits: a cut
the kit says the MIM encloses (rule `mim.enc_<cut>`: sky130 via3, SG13G2 topvia1) lands on the MIM top plate
where they overlap, so a MIM is two nets, not a plate-to-plate short (test: a MIM part is clean, a planted
met3 bridge between its plates is reported as a short).

## Antenna protection of the trim gates (issue 16)

The trim switches' gates `dN_b` are driven only from block pins: until the chip-level wiring lands on a driver, no
diffusion is on those nets, so the charge their metal collects during etching can only leave through the trim
switch's gate oxide (bit 0: one 0.42 x 0.15 µm gate on sky130, 0.15 x 0.13 µm on SG13G2). Every other gate of
the generator has a drain on its net. Measured on the `small_design` layout (`odp.signoff.flow.build_pcgen`),
with the kits' antenna checks (part of `k.signoff.drc`, below):

| check | before | after |
|---|---|---|
| SG13G2 `run_drc.py --antenna` (Ant.b: cumulative metal / gate area < 200 without a diode) | 84 markers on the 16 gate nets (Ant.b_Metal2 4, Metal3, Metal4, Metal5, TopMetal1, TopMetal2 16 each); cumulative ratio 249–881 | 0 |
| sky130 Magic `antennacheck` (flattened, extracted copy) | 4 nets (bit 0 of each phase), metal3, ratio 511 / 517 / 575 / 919 > 400 | 0 |

Run: the kits' antenna checks on the `small_design` layout (`k.signoff.drc` via `odp.signoff.flow.build_pcgen`, as `make signoff` runs them); table committed in 9ee9d7f (2026-12-17).

The full decks stay clean (Magic drc(full) 0 and sky130A_mr.drc 0; SG13G2 run_drc.py full deck 0), LVS matches
with pins and sizes (16 diodes paired on both kits), the block outline is unchanged (160.4 x 83.7 µm sky130,
168.7 x 90.3 µm SG13G2: the diode row sits right of the trim row, inside the width the MIM row already sets).

**Why a diode, not a jump to the top layer or shorter wiring.** SG13G2's Ant.b is *cumulative*: the deck adds each
metal's ratio up to TopMetal2, so a bridge on a top metal lowers the lower layers' figures but its own area counts
at the last step — 100 µm of minimum (2 µm) TopMetal2 alone is ~10 000 times the 0.0195 µm² bit-0 gate. Shorter
wiring cannot reach the limit either: 200 x 0.0195 µm² is 3.9 µm² of metal, about 20 µm of minimum Metal2, while
each `dN_b` pin is at the block's left edge, tens of µm to over 100 µm from its trim row, and the chip adds an
unknown length of its own to a block pin. A diode on the gate net, inside the block, protects whatever the parent
routes to the pin: with it the deck's limit is Ant.e = 20 000 (23x the worst ratio measured), and the sky130 tech
LEF's diode-adjusted metal limit (ANTENNADIFFSIDEAREARATIO PWL: 400 at ≤ 0.0125 µm², 2609 at 0.0225 µm²) is ~2630
for our diode, 2.9x the worst 919 (Magic itself skips a net with any non-FET diffusion, `tiedown alldiffnonfet`).
The diode is reverse biased at 0..VDD on a static net, so it costs a fraction of a fF.

**The diode** (`k.devices.diode`, drawn from layers; `odp.primitives.diode_row`; `pcgen_layout.trim_diodes`):
one per trim gate, an n+ diffusion in the p-substrate (anode = substrate, tied by the row's p-tap ring to vss;
cathode on met1, down to a met2 track per net and out to a met3 pad, as the device rows), the smallest the
rules allow:

| kit | device | size | set by | C at 0 V, hand (model) | ngspice |
|---|---|---|---|---|---|
| sky130 | `sky130_fd_pr__diode_pw2nd_05v5`: diff + nsdm (nsd.5a) + areaid.diode | 0.25 x 0.29 µm = 0.0725 µm², P 1.08 µm | licon.1 + 2 x licon.5a across, + 2 x licon.5c along | 1.35 fF/µm² x 0.0725 + 0.036 fF/µm x 1.08 = **0.137 fF** | 0.137 fF |
| SG13G2 | `dantenna`: Activ (no pSD, no NWell) under Recog.diode | 0.405 x 0.405 µm = 0.164 µm², P 1.62 µm | area > Ant.g 0.16 µm² (Cont + 2 x Cnt.c would fit 0.30 µm) | 0.937 fF/µm² x 0.164 + 0.0182 fF/µm x 1.62 = **0.183 fF** | 0.185 fF |

Run: the ngspice column by `tests/test_antenna_diode.py::test_junction_c_at_0v_is_the_models` (an AC run of the kit's diode model at 0 V); table committed in 9ee9d7f (2026-12-17).

(Model figures: sky130 `models_diodes.spice` `ndiode` cj = sw_nsd_pw_cj·1e-12 with tt sw_nsd_pw_cj = 1.35e-3,
cjsw = 3.6e-11·1e-6; SG13G2 `diodes.lib` darea cj0 9.371e-16, dperim cj 1.821e-17; tests/test_antenna_diode.py
holds the ngspice figure to the hand one within 3 %.) The kits' diode PCells stop at 0.45 µm (sky130 Magic
generator) and 0.48 µm (SG13G2 `dantenna_minW`); no DRC or LVS rule holds those, and the models scale with
area and perimeter. Reverse leakage at VDD: the extracted generator's op draws i(Vdd) −1.04 nA (sky130, was
−1.02) and −1.14 nA (SG13G2, was −0.48; 7 diodes at 1.2 V with the design's code).

**Schematic, LVS and extraction forms.** `pcgen.subckt_lines` has one diode per trim gate, `XDAn_b vss dn_b
<model> ...` (`ngspice.diode_line`), so layout and schematic come from the same `diode_min`.
- sky130: Magic's extraction writes a diode's area and perim as µm² x 1e12 and µm x 1e6 (the tech file's "bizarre
  scaling"), while the combined library's model reads µm² and µm — ngspice-45 applies no scale to it, and in
  Magic's units the 0.0725 µm² diode simulated as 98 µF leaking 0.14 mA at 1.8 V (the extracted generator's op
  showed i(Vdd) = −1.3 mA). So the LVS reference carries Magic's units (`lvs_reference`,
  `k.extra['diode_lvs_units']`) and the PEX netlist is turned back into the model's
  (`odp.signoff.sky130.model_units`). The diode is simulated in every bench (a uic transient with it runs at
  −40/27/125 °C, tt/ss/ff).
- SG13G2: the LVS reference is `DDAn_b vss dn_b dantenna w= l=` (run_lvs.py derives A and P from w and l and
  compares them, 1 %); kpex writes `X… vss dN_b dantenna w=4.05e-07 l=4.05e-07 m=1` (to float precision), which
  runs in ngspice with `.lib cornerDIO.lib dio_tt` (now in the kit's model lines; dio_ss / dio_ff follow the
  MOS corner as the caps do): the extracted op above includes it. **But the kit's dantenna model stalls ngspice-45
  in a transient started with `uic`**, which every bench does: the first pcgen transient with it stopped with
  "Timestep too small" at 86 ps (after 6 min); one dantenna stepped to 1.2 V made no progress through 2 ns for
  sides up to 0.6 µm at 27 °C, nor at 0.78 and 2 µm at 125 °C. The cause is its `darea` model: transit time
  tt = 700 ns together with a soft breakdown (nbv = 48.9); without either, or from an operating point, it runs
  in 0.02 s. So on SG13G2 the simulated netlists — `pcgen.schematic` and the extracted generator the benches
  read (`flow.extracted_generator`) — carry the antenna diodes as comments (`ngspice.unsimulated_diodes`, kit
  flag `diode_in_transient`); `pcgen.schematic(lvs=True)` and the layout keep them. On a static net held by an
  ideal source they are 0.18 fF and 0.1 nA: no bench figure can see them. `tests/test_antenna_diode.py` keeps
  the stall as a canary: when ngspice or the model changes and it runs, put the diodes back in.

**Antenna rules are part of every DRC** (`k.signoff.drc`, so of the sign-off's DRC step and of every cell,
primitive and block test): SG13G2 `run_drc.py --antenna` beside the full deck (the deck leaves Ant.* off unless
asked), sky130 Magic's `antennacheck` on a flattened, extracted copy (`k.signoff.antenna`, 1 s). Counts come from the reports (the .lyrdb,
Magic's printed violations), never from exit codes, and a run that did not reach its end marker raises.
Planted fault (i), tests/test_pcgen_layout.py: the generator with its diodes removed (every layer of the diode
cells but the met1 pad) fails the complete DRC on the antenna rule alone (SG13G2 Ant.b_Metal2 and the cumulative
steps above it; sky130 `antenna metal3 (ratio > 400)`), more markers than before the diodes since their rows'
tracks and pads add metal to the gate nets. The ratio at the kit's limit, on a lone gate with a metal2 run at
1.02x (fails) and 0.98x (passes): tests/test_gates_boundary.py item 7. The 4-bit adder tile is antenna-clean on
both kits without diodes (every gate net inside it has a drain on it; its input pins' runs are short).

## Density fill (issue 16)

The generator is closed as a finished block like the adder tile (`odp.route.fill.finish_block`): a prBoundary over
everything drawn, then the kit's fill. SG13G2's density rules are global minima (AFil.g 35 %, GFil.g 15 %,
M1..M5.j 35 %, TM1/TM2.c 25 %), which the drawn generator missed on every layer (9 density errors, one per rule);
the fill (`odp.route.fill.fill`, floating pieces on the filler purposes, metal pieces farthest from the metal
above and below first, aiming at the minimum + 5 %) brings them in: 0 density errors. sky130's density deck
(`met_min_ca_density.lydrc`) holds maxima of metal (minima of the uncovered share), which the generator meets
without fill (0 errors); without a prBoundary that deck divides by zero and reported nothing, so the wrapper now
refuses a layout it could not measure. Fill floats, so LVS is unchanged.

What the fill costs the phase nodes, SG13G2 (`make pcgen-fill-c KIT=ihp-sg13g2`, `pcgen_bench.fill_effect`): kpex
2.5D R+C of `small_design`'s layout with and without fill, C seen at each phase node by AC at 1.29·F, tt, 27 °C
(switch off, trim code as designed, the other pins at ground; the fill's capacitor-only nodes eliminated exactly,
`rc_reduce` floating):

| phase node | no fill (fF) | fill (fF) | added (fF) | of C_tank (1.111 pF) |
|---|---|---|---|---|
| pc1 (code 5) | 230.57 | 237.33 | +6.77 | +0.61 % |
| pc2 (code 8) | 274.20 | 284.48 | +10.28 | +0.92 % |
| pc3 (code 8) | 265.51 | 272.25 | +6.75 | +0.61 % |
| pc4 (code 11) | 313.50 | 324.58 | +11.08 | +1.00 % |

Run: `make pcgen-fill-c KIT=ihp-sg13g2`; table committed in d2df79c (2026-12-17).

(+0.6..1.0 % of C_tank moves f0 down by 0.3..0.5 %, less than one trim step (C_unit 14.4 fF = 1.3 % of C_tank); the sign-off retunes the trim code in
its closed loop.) The extracted netlist's fill nodes have no DC path: every reader of the extracted generator
eliminates them before an operating point (`flow.extracted_generator`, `pcgen_layout.pex_op`), as the adder bench
already did for the adder tile's fill.

## Closing the loop on the adder (`make pcgen-loop KIT=... NPAT=8 [JOBS=3] [RESUME=1]`, `pcgen_bench.loop`)

Bench: generator (schematic, or its own extracted netlist) + off-chip L, R_s, pads, driving the 4-bit ECRL
adder (`adder_bench.dut_text(k, dir, extracted=True)`: the R+C netlist of the finished tile) with the adder
bench's patterns and output load buffers. Our PCk peaks T/4 earlier than the adder bench's sines, so its
pattern sources and read windows are moved by T/4; the first 6 patterns let the tank settle and are not
judged. **S5 here = power into the adder's (and its load buffers') PC pins / (Vdc + gate-drive supply +
timebase + the ideal pattern sources).** The loss in the inductors' series R is metered (`prs`).

**Sizing on the adder, then tuning in the loop.** `design_for_adder` sizes C_tank, L and the trim spread
from the adder's per-phase RC (`extract_rc` under ideal sines). That is not enough: under the generator's
own waveform the adder is a smaller and non-linear C. Seen on SG13G2 with the RC-sized design: the node's
free ring came back to 0 at 0.79·T/2, swung to −0.45 V into the switch's junction before the switch
closed (ZVS residue 0.45–0.55 V) and S5 was 0.13–0.19. So `tune_loop` tunes on the loop itself, one loop
run (1 judged pattern) per step:
- `ring_ratio`: per phase, (T/2) / (time from switch-off until the node is back at 0) — > 1 rings too fast;
- `retrim`: per-phase trim codes from the phases' ring ratios (half gain);
- `retune_tank`: L·C scaled by the mean ratio (half step; the full step overshot 2x), with the least C: L at
  90 µH and the fixed MIM making up the rest (less C, less circulating current);
- Vdc scaled by v_peak / peak once the ring is within 10 %;
- 6 steps; the kept step is the most efficient one with the peak within 5 % and every pattern right.

The switch width is then chosen in the loop (`LOOP_WIDTHS` = 1, 2, 4 µm, one tuning each, in parallel;
saved in build/<kit>/figures/pcgen_loop_search.json for `RESUME=1`). Tests: `ring_ratio`, `zvs_residue`,
`retune_tank`, `retrim` on synthetic ZVS rings (tests/test_pcgen.py).

Width search, schematic generator on the **extracted adder**, tt, 27 °C, 13.56 MHz, Q = 100, L = 90 µH
(`make pcgen-loop`, µW). These runs measured a **1-pattern window**, which under-reads the core
(next paragraph); they rank the widths but are not the S5 figures:

| kit, switch | S5 | core | Vdc supply (of which inductor R) | gate drive | ZVS residue | peaks (V) |
|---|---|---|---|---|---|---|
| SG13G2 1 µm | 0.284 | 1.81 | 5.78 (1.07) | 0.58 | 0.079 V | 1.19–1.20 |
| **SG13G2 2 µm** | **0.327** | 1.80 | 4.53 (1.08) | 0.99 | 0.047 V | 1.19–1.21 |
| SG13G2 4 µm | 0.319 | 1.77 | 3.63 (1.07) | 1.91 | 0.063 V | 1.18–1.21 |
| sky130 1 µm | 0.216 | 4.03 | 17.5 (2.34) | 1.17 | 0.151 V | 1.78–1.80 |
| sky130 2 µm | 0.321 | 4.02 | 10.8 (2.36) | 1.70 | 0.139 V | 1.79–1.81 |
| **sky130 4 µm** | **0.352** | 3.97 | 8.42 (2.37) | 2.86 | 0.116 V | 1.78–1.82 |

Run: `make pcgen-loop KIT=sky130|ihp-sg13g2` (1-pattern window); table committed in 80f2b69 (2026-12-16).

Every point passes its pattern (margins 1.06 V SG13G2, 1.56 V sky130), phase errors within ±1.3°.
**Why a 1-pattern window is wrong:** the input sources hold the last pattern. So most of a 2-period
window carries repeated data, which ECRL dissipates far less on, because its outputs keep their charge.
The sky130 design chosen at 4 µm read 4.0 µW of core in its 1-pattern tuning run and 9.3 µW over the
8 judged patterns of the final run. The loop therefore tunes over 4 patterns (`tune_loop(npat=4)`); the
chosen widths were re-tuned that way (`RESUME=1 RETUNE=1 WIDTHS=...`).

**Closed loop, 8 judged patterns after 6 settling, tt, 27 °C, 13.56 MHz, Q = 100, one-stage driver**
(run again on 2026-12-16, 17:15–17:37, on a fresh tree whose build/<kit>/adder4 is the sign-off tile:
`make pcgen-loop KIT=ihp-sg13g2 NPAT=8 WIDTHS=2,4 JOBS=2 PEAK_OVER=0.04` and
`make pcgen-loop KIT=sky130 NPAT=8 WIDTHS=4 JOBS=1 PEAK_OVER=0.04`: width search, then the schematic and the
extracted generator; `build/<kit>/figures/pcgen_loop.json`, printed lines quoted). The extracted generator is
the adder-sized design, laid out, DRC/LVS clean and R+C extracted, run in its sign-off form (wire R below
10 Ω shorted, as `make signoff` does); L and Vdc are tuned again on it. µW:

| kit, generator | patterns wrong | margin | **S5** | core | Vdc supply (inductor R) | gate drive | timebase | ZVS residue |
|---|---|---|---|---|---|---|---|---|
| SG13G2 4 µm, schematic | 0 / 8 | 0.929 V | 0.600 | 4.31 | 6.22 (1.08) | 0.88 | 0.08 | 0.125 V |
| **SG13G2 4 µm, extracted** | **0 / 8** | 1.005 V | **0.539 ≥ 0.50** | 4.46 | 6.69 (1.26) | **1.42** | 0.16 | 0.169 V |
| sky130 4 µm, schematic | 0 / 8 | 1.320 V | 0.610 | 9.26 | 13.78 (2.41) | 1.36 | 0.05 | 0.221 V |
| **sky130 4 µm, extracted** | **0 / 8** | 1.463 V | **0.516 ≥ 0.50** | 9.72 | 15.48 (3.02) | **3.14** | 0.23 | 0.325 V |

Run: the `make pcgen-loop` commands above (2026-12-16, 17:15–17:37); table committed in 99b7170.

- Width search in the loop (4-pattern tuning runs): SG13G2 2 µm 0.546, **4 µm 0.560**; sky130 only 4 µm was
  tuned (0.566). The sky130 figures repeat the earlier run of the same commands to the fourth digit.
- **This design is now `pcgen_layout.small_design`** (its numbers, 4 significant digits): the generator the
  layout draws, `make signoff` checks and the views describe. Until this run `small_design` held an older
  RC-sized design (core RC from an older adder: 134–151 fF, 21–23 kΩ against 390–418 fF, 9.6 kΩ now, and a
  2 µm switch on SG13G2); on the RC-model bench its extracted sky130 cell read S5 0.414 and, tuned in the
  loop, 0.498.
- The sign-off judges S5 on this loop (odp/signoff/flow.py `loop_task`: the extracted generator driving the
  extracted adder, L, Vdc and trim tuned on the pair with `tune_loop(iters=2, fixed_c=True)`, 8 judged
  patterns, all of which must be right); the RC-model load is reported beside it for information.

Before (3-stage chain, same commands then with `RESUME=1 RETUNE=1 WIDTHS=2` / `WIDTHS=4`): SG13G2 2 µm
0.522 schematic / **0.389** extracted (gate drive 1.00 / 2.93 µW); sky130 4 µm 0.555 / **0.385** (2.91 / 9.29 µW).

### Gate drive of the drawn driver (where the 3x went)

Measured on the `small_design` generator (RC-model load, tt, 27 °C, 13.56 MHz, Q = 100, `pcgen_bench.simulate`),
the schematic against its extraction, and the extraction with parts of it removed:

| gate drive, µW | sky130 | SG13G2 |
|---|---|---|
| schematic, 3-stage chain | 2.81 | 0.98 |
| extracted, 3-stage chain | 8.95 | 2.93 |
| extracted, every C card removed (devices and junctions kept) | 3.22 | 1.02 |
| extracted, junction AD/AS/PD/PS zeroed (wire C kept) | 8.61 | – |
| extracted, C of the phase's routing removed | 5.87 | – |
| extracted, C inside the driver cells removed | 5.90 | – |

Run: `pcgen_bench.simulate` on the `small_design` schematic and on its extraction; the commands that removed parts of the extracted netlist were not recorded with the table. Table committed in 281c6c2 (2026-12-16), before the one-stage driver; not rerun since.

- It is the **wiring C of the driver chain**, not the junctions: sky130's junction areas add 0.34 µW; the
  rest (5.7 µW, ≈ 35 fF per phase at 1.8 V) is wire. Half of it is the phase's routing of the chain nets
  (i0 5.0, i1 4.1, g 5.1 + 2.8 fF inside the switch row), half is inside the six inverter-half cells
  (each pin's met2 track and met3 access pad: ≈ 1.5 fF on Y, 0.9 fF on A per half).
- SG13G2 (kpex, flat): per phase i0 7.4, i1 6.4, g 8.4–9.5 fF, mostly to vdd and vss; the switch gate g
  couples 1–3 fF to the PC rails (small). Without any C card the extracted cell's S5 is 0.506 against the
  schematic's 0.511, so the layout's whole S5 loss on this bench was parasitic C.
- The first two stages were minimum devices: each net between stages carried 6–7 fF of wire to feed about
  1 fF of gate. The chain bought nothing. One inverter of w_sw/3 (`pcgen.DRIVER_STAGES = 1`) now drives
  the switch gate from the timebase: extracted gate drive 3.22 µW (sky130) / 0.92 µW (SG13G2) on the same
  bench, S5 0.425 / 0.504 (extracted), 0.557 / 0.553 (schematic).
- What moves to the timebase: its sources now charge the inverter's input (w_sw/3 + 2·w_sw/3 of gate) as
  well as the tb wiring they already charged. Measured as the charge the tb sources deliver per period
  (same bench, extracted `small_design`): sky130 30.0 → 30.7 fF per phase, SG13G2 17.4 → 20.4 fF. Were a
  Vdd-fed buffer to deliver it (Vdd·Q·F), that is +0.13 / +0.23 µW against the −5.7 / −2.0 µW of gate
  drive: the fix holds under that stricter count too. The bench meters the timebase, as before, as the
  real power of its ideal sources (0.12 / 0.23 µW in the loop above); most of the tb charge is the top-level
  tb wiring of the 2 x 2 placement, which neither count attributes to the generator (see Not done).
- The schematic is not given the layout's junction areas: SG13G2's model computes them when as = 0
  (0.34 µm diffusion, the same as kpex extracts); on sky130 they are 0.34 µW of the 5.7 µW and are left out
  of the schematic (Netgen would compare them against Magic's per-unit values).


## F, Q, supply and temperature (RC model; `make pcgen-fq`, `make pcgen-pvt`)

Not measured on the current design. The efficiency-vs-F and vs-Q plots (docs/img/pcgen-fq-<kit>.png) and the
F/Q and supply/temperature tables that stood here were of the older RC-sized design with the 3-stage driver
(committed in e10febe, 2026-12-16); they no longer describe the generator the layout draws, and were removed.
Rerun on the loop-tuned design, the RC-model bench is off tune (see "Not done"), so the sweeps have to move to
the closed loop on the extracted adder before they are run again (`make pcgen-fq`, `make pcgen-pvt`: minutes
per point on SG13G2, ~15 min per point on sky130). What that older run showed, for the record: sky130 at
ss −40 °C, 1.4 V did not simulate (ngspice stops on a BSIM4 fatal parameter check, Pclm < 0, Drout < 0, in the
bin of the 1 µm switch unit `nshort_model.24`); `pvt` now records such a point as failed and goes on.

## The tank's small-signal resonance (design note)

The figure the sign-off held as S4 until issue 32 (`pcgen_bench.tank_resonance` against 1/(2π√(L·C_tank)) with
the cell's C from `node_cap` at the same corner, the logic as its RC model; `_s4`, `--only-freq`): the
extracted generator's tank resonates within 1.6 % of the formula at every corner. From `make signoff KIT=both`
(profile short, 2026-12-17), committed in 5edf6df as docs/figures/signoff-<kit>.json, f_ac/f_LC − 1:

| kit | tt 27 °C | ss −40 °C | ff 125 °C | ss −40 °C low supply | ff 125 °C high supply | f_ac at tt |
|---|---|---|---|---|---|---|
| sky130 (1.8 V; 1.6 / 1.95 V) | +0.01635 | +0.01639 | +0.01638 | +0.01636 | +0.01634 | 15.255 MHz (f_LC 15.010) |
| SG13G2 (1.2 V; 1.08 / 1.32 V) | +0.01579 | +0.01542 | +0.01555 | +0.01534 | +0.01544 | 16.047 MHz (f_LC 15.797) |

It says the tank is what its parts say (L, pad, cell, logic C add up); it is not the generator's frequency.
`make pcgen` writes the same comparison on the schematic as row `PCGEN_TANK_AC` (not a spec row).

## Row S4 as written: the running frequency on the closed loop (issue 32)

S4 = f_run/f_LC − 1 on the extracted generator driving the extracted adder (`odp.signoff.flow`: at tt the S5
closed loop itself, tuned on the loop, one run for two figures; at ss −40 °C and ff 125 °C one closed-loop run of
the design as built, kind `pcgen_loop_freq`: its drawn L, Vdc and trim code, not retuned at the corner, as a board
is set once; 4 patterns). f_run: upward crossings of 10 % of the peak (the node leaving its clamp; a mid-swing
crossing moves with the data-dependent peak, ±3 % per period against ±0.2 %) over the run's measured window, per
phase (`pcgen_bench.running_freq`). f_LC = 1/(2π√(L·C_tank)) with the loop's L and C_tank by AC on the same
netlists (`pcgen_bench.loop_tank_cap`): extracted generator with the node's switch off and its partner clamped,
extracted adder with its load buffers and input sources, pad C; the node at v_peak/2 with 1 V AC at 1.29·F (where
`node_cap` measures for the sizing), the other phases held at 0 V. The value is the phase farthest from its f_LC;
all four are in the figure's detail.

From `make signoff KIT=both` (profile short) at 674eb15, figures printed at c6c0429 (2026-12-17; the package's
source is the same), docs/figures/signoff-<kit>.json:

| kit, point | f_run (MHz) | f_LC (MHz) | C_tank (pF) | L (µH) | **S4** | adder patterns wrong in that loop |
|---|---|---|---|---|---|---|
| sky130 tt 27 °C 1.8 V (S5 loop, tuned) | 13.5606 | 18.9158 | 0.8583 | 82.48 | **−0.2831** | 0 of 8 |
| sky130 ss −40 °C 1.8 V (as built) | 13.5550 | 18.1236 | 0.8569 | 90.00 | **−0.2521** | 3 of 4 |
| sky130 ff 125 °C 1.8 V (as built) | 13.5634 | 18.0831 | 0.8607 | 90.00 | **−0.2499** | 2 of 4 |
| SG13G2 tt 27 °C 1.2 V (S5 loop, tuned) | 13.5605 | 19.0194 | 0.8145 | 85.97 | **−0.2870** | 0 of 8 |
| SG13G2 ss −40 °C 1.2 V (as built) | 13.5569 | 18.4037 | 0.8310 | 90.00 | **−0.2634** | 4 of 4 |
| SG13G2 ff 125 °C 1.2 V (as built) | 13.5621 | 18.7970 | 0.7966 | 90.00 | **−0.2785** (pc3) | 0 of 4 |

At the extreme corners the generator as built (L 90 µH as drawn, the drawn Vdc and trim code) does not drive the
adder correctly on sky130 (ss, ff) nor on SG13G2 at ss: S4 does not depend on the patterns, but these loops are not
working adders. S1 and S5 on the closed loop at the extreme corners are not built (spec/unmet.json, row 'corners');
this is what that work starts from. (An earlier run of the same bench, at 10b9ffd, retuned L, Vdc and the code at
each corner in one step: −0.2755 / −0.2800 on sky130 and −0.2824 / −0.2920 on SG13G2, with 2 of 4 and 3 of 4
patterns wrong at ss.)

The generator runs at the timebase's F by construction, and its tank is tuned for zero-voltage switching at
about 1.3·F with the large-signal C (the small-signal C at mid-swing is lower, so f_LC ≈ 1.4·F): the row misses
on both kits by the topology's design and is listed in spec/unmet.json.

## Against the paper (Mahmoodi-Meimand and Afzali-Kusha, *Efficient Power Clock Generation for Adiabatic Logic*, §3.2, Table 2: synchronous 2N, 77 % at 10 MHz, 3.3 V)

Ours:
- on the RC model: 0.506 / 0.519 (sky130 / SG13G2) at 13.56 MHz (the Results table above, older design); the
  sweep against F that would give the 10 MHz point was removed (section "F, Q, supply and temperature");
- closed on the extracted adder at 13.56 MHz, one-stage driver: 0.577 / 0.610 (SG13G2 / sky130) with the
  schematic generator, and 0.517 / 0.516 with the extracted one (0.39 / 0.385 with the old 3-stage chain).

What limits it, in order (hand budget: docs/hand-analysis.md, "S5 again"):
1. **The load is small.** The paper's CLA is ≈ 5 pF per phase (Table 1), so the tank's C *is* the logic and
   every joule circulating is useful. Our extracted 4-bit adder dissipates 3.9 µW (SG13G2) / 9.3 µW
   (sky130) under the generator.
2. **Fixed C that only loses.** The off-chip L ≤ 90 µH forces C_tank ≈ 0.92 pF at f0 = 1.29·13.56 MHz.
   The inductor's R then costs 1.1–1.3 / 2.4–2.8 µW whatever the load.
3. **Switches and gate drive.** At the best width, conduction + gate drive ≈ 2.1 / 4.4 µW (hand). The
   extracted one-stage driver still costs 1.6x / 2.3x its schematic's gate drive (1.40 / 3.14 µW against
   0.88 / 1.36): the switch-gate wire and the cells' access pads.
The efficiency rises with Q and with the logic's size: with a lossless switch it would be 0.74 / 0.77.

## Not done

- The drawn driver still costs 1.6x (SG13G2) / 2.3x (sky130) its schematic's gate drive: the switch gate
  wire (g: 5.1 + 2.8 fF on sky130) and each row's met2-track + met3 pad per pin (`m3_access`). A compact
  inverter cell (NMOS and PMOS on one gate stripe, no per-pin pads) would take most of the rest.
- The sky130 schematic carries no junction areas (0.34 µW of gate drive on the 3-stage design).
- The timebase nets carry 17–31 fF per phase of wiring (top-level routing from the pins across the 2 x 2
  placement); the bench counts only their sources' real power, not Vdd·Q·F (1.6 / 5.4 µW, SG13G2 / sky130).
- The loop's width search as run (`make pcgen-loop`): SG13G2 2 and 4 µm only, sky130 4 µm only.
- The F/Q and PVT tables (removed) were measured with the 3-stage chain and the older RC-sized design. Rerun on
  the loop-tuned design (2026-12-16, `make pcgen-pvt` / `make pcgen-fq KIT=sky130`), the RC-model bench no
  longer describes it: L and the fixed MIM were tuned on the real adder, which under the generator's waveform
  is a smaller, non-linear C, so on the RC model the tank is off tune and the peaks sit 8–11 % low at the
  design's Vdc (sky130 1.60–1.65 V for 1.8 V, SG13G2 1.07–1.11 V for 1.2 V) while S5 reads 0.73 (both kits) at
  tt/27 °C against 0.516 / 0.539 in the closed loop; sky130 ss did not simulate at all six points (the BSIM4
  fatal check noted above). Those numbers were not taken, and the old plots and tables were removed. The
  F/Q and PVT sweeps have to move to the closed loop (minutes per point on SG13G2, ~15 min per point on sky130).
- The loop's efficiency figure is tt 27 °C only. The PVT sweep (`make pcgen-pvt`) is still on the RC model.
- The F/Q and PVT sweeps are on the RC model, not on the extracted adder (an extracted-adder run takes
  minutes per point).
- `m3_access` (pcgen_layout) still gives build_row's inner met2 tracks a met3 pad; moving it into
  `odp.primitives.device_row` is shared code (H-E) and was left.
- The tank's small-signal resonance (design note) uses the logic C extracted at tt, 27 °C for every corner.
