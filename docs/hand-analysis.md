# Hand analysis: the specification table S1–S6 on SKY130 and SG13G2

Every limit below is the specification's (`spec/spec.json`, held against the specification as first written by
`tests/test_spec_written.py`) and printed by `python -m odp.spec`; this document works out why each row can be met,
or why it is not. References: "thesis" is Panda, *Investigating the Tolerance of Wirelessly Powered Charge-Recycling
Logic to Power-Clock Phase Difference Deviations* (M.S. thesis, Stony Brook University); "paper" is
Mahmoodi-Meimand and Afzali-Kusha, *Efficient Power Clock Generation for Adiabatic Logic*. Both are cited by
section, figure, table or equation.

## 0. Kit numbers (measured, reproducible)

    python -m odp.bench.kitfacts --kit sky130        # ~25 s, writes build/sky130/kitfacts.json
    python -m odp.bench.kitfacts --kit ihp-sg13g2    # ~3 s

Minimum-length device (sky130 L = 0.15 µm, SG13G2 L = 0.13 µm), W = 1 µm. Vth: constant current
100 nA·W/L at |Vds| = 50 mV. Ron: Vds/Id at |Vds| = 50 mV times W. C: 1 MHz AC, per µm width.
Columns −40 / 27 / 125 °C.

| quantity | sky130 tt | sky130 worst | SG13G2 tt | SG13G2 worst |
|---|---|---|---|---|
| Vtn (V) | 0.743 / 0.693 / 0.632 | fs −40: 0.807 | 0.493 / 0.452 / 0.382 | ss −40: 0.550 |
| \|Vtp\| (V) | 0.919 / 0.762 / 0.539 | sf −40: 1.026 | 0.495 / 0.449 / 0.368 | ss −40: 0.568 |
| Ron·W n, Vgs = Vnom (Ω·µm) | 675 / 845 / 1109 | ss 125: 1281 | 675 / 733 / 883 | ss 125: 941 |
| Ron·W p, Vgs = Vnom (Ω·µm) | 3703 / 3699 / 3669 | sf −40: 4232 | 1822 / 1978 / 2145 | ss 125: 2521 |
| Ron·W p at S1 low end (1.4 / 0.9 V) | 5845 / 5393 / 5020 | sf −40: 7328 | 3049 / 3158 / 3194 | ss 27: 4023 |
| Cgg n on (fF/µm) | 1.52 | | 2.00 | |
| Cgg p on (fF/µm) | 1.36 | | 1.64 | |
| Cdd n / p, junction + overlap (fF/µm) | 0.93 / 0.68 | | 1.02 / 0.87 | |
| MIM (fF/µm², 10×10 µm) | 2.06 | | 1.52 (tt), 1.67 (ss: cap_wcs), 1.37 (ff) | |
| MIM matching A_C (%·µm) | 0.47 | | 1.0 | |
| metal sheet R (mΩ/□) m1..m5 | 125,125,47,47,29 | | 110,88,88,88,88; TM1 18, TM2 11 | |

Sources of the file-read rows: sky130 `combined/continuous/models_global.spice` (`sw_mm_cmim =
4.7e-3`, used in `models_capacitors.spice` line 106 as σ = sw_mm_cmim/√(w·l)); SG13G2
`ngspice/models/capacitors_mod_mismatch.lib` line 58 (`agauss(1, 0.01)`, scaled by 1/√(l·w·1e12));
sheet R from the Magic extraction techs (`sky130A.tech` line 4990–4994, `ihp-sg13g2-extract.tech`
lines 82–88, default style). sky130 drain C is with AD = 0.29 µm·W passed explicitly (the model
has no junction otherwise); SG13G2 uses the model default z1 = 0.34 µm.
**Corner names:** sky130 `sf` gives fast NMOS / slow PMOS (Vtn 0.629 < tt, |Vtp| 0.865 > tt),
reversed from the kit README as TOOLCHAIN says; SG13G2 `sf` is slow NMOS / fast PMOS.

ECRL reference circuit (all figures below marked "ring"): `tests/cases/sizing/ecrl_ring_<kit>.sp`,
four dual-rail ECRL buffers (thesis §2.2.1, Fig. 2.3) on PC1..PC4, fed back with swapped rails so
every gate switches every cycle (worst-case activity, no ideal inputs), all devices 0.84/0.15
(sky130) or 0.5/0.13 (SG13G2), 5 fF per rail. Run by `odp.sizing.extract_rc` under ideal 0..V
sine clocks (`tests/test_sizing.py`).

