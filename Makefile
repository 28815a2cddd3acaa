# Geotrim front stage
CONFIG ?= signoff/geotrim.toml
BENCH  ?= loop
CORNER ?= tt
PYTHON ?= python3

.PHONY: all rtl test signoff sim plots clean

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

signoff: rtl
	signoff run $(CONFIG)

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet curve, from the tt ramp of the last `make signoff`
plots: build/signoff/geotrim/spec/stage/tt/ramp_cycles.csv
	$(PYTHON) doc/plots.py $< doc/ramp_tt.png

clean:
	rm -rf build
