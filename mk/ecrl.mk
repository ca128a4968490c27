# ECRL gate library (issue 4). Included by the main Makefile.
#   make ecrl-grid KIT=sky130|ihp-sg13g2   every gate x tt/ss/ff x -40/27/125 C x schematic/extracted:
#                                          energy per cycle at both S1 ends and the minimum power-clock peak;
#                                          JSON figures in build/<kit>/figures/ecrl/, table docs/ecrl-corners-<kit>.md
#   (ONLY=tt/27,ss/-40,ff/125 runs a subset of the corner/temperature points; JOBS=n points at a time;
#    RESUME=1 keeps the gates already complete in build/<kit>/figures/ecrl/ecrl_grid.json)
#   make ecrl-cases                        regenerate the stored bench decks tests/cases/ecrl/*.sp
.PHONY: ecrl-grid ecrl-cases

ecrl-grid: setup
	$(PY) -m odp.bench.ecrl_bench --kit=$(KIT) --grid --jobs=$(or $(JOBS),2) $(if $(ONLY),--only=$(ONLY)) $(if $(RESUME),--resume)

ecrl-cases: setup
	for k in sky130 ihp-sg13g2; do $(PY) -m odp.bench.ecrl_bench --kit $$k --write-cases || exit 1; done