| ring, tt 27 °C | f = 1 | 5 | 13.56 | 27.12 | 50 | 100 MHz |
|---|---|---|---|---|---|---|
| sky130 1.8 V: E per phase (fJ) | 8.9 | 11.74 | 11.86 | 11.65 | 11.64 | – |
| sky130: C (fF) | 19.9 | 21.5 | 19.1 | 17.1 | 15.6 | – |
| SG13G2 1.2 V: E per phase (fJ) | 4.6 | 6.23 | 6.11 | – | 5.88 | 5.86 |
| SG13G2: C (fF) | 24.5 | 25.8 | 21.6 | – | 16.9 | 15.0 |

SG13G2 ring at 13.56 MHz: E = 3.33 / 6.11 / 8.62 fJ at 0.9 / 1.2 / 1.5 V.

## A. The RC model and its formulas (paper §3.1)

A power clock swinging 0..V is V/2 + (V/2)·sin ωt: its AC amplitude is V/2. Into a series R-C,
I_L(rms) = (V/2)/(√2·|Z|), so with |Z| ≈ 1/(ωC): **C = 2√2·I_L/(ωV) = √2·I_L/(π·V·f_c)** — the
paper's eq. 2 is consistent for I_L = rms of the AC current and V = the clock's peak. It neglects R
(it returns 1/(ω|Z|) = C/√(1+(ωRC)²)); `odp.sizing.rc_from_measure` uses the exact
C = 1/(ω√(|Z|²−R²)) and keeps the paper's value in `RC.c_paper_f` (ring at 13.56 MHz: 21.6 vs
20.9 fF; at 0.6–0.7 V the two differ by up to 30 % because R is no longer small). R = P_L/I_L²
(eq. 1) with P_L the mean power. Verified in ngspice on four known series networks (1 k/1 p,
200/5 p, 5 k/100 f, 50/20 p): all R and C within 0.5 % on both kits (test asks 2 %).

**Fixed factor.** Thesis §2.1.2, eq. 2.9: E = 2(RC/T)CV², T = ramp time. For the sine,
I²R/f = (V²/8)·ω²C²R/f = (π²/2)·f·R·C²·V². With T = the rise from 0 to V = half a period,
2(RC/T)CV² = 4fRC²V², so **E_sine = (π²/8)·2(RC/T)CV² = 1.234·2(RC/T)CV²** (with T = 1/f
the factor would be π²/4). With R and C taken from the same run, E = I²R/f holds identically —
checking S3 at the extraction point can never fail.

## S1 — adds correctly at 1.4–1.8 V (sky130), 0.9–1.2 V (SG13G2) peak: **met on the first 16 of 512 patterns at the sign-off points; all 512 not run there (unmet list, row S1)**

