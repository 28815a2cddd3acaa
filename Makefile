# Geotrim front stage
CONFIG ?= signoff/geotrim.toml
BENCH  ?= loop
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl model layout test signoff sim crossings plots clean

all: rtl model layout

rtl: build/logic/dem_scrambler.vvp build/logic/dem_scrambler_cosim.vvp

build/logic/dem_scrambler.vvp: rtl/dem_scrambler.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# co-simulation model for ngspice's d_cosim
build/logic/dem_scrambler_cosim.vvp: rtl/dem_scrambler.sv rtl/dem_scrambler_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# real-number stage model with the scrambler, as chip simulation compiles it
model: build/model/geotrim_stage.vvp

build/model/geotrim_stage.vvp: model/params.sv model/sampler.sv model/subadc.sv model/mdac.sv model/stage.sv rtl/dem_scrambler.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# drawn array, from the kit's PCells (the Python needs the klayout module)
layout: build/layout/array.gds

build/layout/array.gds: layout/array.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/array.py $@

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# supply, temperature and passive crossings, outside CI; misses leave signoff's verdict FAIL
crossings: rtl layout
	-signoff run benches/crossings.toml
	$(PYTHON) doc/crossings.py build/signoff/crossings/spec/values.csv doc/crossings_table.rst

# datasheet curve, from the tt ramp of the last `make signoff`, and the drawn array
plots: build/signoff/geotrim/spec/stage/tt/ramp_cycles.csv doc/array_layout.png
	$(PYTHON) doc/plots.py $< doc/ramp_tt.png

doc/array_layout.png: build/layout/array.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/array.gds $@

clean:
	rm -rf build
