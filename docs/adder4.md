# 4-bit ECRL ripple adder (issue 5): measured on the extracted tile

    make adder4 KIT=...                                  # generate, route, DRC (+density), LVS, R+C extraction
    make adder4-bench KIT=... EXTRACTED=1                # short benches (CI form), figures to build/<kit>/figures/adder4
    python -m odp.bench.adder_bench --kit K --extracted --bench exhaustive --full   # every corner (long)

Netlist: the kit's extractor on the finished tile (sky130 Magic extresist, SG13G2 kpex 2.5D), wire
resistors below `adder_bench.R_MAX_OHM` (sky130 10 Ω, SG13G2 20 Ω) shorted and the floating fill
eliminated exactly (`rc_reduce`); the FAST settings are held against the netlist as extracted by
tests/test_adder_bench_speed.py. Pass: every output within ±T/16 of its clock peak high ≥ 0.8·V and low
≤ 0.2·V (`adder_bench.judge`); 13.56 MHz sine power clocks.

## S2 at the slow cold corner (issue 38, 2026-12-17)

Row S2: the adder adds correctly with any one clock off by up to ±30°, over S1's peak range, at typical and the
extreme corners. Until 2026-12-17 the sign-off judged it at tt/27 °C on 1 pattern per clock and sign; there it
passed, and the datasheet printed S2 as met. Judged at ss/−40 °C at the low supply end on the flipping pattern
order (`adder_bench.flipping`: each pattern, then its complement, so that every gate changes its output), both
tiles as drawn then failed at every one of the 8 offsets (`make signoff KIT=both`, tree of commit 8c2b9e2, 8
patterns per point, run stopped after the S2 points: recorded in its log only):

| kit, point | wrong of 8, per clock and offset (pc1 −/+, pc2 −/+, pc3 −/+, pc4 −/+) | worst margin |
|---|---|---|
| SG13G2 (wn/wp 1.0/0.2 µm) ss −40 °C 0.9 V | 6, 4, 6, 6, 4, 7, 4, 4 | −0.931 V |
| sky130 (wn/wp 0.84/0.84 µm) ss −40 °C 1.4 V | 4, 2, 2, 4, 2, 2, 2, 3 | −1.445 V |

The same points at tt/27 °C (high end; SG13G2 also at 0.9 V) and ff/125 °C (high end) gave 0 wrong. In every
wrong sum a gate on the moved clock read the previous pattern's value: the mechanism of "Diagnosis" below. The
gate's NMOS tree must pull down the side that was high while its inputs (one phase earlier) are high; a clock 30°
late meets those inputs a third of the overlap later, already recovering, and a clock 30° early meets them still
rising; at ss/−40 °C/low supply the tree is slowest and the latch, primed by the previous pattern's residue (the
high rail left near |V_tp|, the low rail pulled below ground through ~10 fF of coupling to its complement), keeps
the old value. On the schematic (about 3 fF of gates per net) wn ≥ 1.5 µm passes all 8 offsets at 64 patterns; on
the extracted tile each net carries ~28 fF of routed wire, and only a much wider tree wins. SG13G2, extracted
tile, ss/−40 °C/0.9 V, every gate at the given size, 8 offsets × 32 patterns in the stride order
(`python benchmarks/s2_sizing.py --kit ihp-sg13g2 --wn WN --wp WP` on the tree of commit 8c2b9e2; the rows above
4.0 / 0.5 by the same calls from a script outside the tree that the committed one was written from):

| wn / wp (µm) | wrong (of 256) | energy / cycle (mean over the 8 runs) |
|---|---|---|
| 1.0 / 0.2 (drawn until 2026-12-17) | 132 | 626 fJ |
| 1.5 / 0.2 | 74 | 618 fJ |
| 2.0 / 0.2 (buffers 1.0 / 0.2) | 62 | 597 fJ |
| 1.0 / 0.5 | 171 | 998 fJ |
| 2.0 / 0.5 | 34 | 859 fJ |
| 2.0 / 1.0 | 66 | 1312 fJ |
| 3.0 / 1.0 | 17 of 224 (7 offsets run) | 1197 fJ |
| **4.0 / 0.5** | **0** | 796 fJ |
| 6.0 / 0.5 | not simulated: the filled tile fails GFil.g (1 error) | — |