An ECRL gate evaluates when the clock rises past |Vtp| and the pull-down network beats the
cross-coupled PMOS. Worst |Vtp|: sky130 sf −40 °C 1.026 V → 0.37 V overdrive at 1.4 V;
SG13G2 ss −40 °C 0.568 V → 0.33 V at 0.9 V. Pull-down Ron·W at the low end (NMOS gate driven by
the previous stage's full swing) is 4–7× below the PMOS, so a 2–3 high series stack still wins.
Measured (ring, 13.56 MHz): SG13G2 at 0.9 V full swing alternating at ss, fs, sf × −40/125 °C;
still correct at 0.7 V (ss, fs −40 °C), stuck at 0.6 V ss −40 °C. sky130 at 1.4 V full swing at
ss, sf, fs × −40/125 °C; at sf −40 °C still correct at 1.2 V (full swing) and 1.0 V (0.89 V
swing). Margin ≈ 0.2 V on both kits for a buffer; the adder's series stacks eat part of it — the
bench (issue 5) at ss/ff, −40/27/125 °C is the test.

## S2 — correct with one phase off by up to ±30°: **judged at tt/27 °C, ss/−40 °C (low supply end) and ff/125 °C (high end) on 8 patterns per clock and offset; the row's 64-pattern set not run at the sign-off (unmet list, row S2)**

Until 2026-12-17 the row was judged at tt only, on 1 pattern, and passed there while both extracted tiles failed it at
ss/−40 °C at the low end: the gate on the moved clock kept the previous pattern's value. The NMOS trees were widened
until the extracted tiles pass (SG13G2 wn 4.0 µm, sky130 3.36 µm, PMOS at 0.5 / 0.42 µm; docs/adder4.md, "S2 at the
slow cold corner").

Thesis §4.2.1: the ECRL adder's outputs stay correct from 40° to 140° at 10,
13.56, 50, 100 MHz; power of the next clock rises steeply beyond 120° (Table 4.5:
PC2 0.39 → 0.60 µW at 120°, 2.37 µW at 140°). ±30° (60°..120°) is inside the functional window;
it is a function row (errors = 0), power at ±30° is reported, not limited.

## S3 — energy vs the extracted-RC model within 30 %: **judged as written; misses by construction (−38 %)**

The row as written (issue 32): E = 2(RC/T)CV² (thesis, section 2.1.2, eq. 2.9), summed over the four
phases, R and C of each phase from the sinusoidal extraction (`odp.sizing.extract_rc`) at the operating
frequency f = 13.56 MHz, and T the ramp of a four-interval power clock (thesis, chapter 1: evaluate, hold,
recover, wait), **T = 1/(4f)** (`odp.sizing.ramp_time`). For a 0..V sine, E_meas = I²R/f =
(π²/2)·f·R·C²·V²/(1 + (ωRC)²), and 2(RC/T)CV² at T = 1/(4f) is 8·f·R·C²·V², so

**E_meas/E_model = (π²/16)/(1 + (ωRC)²)**, i.e. −38.3 % (ωRC → 0) and further below with the
extracted adder's ωRC of 0.2–0.4, whatever the circuit, good or bad. (At T = 1/(2f) the same ratio is
π²/8, +23.4 %.) The row therefore misses on every layout; it is judged as written
(`odp.signoff.flow`, kinds `adder_rc` / `adder_energy` with S3 riding on it, `adder_bench.s3_error`) and
listed in spec/unmet.json, the design is not bent to it. Checked on a simulated series R-C
(`tests/test_sizing.py::test_s3_model_against_a_simulated_series_rc`, both kits): π²/16 and π²/8 within 1 %.
At 10 and 30 MHz the pure model misses by more again (the loss is a per-cycle residue, below).

### S3P — the two-term model, an added row beside S3 (formerly S3's revised model)


Non-adiabatic loss per evaluation ≈ ½·C·Vtp² (the output is left at |Vtp| when the PMOS cuts
off during recovery, thesis §2.2.1). Per ring gate (switching rail ≈ 10 fF):
sky130 ½·10 fF·0.76² ≈ 2.9 fJ; SG13G2 ½·8 fF·0.45² ≈ 0.8 fJ. Adiabatic term at 13.56 MHz with
R = Ron_p/W (sky130 3700/0.84 = 4.4 kΩ, SG13G2 1978/0.5 = 4.0 kΩ), T = 36.9 ns:
(π²/8)·2(RC/T)CV² ≈ 0.010 fJ (sky130) and 0.003 fJ (SG13G2) — **≈ 300× smaller**. Measured ring
energy is 11.9 / 6.1 fJ per gate and cycle (both rails, cross-over current) and **flat within 3 %
(sky130, 5–50 MHz) / 5 % (SG13G2, 5–100 MHz)**. The extracted R (160 kΩ sky130, 145 kΩ SG13G2)
is therefore an effective R that carries the non-adiabatic loss; a pure RC model E ∝ f fitted at
13.56 MHz predicts 0.74× at 10 MHz (−26 %) and 2.2× at 30 MHz (+121 %) and 3.7× at 50 MHz:
S3 as written fails for every layout, good or bad. The added row S3P holds the predictive model
**E(f) = E_na + (π²/8)·2(R_a·C/T)·C·V²**, E_na and R_a fitted by `odp.sizing.fit_two_term` from
extractions at 13.56 and 27.12 MHz (same supply), then predicted at 10, 30, 50 MHz and under the
real generator's waveform; limit |E_meas/E_model − 1| ≤ 30 %. Test
`test_s3_pure_rc_misses_two_term_model_holds` shows on both kits that the pure model misses
at 50 MHz by more than 30 % and the two-term model does not. Where it can still fail: the
generator's non-sinusoidal wave (2N: clamped half-sine) changes the slope at |Vtp| and so E_na;
a layout with large wire R raises R_a. Supply is not extrapolated (E ∝ V^1.4 measured, not a
law we can derive); extraction is redone per supply.

## S4 — generator frequency within 5 % of 1/(2π√(LC)): **judged as written on the closed loop; misses (≈ −0.28)**

As written (issue 32): the generator's **running** frequency, settled, on the closed loop of the extracted
generator driving the extracted adder, against 1/(2π√(L·C_tank)) with C_tank measured by AC on the same
netlists (`odp.signoff.flow.s4_record`, `pcgen_bench.loop_tank_cap`, `running_freq`). The 2N generator is
driven: its switches follow the timebase, so it runs at F = 13.56 MHz, and L is chosen so that the node's
free ring while its switch is off lasts T/2 (zero-voltage switching), i.e. at f0 = 1.29·F ("Why the tank
resonates at 1.29·F", docs/pcgen.md) with the C the ring sees at full swing. The small-signal C_tank at
mid-swing is below that large-signal C, so f_LC comes out near 1.4·F: f_run/f_LC − 1 ≈ −0.28 on both kits.
A generator that ran at its LC frequency would not switch at zero voltage; the row misses by the topology's
design and is listed in spec/unmet.json. What the paragraph below argued (the C the formula uses) is the
tank's small-signal resonance against the same formula, now a design note (docs/pcgen.md).


Pull: Δf/f = −½·ΔC/C, so 5 % allows a 10 % error in the C the formula uses. C_tank is defined
(issue 6 bench) as everything on the phase node: logic (by `extract_rc`), pad + ESD, routing,
trim bank, switch drain. Data dependence of the dual-rail logic: ring C equal on the four phases
within 0.1 %; one rail always switches (paper §3 and §3.1). The logic C itself moves with
frequency (ring 21.6 → 17 fF from 13.56 to 50 MHz) and with supply, but logic is ≈ 0.2 pF of a
C_tank ≥ 1.4 pF (see S5), so a 25 % change in it is < 4 % of C_tank → < 2 % in f.
Temperature: MIM TC1 = 3.6 ppm/K (SG13G2 `capacitors_mod.lib` line 45), negligible.

## S5 — efficiency ≥ 50 % at 13.56 MHz, Q = 100: **met at tt on the closed loop with ideal timebase and data sources; not measured with real drivers (unmet list, bench 4)** (sky130 was lowered to 40 % until 2026-12-16; restored, see the end of this section)

"Delivered" = energy from every source in the bench: the generator's DC supply, the on-chip
gate-driver supply, and the timebase sources (their charge into the first driver gates).
Core dissipation = power drawn by the adder from PC1..PC4. Not counted as core: trim bank,
switches, pads.

Inductor range 10 nH–100 µH (`odp.sizing.L_MIN_H/L_MAX_H`: below, bond wire ≈ 1 nH/mm and board
traces are of the same size; above, SMD parts self-resonate near 10 MHz). At 13.56 MHz,
L ≤ 100 µH needs **C_tank ≥ 1.38 pF** per phase, while the 4-bit adder is ≈ 26 gates (4 carry,
4 sum, ≈ 18 alignment buffers, thesis Fig. 3.20), ≈ 7 per phase, ≈ 0.2 pF: pad, ESD and an
added MIM make up the rest (a real pad + ESD is 0.5–2 pF anyway). Per phase and cycle, taking
E ≈ 8 fJ (SG13G2, larger gates than the buffer) and 12 fJ (sky130) per gate:

| per phase, fJ/cycle | SG13G2 1.2 V | sky130 1.8 V |
|---|---|---|
| core, 7 gates | 56 | 84 |
| tank 2π·½C(V/2)²/Q, C = 1.5 pF | 17 | 38 |
| switch conduction ≈ tank·(R_sw/2R_s), R_s = 1/(ωCQ) = 78 Ω | 80/W | 206/W |
| switch gate drive (1.3 × Cgg·W·V²) | 3.7·W | 6.3·W |
| switches at optimum W (2√(ab)), W ≈ 4.6 / 5.7 µm | 34 | 72 |
| **efficiency** | **52–56 %** (70 % without switches) | **43 %** |

This first estimate clears the specification's 50 % on SG13G2 (thin margin) and not on sky130 (43 %),
where tank loss and gate drive grow with V² (3.24 V²) and ECRL core loss only ≈ V; the sky130 limit was
held at 40 % on it until 2026-12-16 (restored below). On this estimate 50 % on sky130 would need C_tank ≈ 0.9 pF (L ≈ 150 µH, outside the practical range) or a
larger core. The paper's 77 % (§3.2, Table 2) is at 3.3 V with a 5 pF CLA per phase (Table 1)
driving its own tank: core C ≈ C_tank, which a 4-bit adder cannot give.

### S5 again, with the adder's measured load (2026-12-16)

The table above guessed the core at 56 / 84 fJ per phase and cycle. The closed loop (`make pcgen-loop`)
now measures it, under the generator's own waveform (a half-period pulse, flat zero between) and over
4–8 patterns. The load is the extracted 4-bit adder with its output loads, at tt, 27 °C, 13.56 MHz:

- **SG13G2: 3.38 µW (62 fJ/phase/cycle)**;
- **sky130: 9.34 µW (172 fJ/phase/cycle)**.

A 1-pattern window reads only 1.8 / 4.0 µW. The input sources hold the last pattern, and ECRL dissipates
far less on repeated data, because its outputs keep their charge. So the loop tunes and measures over at
least 4 patterns (`tune_loop(npat=4)`).

Budget of the ZVS 2N node (code: `odp.sizing.generator_budget`; command
`python -m odp.sizing --kit K --p-core W`, device numbers from `python -m odp.bench.kitfacts --kit K
--corners tt`, tt 27 °C):

- C_tank is set by L and f0 alone: f0 = 1.29·F = 17.5 MHz (ZVS), L ≤ 0.9·100 µH → C_tank = 0.92 pF.
  The pad, the adder and the MIM only share it, so the 0.5 pF pad assumption does not change the loss.
- Inductor current: ramp ±Ia = Vdc·T/(4L) while the switch is on (mean square Ia²/3), ring of amplitude
  ω0·C·(Vpk − Vdc) over ±θ = ±2.03 rad while it is off (mean of sin² = ½ − sin2θ/4θ = 0.598).
  Loss in R_s = ω0·L/Q = 99 Ω.
- Switch conduction: ½·Ia²/3·R_on per node, R_on = 733 / 845 Ω·µm ÷ W (SG13G2 / sky130 at Vgs = Vdd).
- Gate drive: switch gate + 3-stage taper-3 chain = 4.93 / 3.74 fF per µm of switch, × Vdd²·F.
- Conduction falls as 1/W and gate drive rises as W: at the optimum they are equal.

| 13.56 MHz, Q = 100, L = 90 µH, µW | SG13G2 1.2 V | sky130 1.8 V |
|---|---|---|
| core (measured load, above) | 3.38 | 9.34 |
| inductor R | 1.21 | 2.72 |
| switch conduction + gate drive at the optimum W (2.7 / 3.3 µm) | 1.03 + 1.03 | 2.18 + 2.18 |
| **efficiency, hand** | **0.508** | **0.569** |
| the same at the widths the loop search chose (2 / 4 µm) | 0.501 | 0.566 |
| with a lossless switch and no gate drive | 0.736 | 0.774 |
| limit held at the time | 0.50 | 0.40 (the specification's 0.50 from 2026-12-16) |

On SG13G2 the hand figure meets the specification's 50 % with no margin. On sky130 it clears both the 40 %
held at the time and the specification's 50 %. The measured figures are in docs/pcgen.md ("Closing
the loop"): the schematic generator comes within the hand figure; the extracted generator loses more in
gate drive than the hand budget, which counts no wiring.

**Measured after the driver fix (2026-12-16).** The extracted generator's extra gate drive was the wiring of
the 3-stage chain (≈ 35 / 24 fF per phase on sky130 / SG13G2, against ≈ 1 fF of gate on each inner net;
docs/pcgen.md "Gate drive of the drawn driver"). The budget above counts the chain's devices only, so it
cannot see that. With one inverter stage (`pcgen.DRIVER_STAGES = 1`) the closed loop on the extracted adder
(tt, 27 °C, 13.56 MHz, Q = 100, 8 patterns, 4 µm switch) gives, extracted generator: **SG13G2 0.517**
(gate drive 1.40 µW, inductor R 1.27 µW, core 4.04 µW) and **sky130 0.516** (3.14, 3.02, 9.72 µW);
schematic generator 0.577 / 0.610. The hand budget's gate-drive line (`kit_budget`) still assumes the
3-stage chain; it was not re-derived for one stage.

**sky130 limit restored to the specification's 50 % (2026-12-16).** The 40 % rested on the first estimate above
(43 %: a guessed core of 84 fJ per phase and the 3-stage chain). Both inputs are gone: the measured load gives
the hand budget 0.569 (limit 50 %), and the one-stage driver measures 0.516 on the extracted generator in the
closed loop. No standing reason lowers the limit, so `spec/spec.json` holds sky130 at 0.50 like SG13G2. What
it shows at once: planted fault (a) (quarter-width switches) reads 0.427 on the sized sky130 generator
(nominal 0.561), which 0.50 catches and 0.40 did not; and the sign-off's S5 bench of the time (the extracted
`small_design` generator, then an older RC-sized design, on the RC-model load) read 0.414 < 0.50 on sky130.
The sign-off now judges S5 the way issue 6 defines it, on the extracted generator (the loop-tuned design)
driving the extracted adder: **0.516 (sky130) and 0.539 (SG13G2)**, both ≥ 0.50 (docs/signoff.md).

## S6 — phase error ≤ 5° over 30 fixed-seed mismatch runs: **met at tt over the 30 seeds on the extracted generator with the logic's RC model as load; not on the real load (unmet list, bench 5)**

A synchronous 2N node is a driven resonator; near resonance φ ≈ atan(2Q_L·Δf/f0), Δf0/f0 =
−½ΔC/C, so **Δφ ≈ Q_L·ΔC/C** (rad). Loaded Q_L = 2π·E_stored/E_loss per cycle ≈
2π·270 fJ/(56+17+34) fJ ≈ 16 (SG13G2), 2π·610/(84+38+72) ≈ 20 (sky130). Pelgrom on the
MIM: a 1 pF trim/balance cap is 670 µm² (SG13G2) / 490 µm² (sky130): σ(ΔC/C) = 1.0 %/√670 =
0.039 % and 0.47 %/√490 = 0.021 % → σφ = 0.35° and 0.24°; 3σ ≈ 1°. Switch Vth mismatch moves
Ron (σ ≈ 1 %, 5 µm × 0.13 µm, not measured here) which changes amplitude more than phase;
gate-driver delay mismatch of a few ps is < 0.02° of the 73.7 ns period (1° = 205 ps).
Systematic phase error (C differences between phases from placement) is not mismatch: the trim
code is found once on the nominal run and then held fixed over seeds 1..30, so the MC spread
measures what trim cannot correct. Estimated worst of 30 ≈ 1°, limit 5° kept.

## Summary

| row | the specification's limit | as judged on sky130 | as judged on SG13G2 | why |
|---|---|---|---|---|
| S1 | 1.4–1.8 / 0.9–1.2 V | errors = 0 at 1.4, 1.8 V | errors = 0 at 0.9, 1.2 V | 0.33–0.37 V PMOS overdrive at worst corner; ring works down to 1.0/0.7 V |
| S2 | ±30° | errors = 0 | errors = 0 | thesis: functional 40–140° |
| S3 | 30 % of 2(RC/T)CV² | as written (T = 1/(4f), 13.56 MHz) | same | (π²/16)/(1+(ωRC)²) for any circuit under a sine: misses, listed |
| S3P (added) | — | 30 % of E_na + (π²/8)·2(RC/T)CV² at 30 MHz | same | ECRL energy flat in f; predictive model beside S3 |
| S4 | 5 % | running f on the closed loop | same | driven at F, tank at ≈ 1.3–1.4·F for ZVS: misses, listed |
| S5 | ≥ 50 % | as written (40 % held until 2026-12-16) | as written | C_tank fixed by L ≤ 90 µH; hand budget with the measured adder load 0.57 / 0.51 (first estimate 43 % / 54 %) |
| S6 | ≤ 5° | as written | as written | Q_L·σ(ΔC/C) ≈ 0.3°, trim fixed across seeds |
