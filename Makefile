CONFIG := signoff/mahcurrentadc.toml
RESULTS := build/signoff/mahcurrentadc/spec/values.csv
IIN ?= 0.5u
CORNER ?= tt

LAYOUT_CELLS := bias integrator comparator dac modulator
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build layout flow crossings balance inl conversion convert convert-model unit-test signoff budget budget-check test plots sensor-map clean

all: build

build: build/decimator build/channel_logic build/channel_logic_256 layout

# Each cell is drawn in a folder of its own. The generators name a device cell
# after its parameters, so the leaves' folders may hold the same device under
# the same name. The modulator reads the four leaves from their folders.
layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell)/$(cell).mag)

build/layout/%.mag:
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(notdir $*).tcl > magic.log 2>&1
	test -f $@ || { tail -20 $(dir $@)magic.log; exit 1; }

build/layout/modulator/modulator.mag: $(foreach cell,bias integrator comparator dac,build/layout/$(cell)/$(cell).mag)
$(foreach cell,$(LAYOUT_CELLS),$(eval build/layout/$(cell)/$(cell).mag: layout/$(cell).tcl layout/draw.tcl))

# Runs outside CI, recorded in the document of that title: each block's short benches
# at the crossings of the specification's ranges, the power-up orders, the
# over-range recovery, the DAC's mismatch when cold and more inputs of the whole
# chain at typical.
CROSSINGS := ff_hot_low ss_bcs ff_wcs ss_hot_low ff_cold_high
CROSSING_BENCHES := conveyor_dc conveyor_ac integrator_ac dac_dc dac_pulse dac_runs startup comparator clkgen

