# Fixed-seed Monte Carlo (issue 7): generator phase error (S6) and adder function at the S1 supply ends.
#   make mc N=200 [KIT=sky130|ihp-sg13g2|both] [VAR=mismatch|process|both] [PAT=16]
# Seeds 1..N, parallel over every core this make may use (taskset limits it), progress on stderr.
# Results: build/<kit>/mc/mc_<var>.json + histogram PNGs; spec figures: build/<kit>/figures/mc/.
N   ?= 200
VAR ?= both
PAT ?= 16
.PHONY: mc
MC_KITS = $(if $(filter both,$(KIT)),sky130 ihp-sg13g2,$(KIT))

# every kit is run even when one fails (a seed that did not simulate, a wrong pattern); the target fails at the end.
# odp.bench.mc checks N, VAR and PAT first and then builds the adder of a kit when it is absent (make adder4); exit
# code 2 is bad input (one line): nothing was built or run, and the target stops there.
# The figure files are copied to docs/figures/mc-<kit>-<variation>.json, the committed measurement that
# spec/unmet.json's "mc" rows are held against in CI (tests/test_unmet.py).
MC_VARS = $(if $(filter both,$(VAR)),mismatch process,$(VAR))
mc: setup
	@rc=0; for k in $(MC_KITS); do \
	  r=0; $(PY) -m odp.bench.mc --kit=$$k --n=$(N) --variation=$(VAR) --patterns=$(PAT) || r=$$?; \
	  test $$r -ne 2 || exit 2; test $$r -eq 0 || rc=1; \
	  for v in $(MC_VARS); do cp build/$$k/figures/mc/mc_$$v.json docs/figures/mc-$$k-$$v.json || rc=1; done; \
	done; exit $$rc
