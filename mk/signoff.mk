# Sign-off of the adder tile and the generator on one or both kits (issue 7). Included by the main Makefile.
#   make signoff KIT=sky130|ihp-sg13g2|both [PROFILE=short|full]
#     layout, complete DRC (every deck, antenna, density on both blocks), LVS with pins and sizes, R+C extraction, the
#     benches on the extracted netlists at tt/27 C, ss/-40 C/low and ff/125 C/high supply, spec check
#     (profile "signoff"); one table per kit in build/<kit>/signoff/table.txt; exit 1 on any FAIL/MISSING.
#     Resumable: steps whose inputs are unchanged are reused (stamps in build/<kit>/signoff/stamps/).
#     Then the datasheet per kit is regenerated from the sign-off's figures (odp.views.datasheet --publish).
PROFILE ?= short
.PHONY: signoff
SIGNOFF_KITS = $(if $(filter both,$(KIT)),sky130 ihp-sg13g2,$(KIT))
# then the datasheet of each kit from the figures just produced (docs/figures/signoff-<kit>.json, docs/datasheet-
# <kit>.md, docs/img/datasheet-<kit>-*.png: commit them with the change they sign off); the flow's verdict is the
# target's. Exit code 2 is bad input (a refused KIT or PROFILE, one line): nothing was signed off, so nothing is
# published and the target stops there (README).
signoff: setup
	@rc=0; $(PY) -m odp.signoff.flow --kit=$(KIT) --profile=$(PROFILE) || rc=$$?; \
	test $$rc -ne 2 || exit 2; \
	for k in $(SIGNOFF_KITS); do $(PY) -m odp.views.datasheet --kit=$$k --publish || exit 1; done; exit $$rc