A wider PMOS makes it worse (it strengthens the latch that holds the old value); a wider NMOS tree wins. The
SG13G2 adder is drawn at wn/wp 4.0/0.5 µm since (`adder4.BLOCK_SIZES`). On its extracted tile (same script's
netlist, tree of commit 8c2b9e2), 8 flipping patterns per offset: 0 wrong at all 8 offsets at ss/−40 °C/0.9 V
(worst margin 0.862 V), tt/27 °C at 0.9 V (0.865 V) and 1.2 V (1.148 V), ff/125 °C/1.2 V (1.156 V); 64 flipping
patterns at ss/−40 °C/0.9 V with PC2 +30°: 0 wrong; with the clocks 90° apart, 64 stride patterns at ss/−40 °C/0.9
V: 0 wrong (0.862 V). The energy per cycle rises by about a quarter (tt/27 °C/1.2 V, 32 patterns: 588 fJ against
441 fJ for the 1.0 µm tile's 512).

sky130, the same mechanism at ss/−40 °C/1.4 V on its extracted tile (Magic extresist), every gate at the given size,
8 offsets × 8 flipping patterns (`python benchmarks/s2_sizing.py --kit sky130 --wn WN --wp WP --patterns 8 --order
flipping`, tree of commit 8c2b9e2): 0.84 / 0.84 µm (the cell default, drawn until 2026-12-17) 2 to 4 wrong at every
offset (the sign-off's run above); 2.52 / 0.84, 3.36 / 0.84 and 3.36 / 0.42 µm 0 wrong at every offset (worst
margins 1.341, 1.340 and 1.338 V), with mean energies per cycle of 1663, 1703 and 1548 fJ. The sky130 adder is
drawn at wn/wp 3.36/0.42 µm since (`adder4.BLOCK_SIZES`). The sign-off of both tiles as drawn now is in
docs/signoff.md: every S1 and S2 point passes; energy per cycle on its S1 runs (16 patterns) sky130 1360 fJ at tt/27 °C/1.8 V
(965.6 fJ for the 0.84 µm tile), 1557 fJ at ss/−40 °C/1.4 V (1734 fJ); SG13G2 579.3 fJ at tt/27 °C/1.2 V (410 fJ), 773.2 fJ
at ss/−40 °C/0.9 V (708.9 fJ).

## S1 on the extracted SG13G2 adder at wn 1.0 µm (all 512 patterns, 2026-12-16; the tile drawn until 2026-12-17)

The SG13G2 adder was drawn at wn = 1.0 µm then (`adder4.BLOCK_SIZES`; the cell default is 0.5 µm).
With the 0.5 µm gates the extracted tile latched stale carries at ss/−40 °C/0.9 V (379 of 512 wrong; diagnosis
below). Measured on the sign-off tile (`make signoff KIT=ihp-sg13g2` builds and extracts it into
build/ihp-sg13g2/signoff/adder4), each point one call of
`adder_bench.run(k, V, extracted=True, corner=C, temp_c=T, kit_dir=build/ihp-sg13g2/signoff/adder4)`
(all 512 patterns; figures in build/ihp-sg13g2/figures/adder4/x512_*.json):

| corner, temperature, peak | patterns wrong | worst margin | energy / cycle | wall (1 core, loaded machine) |
|---|---|---|---|---|
| tt 27 °C 0.9 V | **0 / 512** | 0.865 V | 398.6 fJ | 415 s |
| tt 27 °C 1.2 V | **0 / 512** | 1.155 V | 441.2 fJ | 484 s |
| ss −40 °C 0.9 V (the S1 sign-off point) | **0 / 512** | 0.861 V | 775.8 fJ | 442 s |
| ff 125 °C 1.2 V | **0 / 512** | 1.156 V | 174.7 fJ | 392 s |

The sign-off's short form (16 patterns per point) agrees: 0 wrong at all four points, worst margin 0.861 V
at ss/−40 °C/0.9 V.

### Diagnosis of the 0.5 µm tile (kept for the record)

With wn = 0.5 µm, all 512 patterns at ss −40 °C 0.9 V gave 379 wrong (margin −0.946 V); ss 27 °C 0.9 V 5 of 16
and ss −40 °C 1.0 V 4 of 16 wrong; the same netlist passed at 6 and 3 MHz and the schematic passed at
ss −40 °C 0.9 V. The wrong bits were exactly those of a wrong C1 (e.g. (2, 2, 1) gave 10 instead of 5), so
`carry0` latched its old value. Why (adder4.BLOCK_SIZES comment): C1_s0_b carries ~28 fF of routed wire
against ~3 fF of gates, 9.7 fF of it to its complement. When it falls low it floats below ground (−0.39 V)
as the complement returns to 0. At the next evaluation the PMOS it gates gets 0.45 + 0.39 V of overdrive and
lifts the side the NMOS tree must hold low, while the tree's inputs (one phase earlier) are already falling.
A wider tree costs little C, because the wiring is the load. Widening the carry alone (3.0 µm) moved the
failure to the sum gates its slower output feeds; every gate at 1.0 µm passes.

## S1 on the extracted sky130 adder (all 512 patterns, 2026-12-16)

Same call as for SG13G2 above, on build/sky130/signoff/adder4 (all 512 patterns):

| corner, temperature, peak | patterns wrong | worst margin | energy / cycle | wall (1 core, loaded machine) |
|---|---|---|---|---|
| tt 27 °C 1.4 V | **0 / 512** | 1.348 V | 969.7 fJ | 875 s |
| tt 27 °C 1.8 V | **0 / 512** | 1.734 V | 1030.9 fJ | 1745 s |
| ss −40 °C 1.4 V (sign-off point) | **0 / 512** | 1.347 V | 1856.5 fJ | 1302 s |
| ff 125 °C 1.8 V (sign-off point) | **0 / 512** | 1.734 V | 657.2 fJ | 1329 s |

One such sky130 run holds 8.5 GB in ngspice (every node over 512 periods): two of them beside other jobs on a
23 GB machine got one killed by the kernel's OOM killer (tt 1.4 V, run again alone).

## Sign-off time (issue 5 target: under 5 min per kit on 2 cores)

`make adder4` (timing.json): sky130 generate 16.7 s, DRC 14.2 s, LVS 11.2 s, PEX 22.4 s (64.5 s, loaded
machine, 2026-12-16): **met**. SG13G2: DRC 18 s, LVS 6 s, kpex **over the target**:

- In `make signoff` on a loaded 8-core machine kpex took 630 s and 659 s (the wn 1.0 µm tile).
- Side by side on two dedicated cores (`taskset -c 6,7`, both at once, same GDS): 365 s at kpex's default
  log level, **316 s** with `--log-level warning`. The default level prints every extracted R and C into the
  log (a 56 000-line table); `odp.signoff.sg13g2.pex` now passes `--log-level warning`. The kpex version is
  pinned (0.6.12) in the Makefile and in `kpex_exe`.
- Of the 316 s, about 200 s are the 2.5D engine itself (file times: LVS done 17:24:37, report 17:27:55,
  CSV 17:28:20, netlist 17:28:45). So the SG13G2 adder's sign-off is about 6 minutes on 2 cores against the
  5-minute target. What is left is the engine on ~51 000 coupling capacitors, most of them to fill pieces;
  a smaller halo or a fill-free extraction would be faster but less true, and was not done.
