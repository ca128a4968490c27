# 4-bit ECRL ripple adder (issue 5): generation, sign-off and benches. Included by the main Makefile.
#   make adder4 KIT=sky130|ihp-sg13g2          place, route, DRC (with density), LVS, R+C extraction
#   make adder4-bench KIT=... [EXTRACTED=1]    short benches (CI form), figures to build/<kit>/figures/adder4
#   make adder4-bench-full KIT=... EXTRACTED=1 every bench on its full grid (long; progress line per simulation)
#   make adder4-bench-one KIT=... BENCH=phase  one bench (exhaustive|phase|energy|supply|temperature), FULL=1 for its full grid
#   make adder4-speed KIT=...                  fast vs reference simulation settings on 8 patterns (extracted)
#   make adder4-perf                           wall times per kit (benchmarks/bench_adder4.py)
# PATTERNS=N runs the first N of the 512 patterns (default: all; phase sweep 64, short phase/supply/temperature 16).
.PHONY: adder4 adder4-bench adder4-bench-full adder4-bench-one adder4-speed adder4-perf

ADDER_BENCH_ARGS = --kit=$(KIT) $(if $(EXTRACTED),--extracted) $(if $(PATTERNS),--patterns=$(PATTERNS))

adder4: setup
	$(PY) -m odp.blocks.adder4 --kit=$(KIT) --out=build/$(KIT)/adder4

# the benches check their parameters first, then build the adder when it is absent (as make adder4 does), so bad
# input builds nothing
adder4-bench: setup
	$(PY) -m odp.bench.adder_bench $(ADDER_BENCH_ARGS) --short

adder4-bench-full: setup
	$(PY) -m odp.bench.adder_bench $(ADDER_BENCH_ARGS) --full

adder4-bench-one: setup
	$(PY) -m odp.bench.adder_bench $(ADDER_BENCH_ARGS) --bench=$(BENCH) $(if $(FULL),--full,--short)

adder4-speed: setup
	$(PY) -m odp.bench.adder_bench --kit=$(KIT) --compare-settings=$(or $(PATTERNS),8)

adder4-perf: setup
	$(PY) benchmarks/bench_adder4.py
