# Geotrim front stage
CONFIG ?= signoff/geotrim.toml
BENCH  ?= loop
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl model layout test signoff sim crossings rate-grid plots trim trim-check dem-pool powerup-slow comparator-stats clean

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

# loop margins and operating point at every rate, and settling at 5, 20 and 30 MS/s, at every
# corner, outside CI; a settle run voided by its output common mode is listed with the reason
RATE_GRID ?= build/rate_grid
rate-grid: rtl layout
	-signoff sim $(CONFIG) loop --corner tt,ss_hot,ss_cold,ff_cold --at rate=0,1,2,3 -j 2 --out $(RATE_GRID)/loop
	-signoff sim $(CONFIG) settle --corner tt,ss_hot,ss_cold,ff_cold --at fs_mhz=5,20,30 -j 2 --out $(RATE_GRID)/settle
	$(PYTHON) benches/rate_grid.py $(RATE_GRID) doc/rate_grid.txt

# mean, sigma and worst of the comparators' signed threshold errors over the samples of the last `make signoff`
comparator-stats:
	$(PYTHON) benches/comparator_stats.py $(RECORDS)

# datasheet curves from the records of the last `make signoff`, and the drawn array
RECORDS ?= build/signoff/geotrim/spec
plots: doc/array_layout.png
	$(PYTHON) doc/plots.py $(RECORDS) doc

# production trim at tt, 27 C and 1.2 V on the drawn array, extracted by signoff as the stage
# benches simulate it (TRIM_ARRAY=circuits/array.sp takes the schematic)
TRIM_DIR ?= build/trim
TRIM_ARRAY ?= $(TRIM_DIR)/array.spice
# feedback units of the known-error netlist, in % of their capacitance (about five codes)
TRIM_CHANGE ?= -1

trim: rtl $(TRIM_ARRAY)
	$(PYTHON) -m trim.cells $(TRIM_ARRAY) $(TRIM_DIR)/cells.spice
	$(PYTHON) -m trim $(TRIM_DIR)/cells.spice --folder $(TRIM_DIR)/run

# the trim of both netlists side by side, a few minutes each, so outside CI
trim-check: rtl $(TRIM_ARRAY)
	$(PYTHON) tests/cases/array_gain_error.py $(TRIM_ARRAY) $(TRIM_DIR)/check/array.spice --change $(TRIM_CHANGE)
	$(PYTHON) -m trim.cells $(TRIM_ARRAY) $(TRIM_DIR)/check/nominal.spice
	$(PYTHON) -m trim.cells $(TRIM_DIR)/check/array.spice $(TRIM_DIR)/check/known.spice
	$(PYTHON) -m trim.check $(TRIM_DIR)/check/nominal.spice $(TRIM_DIR)/check/known.spice \
		--change $(TRIM_CHANGE) --folder $(TRIM_DIR)/check

# DEM on against off over 200 pooled draws of the model alone, outside CI, with the parameters
# that a model bench run wrote into its record (model_params.txt)
POOL_RECORD ?= build/signoff/geotrim/spec/model/tt
POOL_DIR ?= build/model/pool
dem-pool:
	$(PYTHON) benches/model/pool.py $(POOL_RECORD) --draws 200 --folder $(POOL_DIR)

# output common mode after a 10 us supply ramp, about 110 cycles, outside CI
POWERUP_CORNER ?= ss_cold
powerup-slow: rtl layout
	signoff sim $(CONFIG) powerup_slow --corner $(POWERUP_CORNER) --out build/powerup_slow/$(POWERUP_CORNER)

$(TRIM_DIR)/array.spice: build/layout/array.gds
	signoff extract $(CONFIG) array --out $(TRIM_DIR)/extract --to $(TRIM_DIR)

doc/array_layout.png: build/layout/array.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/array.gds $@

clean:
	rm -rf build
