# LC power-clock generator (issue 6): sizing, benches on the logic RC model, figures for the spec checker.
#   make pcgen KIT=ihp-sg13g2 F=13.56e6 Q=100 [MC=30]
#   make pcgen-fq   KIT=...   efficiency vs F (10/13.56/30 MHz) and Q (30..200): docs/img/pcgen-fq-<kit>.png + JSON
#   make pcgen-pvt  KIT=...   S5 at tt/ss/ff x -40/27/125 C x S1 supplies (benches 7/8): build/<kit>/figures/pcgen_pvt.json
#   make pcgen-loop KIT=... [NPAT=8] [JOBS=3] [RESUME=1 [RETUNE=1 [WIDTHS=2,4]]]   generator sized on the extracted adder (make adder4 first), L/MIM/Vdc
#                             and switch width tuned in the loop, schematic and
#                             extracted generator driving it: patterns judged, S5 -> build/<kit>/figures/pcgen_loop.json
#   make pcgen-fill-c KIT=... C the density fill adds at each phase node of the extracted generator (docs/pcgen.md)
F  ?= 13.56e6
Q  ?= 100
MC ?= 30
NPAT ?= 8
JOBS ?= 3
.PHONY: pcgen pcgen-fq pcgen-pvt pcgen-loop pcgen-fill-c
pcgen: setup
	$(PY) -m odp.bench.pcgen_bench --kit=$(KIT) --f=$(F) --q=$(Q) --mc=$(MC)

pcgen-fq: setup
	$(PY) -m odp.bench.pcgen_bench --kit=$(KIT) --f=$(F) --q=$(Q) --fq

pcgen-pvt: setup
	$(PY) -m odp.bench.pcgen_bench --kit=$(KIT) --f=$(F) --q=$(Q) --pvt

pcgen-loop: setup
	$(PY) -m odp.bench.pcgen_bench --kit=$(KIT) --f=$(F) --q=$(Q) --loop=$(NPAT) --jobs=$(JOBS) $(if $(RESUME),--resume) $(if $(RETUNE),--retune) $(if $(WIDTHS),--widths=$(WIDTHS)) $(if $(PEAK_OVER),--peak-over=$(PEAK_OVER))

pcgen-fill-c: setup
	$(PY) -m odp.bench.pcgen_bench --kit=$(KIT) --fill-c
