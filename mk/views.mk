# Hand-over views (issue 8). Included by the main Makefile (mk/*.mk).
#   make views KIT=sky130|ihp-sg13g2   LEF of the adder tile and the generator (views/<kit>/adder4.lef,
#                                      pcgen.lef; Magic `lef write`, read back and compared with the GDS)
#                                      and the Verilog model of the adder (views/adder4.v, checked in
#                                      Icarus Verilog against the bench's 512 vectors and each missing clock)
#   make views-verilog-spice KIT=...   also compare the model with the schematic adder in ngspice (~1 min)
# `views` is a double-colon rule: mk/views_model.mk adds its own prerequisites (Verilog-A model, datasheet).
.PHONY: views views-lef views-verilog views-verilog-spice

views:: views-lef views-verilog

# the signed-off blocks, rebuilt by their own targets when absent or older than the layout sources
# (the same list as odp.views.LAYOUT_SOURCES)
VIEWS_LAYOUT_SRC := $(shell find odp/kit odp/devices odp/primitives odp/cells odp/route odp/blocks -name '*.py') odp/ecrl.py

build/$(KIT)/adder4/adder4.gds: $(VIEWS_LAYOUT_SRC)
	$(MAKE) adder4 KIT=$(KIT)

build/$(KIT)/pcgen/pcgen.gds: $(VIEWS_LAYOUT_SRC)
	$(MAKE) pcgen-layout KIT=$(KIT)

views-lef: setup build/$(KIT)/adder4/adder4.gds build/$(KIT)/pcgen/pcgen.gds
	$(PY) -m odp.views.lef --kit=$(KIT) --out views/$(KIT)

views-verilog: setup
	$(PY) -m odp.views.verilog --out views/adder4.v --check --build build/views/verilog

views-verilog-spice: setup build/$(KIT)/adder4/adder4.gds
	$(PY) -m odp.views.verilog --out views/adder4.v --spice=$(KIT) --build build/views/verilog
