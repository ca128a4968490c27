# Hand-over views (issue 8), generator model and datasheet. Included by the main Makefile (mk/*.mk).
#   make views-va KIT=sky130|ihp-sg13g2         fit views/pcgen.va to a transistor-level sweep of the generator
#                                               (schematic of the laid-out design, 16 points + 2 held-out
#                                               checks, ~10 min on one core), write views/<kit>/pcgen_params.json,
#                                               compile with OpenVAF to build/<kit>/views/pcgen.osdi
#   make views-datasheet KIT=...                docs/datasheet-<kit>.md + docs/img/datasheet-<kit>-*.png again from
#                                               the committed sign-off figures docs/figures/signoff-<kit>.json (make
#                                               signoff regenerates both from a fresh sign-off)
# Both join the shared double-colon `views` target (mk/views.mk: LEF, Verilog).
.PHONY: views-va views-datasheet

views:: views-va views-datasheet

views-va: setup
	$(PY) -m odp.views.pcgen_model --kit=$(KIT)

views-datasheet: setup
	$(PY) -m odp.views.datasheet --kit=$(KIT)
