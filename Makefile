# pointbias build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# cells with a schematic, and those with a layout too
CELLS := driver_core driver_bias driver
LAYOUTS := driver_core driver_bias

.PHONY: all netlist layout extract emit size check-ring check-antenna check-imd3 check-corners sensitivity plot mc test signoff clean

# keep the device GDS between runs, and drop a target whose recipe failed
.SECONDARY:
.DELETE_ON_ERROR:

all: netlist layout extract

netlist: $(CELLS:%=build/netlist/%.spice)

layout: $(LAYOUTS:%=build/gds/%.gds)

extract: $(LAYOUTS:%=build/extracted/%.spice)

# size the driver from its target, and write its sizing file and page
size:
	bin/pointbias size design/driver/target.tcl --output design/driver/sizing.tcl --report doc/sizing.md

# write the driver's schematics, symbols and benches from its sizing
# The written files are committed, and tests/emit.test holds them to a fresh
# emit, so run this after each change of the sizing or the tool.
emit:
	bin/pointbias emit design/driver/sizing.tcl

# netlist a schematic in batch
# Make replaces only the first % of a prerequisite, so the stem is expanded a
# second time to reach design/CELL/CELL.sch.
.SECONDEXPANSION:
# The symbol is a prerequisite, since its pin order sets the subcircuit's, and
# the netlist must define the cell with those pins, since xschem writes a
# netlist and exits 0 even when its rc file failed.
build/netlist/%.spice: design/$$*/$$*.sch design/$$*/$$*.sym design/xschemrc \
    lib/pointbias/xschem.tcl lib/pointbias/spice.tcl
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile design/xschemrc \
	    -o build/netlist -N $*.spice design/$*/$*.sch
	tclsh lib/pointbias/xschem.tcl $@ design/$*/$*.sym $*

# the driver's netlist holds its cells' subcircuits too
build/netlist/driver.spice: \
    $(foreach cell,driver_core driver_bias,design/$(cell)/$(cell).sch design/$(cell)/$(cell).sym)

# read a cell's device sizes from the driver's sizing
build/gds/%_sizes.txt: layout/sizes.tcl layout/common.tcl design/driver/sizing.tcl \
    lib/pointbias/emit.tcl
	mkdir -p build/gds
	tclsh layout/sizes.tcl design/driver/sizing.tcl $* > $@

# draw the kit devices into one GDS
build/gds/%_devices.gds: layout/devices.py build/gds/%_sizes.txt
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/devices.py \
	    -rd cell=$* -rd output=$@ $$(cat build/gds/$*_sizes.txt)

# place, route and label in Magic
build/gds/%.gds: layout/%.tcl layout/common.tcl layout/widths.csv lib/pointbias/density.tcl \
    lib/pointbias/emit.tcl design/driver/sizing.tcl build/gds/%_devices.gds
	mkdir -p build/magic
	rm -f $@
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl < /dev/null
	test -s $@

# extract the layout with wire resistance for the characterisation tests
# signoff writes the netlist that its own benches simulate, flat and with the
# schematic's port order.
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/driver.toml
	signoff extract signoff/driver.toml $*
	test -s $@

# hold the layout to the project's substrate ring rule
check-ring: build/gds/driver_core.gds
	klayout -zz -r layout/check_ring.py -rd gds=build/gds/driver_core.gds -rd cell=driver_core

# hold the bias cell's layout to the kit's antenna deck; it fails on any marker
check-antenna: build/gds/driver_bias.gds
	python3 layout/check_antenna.py build/gds/driver_bias.gds driver_bias

# hold the tool's IMD3 to the hand calculation and to the two-tone deck
check-imd3:
	tclsh tests/all.tcl -file imd3.test

# hold the worst-case pick over corners to its cases
check-corners:
	tclsh tests/all.tcl -file corners.test

# move each junction term and write doc/sensitivity.md
sensitivity:
	bin/pointbias sensitivity

# simulate the driver at the typical corner and draw its S-parameters and
# its output power and IMD3 against drive, and draw each layout
# The two-tone sweep stops at -2 dBm a tone, since signoff sim exits 1 once
# a run misses the imd3 row, which it does from -1 dBm at typical.
plot: netlist $(LAYOUTS:%=doc/%_layout.png)
	signoff sim signoff/driver.toml ac --schematic --corner typical --samples 0
	tclsh lib/pointbias/plot.tcl --title 'driver S-parameters at the typical corner, schematic' \
	    build/signoff/driver.sim.ac/spec/ac/typical/ac_wide.txt doc/ac_typical.svg
	signoff sim signoff/driver.toml p1db --schematic --corner typical --samples 0
	signoff sim signoff/driver.toml twotone --schematic --corner typical --samples 0 \
	    --at tone_dbm=-20,-15,-10,-8,-6,-5,-4,-3,-2
	tclsh lib/pointbias/drive.tcl --title 'typical corner, schematic' \
	    --power doc/drive_power_typical.svg --imd3 doc/drive_imd3_typical.svg \
	    build/signoff/driver.sim.p1db/spec/p1db/typical/p1db_steps.txt \
	    build/signoff/driver.sim.twotone/spec/twotone/typical_tone_dbm_*

# draw a layout in the kit's layer colours, with every level of its hierarchy
# The pictures are committed, and layout/picture.py fails one over 200 kB.
doc/%_layout.png: build/gds/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd cell=$* -rd output=$@

# simulate the mismatch samples of gain and IMD3 at the typical corner, and
# write doc/mc.md with a histogram of each into build/mc
# signoff's seed of sample K is K, so a run with the same count repeats.
# The twotone bench takes most of the time, and MC_SAMPLES=4 gives a quick
# trial.
MC_SAMPLES ?= 300
MC_RUN ?= make mc at commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- 2>/dev/null || echo ' with uncommitted changes')
mc: netlist
	tclsh lib/pointbias/mc.tcl run --samples $(MC_SAMPLES) signoff/driver.toml ac
	tclsh lib/pointbias/mc.tcl run --samples $(MC_SAMPLES) signoff/driver.toml twotone
	tclsh lib/pointbias/mc.tcl report --limits signoff/driver.limits.toml --output doc/mc.md \
	    --histograms build/mc --run '$(MC_RUN)' \
	    build/signoff/driver.sim.ac/spec/values.csv build/signoff/driver.sim.twotone/spec/values.csv

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/driver.toml

clean:
	rm -rf build
