# 4-bit ECRL ripple adder (issue 5): measured on the extracted tile

    make adder4 KIT=...                                  # generate, route, DRC (+density), LVS, R+C extraction
    make adder4-bench KIT=... EXTRACTED=1                # short benches (CI form), figures to build/<kit>/figures/adder4
    python -m odp.bench.adder_bench --kit K --extracted --bench exhaustive --full   # every corner (long)

Netlist: the kit's extractor on the finished tile (sky130 Magic extresist, SG13G2 kpex 2.5D), wire
resistors below `adder_bench.R_MAX_OHM` (sky130 10 Ω, SG13G2 20 Ω) shorted and the floating fill
eliminated exactly (`rc_reduce`); the FAST settings are held against the netlist as extracted by
tests/test_adder_bench_speed.py. Pass: every output within ±T/16 of its clock peak high ≥ 0.8·V and low
≤ 0.2·V (`adder_bench.judge`); 13.56 MHz sine power clocks.

## S1 on the extracted SG13G2 adder

| corner, temperature, peak | patterns wrong | worst margin | energy / cycle | command |
|---|---|---|---|---|
| tt 27 °C 0.9 V | 0 / 512 | 0.862 V | 385.7 fJ | `make adder4-bench KIT=ihp-sg13g2 EXTRACTED=1` (earlier session) |
| tt 27 °C 1.2 V | 0 / 512 | 1.155 V | 423.1 fJ | same |
| ff 125 °C 1.2 V | 0 / 512 | 1.156 V | 161.2 fJ | `adder_bench._runs(..., corner="ff", temp_c=125, v_peak=1.2, extracted=True)` |
| **ss −40 °C 0.9 V** | **379 / 512** | **−0.946 V** | 732.7 fJ | same with ss, −40, 0.9 |
| ss −40 °C 1.0 V | 4 / 16 | −1.029 V | | `adder_bench.run(k, 1.0, extracted=True, corner="ss", temp_c=-40, npat=16)` |
| ss 27 °C 0.9 V | 5 / 16 | −0.926 V | | same with 27 °C, 0.9 V |
| ss 27 °C 0.9 V at 6 MHz / 3 MHz | 0 / 16 | 0.854 / 0.858 V | | `run(..., f_hz=6e6)` / `3e6` |
| schematic, ss −40 °C 0.9 V | 0 / 16 | 0.781 V | | `run(k, 0.9, corner="ss", temp_c=-40, npat=16)` |

**S1 fails on the extracted SG13G2 adder at the slow corner** (the sign-off point ss, −40 °C, 0.9 V, and
already at ss, 27 °C). The schematic passes there, and the extracted netlist passes at the same corner when
the clock is slowed to 6 MHz. So the wiring's C makes some gate too slow for a 13.56 MHz ramp at ss.

Which gate: the wrong outputs point to the first carry gate (`carry0`, on PC1, fed by the ideal input
drivers). In every failing pattern of the 16, the wrong bits are exactly what a wrong C1 gives:
- the mirror sum `S0 = (A+B+C)·C1' + ABC` and `S1 = A1⊕B1⊕C1` are both wrong;
- COUT is wrong when the error runs down the chain.

For example, (2, 2, 1) should give 5 and gives 10: C1 = 1 instead of 0 turns S0 to 0 and S1 to 1. The
gates alone (docs/ecrl-corners-ihp-sg13g2.md) pass at ss/−40 °C down to 0.9 V with a one-gate load; in
the tile, C1 fans out to sum0, carry1 and a buffer over the routed wire.

Not fixed this session:
- I tried a carry cell with wn = 1.0 µm (from 0.5). The router refused the placement: its own
  connectivity check reported a short between C1_s0 and PC1, so the larger cell needs its row rails
  re-planned.
- The other fixes open are a buffer between carry0 and its fan-out, and a stronger cross-coupled PMOS
  (wp = 0.2 µm on SG13G2).

`make signoff KIT=ihp-sg13g2` (short profile, now 16 patterns per S1 run) reports it: S1 at ss/−40 °C/0.9 V
12 wrong of 16, margin −0.944 V, FAIL (865 s wall). Before this session the short profile judged 1 pattern,
(0,0,0), and passed.

## S1 on the extracted sky130 adder (16 patterns, 2026-12-16)

| corner, temperature, peak | wrong | worst margin |
|---|---|---|
| ss −40 °C 1.4 V | 0 / 16 | 1.347 V |
| ss 27 °C 1.4 V | 0 / 16 | 1.347 V |
| ff 125 °C 1.8 V | 0 / 16 | 1.734 V |

Command: `adder_bench.run(k, V, extracted=True, corner=C, temp_c=T, npat=16)`. The full 512 patterns at these
corners were not run this session.

## Sign-off time (issue 5 target: under 5 min per kit on 2 cores)

`make adder4` (timing.json): sky130 generate 16.7 s, DRC 14.2 s, LVS 11.2 s, PEX 22.4 s (64.5 s, loaded
machine, 2026-12-16). SG13G2 DRC 23 s, LVS 7 s, kpex 513 s — over the target. kpex spends about 275 s in the
2.5D engine and about 200 s writing the netlist (its log shows the 52 000-line CSV). `--log-level warning`
did not help: the run took 13.5 min, but on a machine loaded with other jobs, so that figure cannot be
compared.
