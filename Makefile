# Modulator build: leaf netlists from xschem, sign-off runs through `signoff`

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := clock_gen chop_retime tgate chopper bias ota1 ota2 cmfb reference_switches comparator
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

DRAWN := ota1 int1_network
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: netlists layout sim check test clean crossings spectrum dout-capture

netlists: $(NETLISTS) build/netlists/int1_network_lvs.spice

# int1_network with the leaf cells it instantiates, for its LVS as a cell alone
build/netlists/int1_network_lvs.spice: spice/int1_network.spice build/netlists/tgate.spice build/netlists/chopper.spice \
    build/netlists/cmfb.spice build/netlists/reference_switches.spice
	cat $^ > $@

# each drawn cell: its Magic Tcl script, run from the project's root, writes build/layout/CELL.gds
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout script $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# main job: the whole modulator at one corner, printing the bitstream mean
sim: netlists
	signoff sim signoff/modulator.toml bitstream --corner $(CORNER)

test:
	python3 -m pytest -q tests

# the project's check: own tests, then every sign-off configuration, whole, then the open items
check: netlists layout test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# xschem writes a cell's parameters on its .subckt line only when the cell is
# reached through its symbol, so each leaf is netlisted inside a one-line wrapper
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists/wrap "$${HOME:-/root}/.xschem"
	awk -f scripts/wrap_symbol.awk -v cell=$* xschem/$*.sym > build/netlists/wrap/top_$*.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/netlists/wrap -N top_$*.spice build/netlists/wrap/top_$*.sch
	awk -v cell=$* 'tolower($$1) == ".subckt" && $$2 == cell { keep = 1 } keep { print } keep && tolower($$1) == ".ends" { exit }' \
	  build/netlists/wrap/top_$*.spice > $@
	@grep -qi '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# corner crossings, outside CI (make -j4 crossings): each block's shortest bench and the whole modulator at the two crossings
# that the specification's ranges allow (benches/crossings.toml), the first integrator extracted; results, misses too,
# in doc/crossings.rst
CROSSINGS := ss_hivdd_cold_lowrc ff_lovdd_hot_highrc
CROSSING_BENCHES := clock_gen switches comparator ota1_loop ota2_loop settling settling_leak bitstream

build/crossings/int1_network_probe.spice: spice/int1_network.spice
	@mkdir -p build/crossings
	awk '/^\.subckt int1_network / { sub(/int1_network/, "int1_network_probe") } \
	  $$1 ~ /^xtrp[np]$$/ && $$4 == "VCMI" { $$4 = "vcmi_lkp" } \
	  $$1 ~ /^xtrn[np]$$/ && $$4 == "VCMI" { $$4 = "vcmi_lkn" } \
	  tolower($$1) == ".ends" { print "vlkp vcmi_lkp VCMI 0"; print "vlkn vcmi_lkn VCMI 0" } { print }' $< > $@

CROSS_LOGS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b).log))

crossings: $(CROSS_LOGS)
	python3 scripts/crossings_table.py $(CROSSINGS:%=build/crossings/%) > doc/crossings.rst

# one bench at one crossing, its own run folder; a miss or a failed run is kept in the log for the table
build/crossings/%.log: | netlists layout build/crossings/int1_network_probe.spice
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	  --out build/crossings/$* > $@ 2>&1; echo "signoff sim exit status $$?" >> $@

# transistor spectrum, outside CI (about three hours on one core): the whole modulator at tt in the fast mode,
# the first integrator extracted, a -3 dBFS sine on bin 13 of 8192 cycles (benches/spectrum.sp); the
# bitstream goes through the SNDR code (scripts/spectrum_report.py), results in build/spectrum/report.txt
spectrum: netlists layout
	@mkdir -p build/spectrum
	signoff sim benches/spectrum.toml spectrum --corner tt --at speed=1 --out build/spectrum/run \
	  > build/spectrum/sim.log 2>&1 || { tail -20 build/spectrum/sim.log; exit 1; }
	python3 scripts/spectrum_report.py build/spectrum/run/spec/spectrum/tt_speed_1.0 | tee build/spectrum/report.txt

# DOUT's capture, outside CI (a few minutes on one core): the first 80 cycles of the transistor spectrum's
# stimulus, saving the DOUT load's internal nodes and every time point (benches/dout_capture.sp); the
# run's log lists each cycle whose output changed in the half cycle after CLK's rise, the edge that does
# not capture, and each captured bit that differs from the loop's decision; either fails the target
dout-capture: netlists layout
	@mkdir -p build/dout_capture
	signoff sim benches/dout_capture.toml dout_capture --corner tt --at speed=1 --at tmax_ns=1 --at chgtol_fc=10 \
	  --out build/dout_capture/run > build/dout_capture/sim.log 2>&1 || { tail -20 build/dout_capture/sim.log; exit 1; }
	grep -E '^(cycle |changes_after_|bit_mismatches|undecided_cycles|time_points)' \
	  build/dout_capture/run/spec/dout_capture/tt_chgtol_fc_10.0_speed_1.0_tmax_ns_1.0/run.log | tee build/dout_capture/report.txt
	@awk '/^changes_after_rise = 0$$/ { a = 1 } /^bit_mismatches = 0$$/ { b = 1 } /^undecided_cycles = 0$$/ { c = 1 } \
	  END { exit !(a && b && c) }' build/dout_capture/report.txt || \
	  { echo "DOUT's capture failed: a change after CLK's rise, a wrong bit or an undecided cycle"; exit 1; }

clean:
	rm -rf build
