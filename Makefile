# ==============================================================================
# Makefile  Builds the pulser views, runs sizing, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TCLSH    ?= tclsh
MAGIC    ?= magic
XSCHEM   ?= xschem
SIGNOFF  ?= signoff
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIZING_SOURCES := sizing/sizing.tcl sizing/sizing_lib.tcl sizing/hand.tcl \
                  sizing/spec.tcl sizing/design.tcl sizing/device_table.tcl \
                  sizing/unit_table.tcl
LAYOUT_SOURCES := $(wildcard layout/prim/*.tcl layout/cells/*.tcl)
CELLS          := bias_mirror pu_mirror pd_mirror dac_up_array dac_down_array divider_array
BENCHES        := slew_tb

# Cells that the floorplan places under the MIM array's met2 shield
UNDER_SHIELD   := dac_up_array dac_down_array

.PHONY: all build devchar unitchar sizing unitmc layout pex netlists ringcheck shieldcheck signoff test check clean

# ------------------------------------------------------------------ main job
all: build signoff

build: build/devchar/device_table.tcl build/unitchar/unit_table.tcl sizing build/sizing/unit_mc.txt layout pex netlists

# ------------------------------------------------------------------ device table
# The committed table is renewed with 'make devchar'; every build remakes a
# copy in build/ that sign-off compares with it.
build/devchar/device_table.tcl: sizing/devchar.sp sizing/devchar.tcl
	$(TCLSH) sizing/devchar.tcl build/devchar $@

devchar: build/devchar/device_table.tcl
	cp build/devchar/device_table.tcl sizing/device_table.tcl

# ------------------------------------------------------------------ unit table
# DAC unit candidates and the MIM unit, renewed with 'make unitchar' like the
# device table.
build/unitchar/unit_table.tcl: sizing/unitchar.tcl sizing/design.tcl sizing/hand.tcl
	$(TCLSH) sizing/unitchar.tcl sizing/design.tcl build/unitchar $@

unitchar: build/unitchar/unit_table.tcl
	cp build/unitchar/unit_table.tcl sizing/unit_table.tcl

# ------------------------------------------------------------------ sizing
sizing: build/sizing/sizing.tcl

build/sizing/sizing.tcl: $(SIZING_SOURCES)
	$(TCLSH) sizing/sizing.tcl -out build/sizing

report: build/sizing/sizing.tcl
	cp build/sizing/report.txt doc/sizing_report.txt

# The sizing's DAC units must meet their mismatch target in a fixed-seed
# Monte Carlo of one unit pair; 'make unitmc' renews the committed report.
build/sizing/unit_mc.txt: build/sizing/sizing.tcl sizing/unitmc.tcl
	$(TCLSH) sizing/unitmc.tcl build/sizing/sizing.tcl build/unitmc $@

unitmc: build/sizing/unit_mc.txt
	cp build/sizing/unit_mc.txt doc/unit_mc.txt

# ------------------------------------------------------------------ layout
layout: build/gds/.done

build/gds/.done: $(LAYOUT_SOURCES) build/sizing/sizing.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cells/cells.tcl < /dev/null
	touch $@

# Every HV device of every cell must sit in its guard ring.
ringcheck: build/gds/.done
	$(TCLSH) layout/check/ringcheck.tcl $(CELLS:%=build/gds/%.gds)

# Cells under the MIM array's shield may use li1 and met1 only.
shieldcheck: build/gds/.done
	$(TCLSH) layout/check/shieldcheck.tcl $(UNDER_SHIELD:%=build/gds/%.gds)

# ------------------------------------------------------------------ extraction
# pu_mirror's wire-resistance network without its rings, the netlist that
# sign-off simulates for it (extracted in signoff/pulser.toml).
pex: build/pex/pu_mirror.spice

build/pex/pu_mirror.spice: build/gds/.done layout/reduced_rc.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/reduced_rc.tcl < /dev/null
	test -s $@

# ------------------------------------------------------------------ schematics
netlists: $(BENCHES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	mkdir -p build/xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	test -s $@

# ------------------------------------------------------------------ checks
check: build
	$(TCLSH) tests/run.tcl

signoff: build
	$(SIGNOFF) run signoff/pulser.toml

test: build
	$(TCLSH) tests/run.tcl
	$(SIGNOFF) run signoff/pulser.toml

clean:
	rm -rf build
