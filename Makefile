# Geotrim front stage
CONFIG ?= signoff/geotrim.toml
BENCH  ?= loop
CORNER ?= tt
PYTHON ?= python3

.PHONY: all rtl test signoff sim clean

all: rtl

rtl: build/logic/dem_scrambler.vvp build/logic/dem_scrambler_cosim.vvp

build/logic/dem_scrambler.vvp: rtl/dem_scrambler.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# co-simulation model for ngspice's d_cosim
build/logic/dem_scrambler_cosim.vvp: rtl/dem_scrambler.sv rtl/dem_scrambler_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
