# Layout of the LC power-clock generator (issue 6). Included by the main Makefile (mk/*.mk).
#   make pcgen-layout KIT=sky130|ihp-sg13g2   build/<kit>/pcgen/pcgen.gds + .spice, complete DRC (every deck, antenna, density), LVS
#                                              against pcgen.schematic, R+C extraction (+ ngspice op on it)
#   make pcgen-layout-test                    tests/test_pcgen_layout.py (both kits)
.PHONY: pcgen-layout pcgen-layout-test

pcgen-layout: setup
	$(PY) -m odp.blocks.pcgen_layout --kit=$(KIT) --out=build/$(KIT)/pcgen

pcgen-layout-test: setup
	$(PY) -m pytest -q tests/test_pcgen_layout.py
