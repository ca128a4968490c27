# odd-phase — drive everything from here. Outputs go to build/ (git-ignored).
#   make            set up .venv and generate the example primitives on both kits (main job)
#   make test       sign-off of both blocks (profile ci), then the test suite (pytest): DRC/LVS of every
#                   primitive, planted faults, spec checker
#   make spec KIT=sky130   hold the figures in build/<kit>/figures against spec/
#   make bench      benchmarks (generation time, wrapper overhead)
#   make release VERSION=x.y.z   tag a release; refused while spec/unmet.json holds a row
PY      ?= .venv/bin/python
KIT     ?= sky130
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it names the folder that holds sky130A and ihp-sg13g2)
endif
export PDK_ROOT
export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache

.PHONY: all setup examples test test-grid cases spec unmet release bench clean

all: setup examples

setup: .venv/.installed build/kpex-venv/bin/kpex

# klayout-pex (SG13G2 R+C extraction) needs Python 3.12: its own venv, beside the project's
# (a pyenv shim named python3.12 may exist without a 3.12 selected: prefer the real interpreter)
PY312 ?= $(firstword $(shell python3.12 --version >/dev/null 2>&1 && command -v python3.12) \
                     $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python))
build/kpex-venv/bin/kpex:
	$(PY312) -m venv build/kpex-venv
	build/kpex-venv/bin/pip install -q klayout-pex==0.6.12

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'
	touch $@

examples: setup
	@for k in sky130 ihp-sg13g2; do \
	  $(PY) -m odp.cli pair --kit $$k --w 4 --l 0.15 --nf 8 --pattern ABBA --dummies 2 --ring p --out build/$$k/examples --check || exit 1; \
	done

# First the sign-off of both blocks on both kits in profile "ci" (make signoff's short form on its judged points:
# DRC, LVS, PEX, extracted benches at tt and the extreme corners, spec table; resumable), the list of unmet
# figures (spec/unmet.json), then the suite, then the issues' cases.
# --dist loadgroup: a per-kit module fixture is built by one worker; longest units first (tests/conftest.py)
test: setup
	$(PY) -m odp.signoff.flow --kit both --profile ci
	$(PY) -m odp.unmet
	$(PY) -m pytest -q -n auto --dist loadgroup --no-loadscope-reorder -m "not grid"
	$(PY) tests/run_cases.py

# the cases the issues name (tests/fixtures/cases, copied unchanged), each from the project's root; a failing case
# is a listed miss only where a row of spec/unmet.json names it (tests/run_cases.py)
cases: setup
	$(PY) tests/run_cases.py

test-grid: setup
	$(PY) -m pytest -q -n auto -m grid

spec: setup
	$(PY) -m odp.spec --kit=$(KIT) --figures build/$(KIT)/figures

bench: setup
	$(PY) benchmarks/bench_primitives.py

# the one list of unmet figures (spec/unmet.json); a release is refused while it holds a row
unmet: setup
	$(PY) -m odp.unmet

VERSION ?= $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup
	$(PY) -m odp.unmet --release
	git tag -a v$(VERSION) -m "odd-phase $(VERSION)"

# block targets (adder4, pcgen, signoff, mc, views) live in mk/*.mk, one file per block
-include mk/*.mk

clean:
	rm -rf build