crossings: build
	mkdir -p build/crossings
	-for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	done
	-signoff sim $(CONFIG) dac_dc --corner ss_cold --samples 30 --out build/crossings/dac_sigma_cold > build/crossings/dac_sigma_cold.log 2>&1
	-signoff sim $(CONFIG) powerup --corner tt --at order=0,1,2 --out build/crossings/powerup > build/crossings/powerup.log 2>&1
	-signoff sim $(CONFIG) overrange --corner tt --at sign=1,-1 --out build/crossings/overrange > build/crossings/overrange.log 2>&1
	-signoff sim $(CONFIG) chain --corner tt --at iin=-0.75u,-0.25u,0.1u,0.25u,0.75u --out build/crossings/chain > build/crossings/chain.log 2>&1
	tail -n 3 build/crossings/*.log

# Charge-balance densities of the whole channel at full scale and zero, and
# the DAC's pulse charges with the modulator's wiring at the outer corners,
# recorded in Runs outside CI
BALANCE_CORNERS ?= tt,ss_cold
BALANCE_INPUTS ?= -1u,0,1u

balance: build
	mkdir -p build/balance
	signoff sim $(CONFIG) balance --corner $(BALANCE_CORNERS) --at iin=$(BALANCE_INPUTS) \
		--out build/balance/channel > build/balance/channel.log 2>&1 || { tail -20 build/balance/channel.log; exit 1; }
	signoff sim $(CONFIG) dac_pulse_wired --corner ss_cold,ff_hot \
		--out build/balance/wired > build/balance/wired.log 2>&1 || { tail -20 build/balance/wired.log; exit 1; }
	grep -h "^balance\|^dac_pulse_wired" build/balance/channel.log build/balance/wired.log

# The whole channel's charge-balance densities at nine inputs and each of
# the three corners, with the model's at the same inputs, and their INL
# after an endpoint fit; and 4096-clock conversions at tt on transistors and
# on the model from the same start. Both are recorded in Runs outside CI.
INL_CORNERS ?= tt,ss_cold,ff_hot
INL_INPUTS := -1u,-0.75u,-0.5u,-0.25u,0,0.25u,0.5u,0.75u,1u
CONVERSION_INPUTS ?= 0,1u

inl: build
	mkdir -p build/inl
	signoff sim $(CONFIG) balance --corner $(INL_CORNERS) --at iin=$(INL_INPUTS) \
		--out build/inl/channel > build/inl/channel.log 2>&1 || { tail -20 build/inl/channel.log; exit 1; }
	signoff sim $(CONFIG) model_balance --corner $(INL_CORNERS) \
		--out build/inl/model > build/inl/model.log 2>&1 || { tail -20 build/inl/model.log; exit 1; }
	tclsh benches/inl_table.tcl build/inl/channel build/inl/model

conversion: build
	mkdir -p build/conversion
	signoff sim $(CONFIG) conversion --corner tt --at iin=$(CONVERSION_INPUTS) \
		--out build/conversion > build/conversion.log 2>&1 || { tail -20 build/conversion.log; exit 1; }
	grep "^conversion" build/conversion.log

# picture of the drawn core for the documents
doc/core_layout.png: build/layout/modulator/modulator.mag doc/plot_layout.py
	cd build/layout/modulator && CELL=modulator magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gds.tcl > gds.log 2>&1
	GDS=build/layout/modulator/modulator.gds LYP=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp PNG=$@ \
		klayout -zz -r doc/plot_layout.py

build/decimator: rtl/decimator.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

LOGIC_SOURCES := rtl/frame_timer.sv rtl/decimator.sv rtl/channel_logic.sv

build/channel_logic: $(LOGIC_SOURCES)
	mkdir -p build
	iverilog -g2012 -s channel_logic -o $@ $(LOGIC_SOURCES)

# the chain's copy, with a frame of 256 clocks
build/channel_logic_256: $(LOGIC_SOURCES)
	mkdir -p build
	iverilog -g2012 -s channel_logic -P channel_logic.FRAME_CLOCKS=256 -o $@ $(LOGIC_SOURCES)

# the logic through the stock flow into build/flow
flow:
	tclsh flow/flow.tcl build/flow

# one conversion of the whole channel at typical on transistors, printing
# the code of a 256-clock frame
convert: build
	signoff sim $(CONFIG) chain --corner tt --at iin=$(IIN)

# one 4096-clock conversion of the model, its parameters from block runs at
# CORNER, printing the 12-bit code (and the model's INL and offset there)
convert-model: build
	signoff sim $(CONFIG) model --corner $(CORNER) --at iin=$(IIN)

unit-test: build
	tclsh tests/device_range_test.tcl
	tclsh tests/dac_start_test.tcl
	tclsh tests/budget_test.tcl
	tclsh tests/model_test.tcl
	sh tests/decimator_cosim.sh

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/modulator.toml

budget:
	tclsh budget/budget.tcl

budget-check:
	tclsh budget/budget.tcl check $(RESULTS)

# what CI runs
test: unit-test signoff budget-check

# plots for the documents from the results of make test, with a denser sweep
# of the conveyor's phase margin over the input current, and the conveyor's
# noise estimate at each corner (no row reads it, so signoff run skips it)
PM_INPUTS := -1u,-300n,-100n,-30n,-10n,-3n,3n,10n,30n,100n,300n,1u

# matplotlib and Pillow, which the plots import, in a virtual environment of
# their own from PyPI
PLOT_PYTHON := build/plots/venv/bin/python

build/plots/venv/installed:
	rm -rf build/plots/venv
	mkdir -p build/plots
	python3 -m venv build/plots/venv
	$(PLOT_PYTHON) -m pip install --quiet matplotlib pillow
	$(PLOT_PYTHON) -c 'import matplotlib, PIL'
	touch $@

plots: build/plots/venv/installed
	mkdir -p build/plots
	signoff sim $(CONFIG) conveyor_ac --corner tt,ss_cold,ff_hot --at iin=$(PM_INPUTS) -j 2 \
		--out build/plots/conveyor_pm > build/plots/conveyor_pm.log 2>&1 || { tail -20 build/plots/conveyor_pm.log; exit 1; }
	signoff sim $(CONFIG) conveyor_noise --corner tt,ss_cold,ff_hot -j 2 \
		--out build/plots/conveyor_noise > build/plots/conveyor_noise.log 2>&1 || { tail -20 build/plots/conveyor_noise.log; exit 1; }
	$(PLOT_PYTHON) doc/plot_results.py --pm-inputs=$(PM_INPUTS)

# Phase margin of the conveyor over the sensor's Rs and Cdl at the worst corner
# of a coarse grid, outside CI (no row reads the bench). About 500 runs of a
# few seconds each.
SENSOR_MAP_CORNER ?= ff_hot
SENSOR_MAP_INPUTS := 10n,-1u
SENSOR_MAP_RS := 10,18,32,56,100,180,320,560,1k,1.8k,3.2k,5.6k,10k
SENSOR_MAP_CDL := 1n,2.2n,4.7n,10n,22n,47n,100n,220n,470n,1u,2.2u,4.7u,10u,22u,47u,100u,220u,470u,1m
SENSOR_MAP_OUT ?= build/sensor_map

sensor-map: layout build/plots/venv/installed
	mkdir -p $(dir $(SENSOR_MAP_OUT))
	signoff sim $(CONFIG) sensor_map --corner $(SENSOR_MAP_CORNER) --at iin=$(SENSOR_MAP_INPUTS) \
		--at rs=$(SENSOR_MAP_RS) --at cdl=$(SENSOR_MAP_CDL) -j 2 \
		--out $(SENSOR_MAP_OUT) > $(SENSOR_MAP_OUT).log 2>&1 || { tail -20 $(SENSOR_MAP_OUT).log; exit 1; }
	$(PLOT_PYTHON) doc/plot_sensor_map.py --runs $(SENSOR_MAP_OUT)/spec/sensor_map --corner $(SENSOR_MAP_CORNER) \
		--inputs=$(SENSOR_MAP_INPUTS) --rs=$(SENSOR_MAP_RS) --cdl=$(SENSOR_MAP_CDL)

clean:
	rm -rf build
