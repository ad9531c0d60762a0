# Modulator build: leaf netlists from xschem, sign-off runs through `signoff`

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := clock_gen chop_retime tgate chopper bias ota1 ota2 ota3 cmfb cmfb3 reference_switches comparator cascade_enable
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

DRAWN := ota1 int1_network int3_caps
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: netlists layout sim check test clean crossings spectrum dout-capture solver-trial

netlists: $(NETLISTS) build/netlists/int1_network_lvs.spice

# int1_network with the leaf cells it instantiates, for its LVS as a cell alone
build/netlists/int1_network_lvs.spice: spice/int1_network.spice build/netlists/tgate.spice build/netlists/chopper.spice \
    build/netlists/cmfb.spice build/netlists/reference_switches.spice
	cat $^ > $@

# each drawn cell: its Magic Tcl script, run from the project's root, writes build/layout/CELL.gds
layout: $(DRAWN:%=build/layout/%.gds) build/layout/ota1_merged.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout script $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# OTA1's extraction for simulation: Magic's devices and wiring capacitance, each transistor's fingers merged
# into one device and its shorted dummies dropped, as LVS sees them (design notes)
build/layout/%_merged.spice: build/layout/%.gds build/netlists/%.spice scripts/extract_cell.tcl scripts/merge_fingers.py
	@rm -rf build/layout/ext_$* && mkdir -p build/layout/ext_$*
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_cell.tcl < /dev/null > build/layout/ext_$*.log 2>&1 \
	  || { tail -20 build/layout/ext_$*.log; exit 1; }
	python3 scripts/merge_fingers.py build/layout/$*_ext.spice build/netlists/$*.spice $@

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
CROSSING_BENCHES := clock_gen switches comparator ota1_loop ota2_loop ota3_loop stage2_off settling settling_leak bitstream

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
	echo "commit $$(git rev-parse --short HEAD)$$(git status --porcelain | grep -q . && echo ' with uncommitted changes')" > $@
	signoff sim benches/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	  --out build/crossings/$* >> $@ 2>&1; echo "signoff sim exit status $$?" >> $@

# transistor spectrum, outside CI (about three hours on one core): DOUT at each capture edge through the
# SNDR code; a DOUT window error fails the target after its report
spectrum: netlists layout
	@mkdir -p build/spectrum
	signoff sim benches/spectrum.toml spectrum --corner tt --at speed=1 --out build/spectrum/run \
	  > build/spectrum/sim.log 2>&1 || { tail -20 build/spectrum/sim.log; exit 1; }
	python3 scripts/spectrum_report.py build/spectrum/run/spec/spectrum/tt_speed_1.0 > build/spectrum/report.txt; \
	  status=$$?; cat build/spectrum/report.txt; exit $$status

# DOUT's capture, outside CI (a few minutes on one core): the first 80 cycles of the transistor spectrum's
# stimulus with every time point (benches/dout_capture.sp); a DOUT window error or a DOUT bit other than
# the decision fails the target; the load's changes are listed for information
DOUT_CAPTURE_RUN := build/dout_capture/run/spec/dout_capture/tt_chgtol_fc_10.0_speed_1.0_tmax_ns_1.0
dout-capture: netlists layout
	@mkdir -p build/dout_capture
	signoff sim benches/dout_capture.toml dout_capture --corner tt --at speed=1 --at tmax_ns=1 --at chgtol_fc=10 \
	  --out build/dout_capture/run > build/dout_capture/sim.log 2>&1 || { tail -20 build/dout_capture/sim.log; exit 1; }
	grep -E '^(cycle |load_changes_after_|time_points)' $(DOUT_CAPTURE_RUN)/run.log > build/dout_capture/report.txt
	python3 benches/bitstream_mean.py $(DOUT_CAPTURE_RUN)/dout_capture.txt >> build/dout_capture/report.txt; \
	  status=$$?; cat build/dout_capture/report.txt; exit $$status
	@awk '/^dout_errors = 0$$/ { a = 1 } /^dout_bit_mismatches = 0$$/ { b = 1 } END { exit !(a && b) }' \
	  build/dout_capture/report.txt || { echo "DOUT's capture failed: a window error or a wrong bit"; exit 1; }

# solver admission trial, outside CI (make -j5 solver-trial, about two hours): the whole modulator for 101 cycles at
# tt, DC input +0.3 FS (benches/solver_trial.sp), one run folder per setting; a reference with tight numerics, the
# stock run and each candidate in the fast mode, then the stock run and KLU settings in the slow mode for their time;
# the comparison (scripts/solver_trial.py) in build/solver_trial/report.txt. NAME: solver, step limit, charge floor,
# truncation factor (trtol, 7 where the name gives none)
SOLVER_FAST := stock klu_1ns klu_2ns klu_4ns klu_2ns_chg1 klu_4ns_chg1 klu_8ns_chg1 klu_16ns_chg1 \
  klu_4ns_chg3 klu_8ns_chg3 klu_16ns_chg3 klu_4ns_chg01 klu_8ns_chg3_tr14 klu_8ns_chg3_tr20 klu_8ns_chg3_tr28 \
  klu_8ns_chg3_tr40 klu_4ns_chg3_tr20
SOLVER_SLOW := slow_stock slow_klu_4ns slow_klu_8ns slow_klu_8ns_chg1 slow_klu_8ns_chg3 slow_klu_16ns_chg3 \
  slow_klu_8ns_chg3_tr20 slow_klu_8ns_chg3_tr40
solver_reference := speed=1 tmax_ns=0.25 chgtol_fc=0.1 reltol=1e-4 klu=0 trtol=7
solver_stock := speed=1 tmax_ns=1 chgtol_fc=10 reltol=1e-3 klu=0 trtol=7
solver_slow_stock := speed=0 tmax_ns=1 chgtol_fc=10 reltol=1e-3 klu=0 trtol=7
solver_klu_1ns := speed=1 tmax_ns=1 chgtol_fc=10 reltol=1e-3 klu=1 trtol=7
solver_klu_2ns := speed=1 tmax_ns=2 chgtol_fc=10 reltol=1e-3 klu=1 trtol=7
solver_klu_4ns := speed=1 tmax_ns=4 chgtol_fc=10 reltol=1e-3 klu=1 trtol=7
solver_klu_2ns_chg1 := speed=1 tmax_ns=2 chgtol_fc=1 reltol=1e-3 klu=1 trtol=7
solver_klu_4ns_chg1 := speed=1 tmax_ns=4 chgtol_fc=1 reltol=1e-3 klu=1 trtol=7
solver_klu_8ns_chg1 := speed=1 tmax_ns=8 chgtol_fc=1 reltol=1e-3 klu=1 trtol=7
solver_klu_16ns_chg1 := speed=1 tmax_ns=16 chgtol_fc=1 reltol=1e-3 klu=1 trtol=7
solver_klu_4ns_chg3 := speed=1 tmax_ns=4 chgtol_fc=3 reltol=1e-3 klu=1 trtol=7
solver_klu_8ns_chg3 := speed=1 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=7
solver_klu_16ns_chg3 := speed=1 tmax_ns=16 chgtol_fc=3 reltol=1e-3 klu=1 trtol=7
solver_klu_4ns_chg01 := speed=1 tmax_ns=4 chgtol_fc=0.1 reltol=1e-3 klu=1 trtol=7
solver_klu_8ns_chg3_tr14 := speed=1 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=14
solver_klu_8ns_chg3_tr20 := speed=1 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=20
solver_klu_8ns_chg3_tr28 := speed=1 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=28
solver_klu_8ns_chg3_tr40 := speed=1 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=40
solver_klu_4ns_chg3_tr20 := speed=1 tmax_ns=4 chgtol_fc=3 reltol=1e-3 klu=1 trtol=20
solver_slow_klu_4ns := speed=0 tmax_ns=4 chgtol_fc=10 reltol=1e-3 klu=1 trtol=7
solver_slow_klu_8ns := speed=0 tmax_ns=8 chgtol_fc=10 reltol=1e-3 klu=1 trtol=7
solver_slow_klu_8ns_chg1 := speed=0 tmax_ns=8 chgtol_fc=1 reltol=1e-3 klu=1 trtol=7
solver_slow_klu_8ns_chg3 := speed=0 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=7
solver_slow_klu_16ns_chg3 := speed=0 tmax_ns=16 chgtol_fc=3 reltol=1e-3 klu=1 trtol=7
solver_slow_klu_8ns_chg3_tr20 := speed=0 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=20
solver_slow_klu_8ns_chg3_tr40 := speed=0 tmax_ns=8 chgtol_fc=3 reltol=1e-3 klu=1 trtol=40

solver-trial: $(patsubst %,build/solver_trial/%.log,reference $(SOLVER_FAST) $(SOLVER_SLOW))
	python3 scripts/solver_trial.py --reference build/solver_trial/reference --stock build/solver_trial/stock \
	  $(patsubst %,build/solver_trial/%,$(filter-out stock,$(SOLVER_FAST))) > build/solver_trial/report.txt
	python3 scripts/solver_trial.py --reference build/solver_trial/slow_stock --stock build/solver_trial/slow_stock \
	  $(patsubst %,build/solver_trial/%,$(filter-out slow_stock,$(SOLVER_SLOW))) >> build/solver_trial/report.txt
	cat build/solver_trial/report.txt

# one setting, its own run folder; a failed run leaves its log as NAME.failed
build/solver_trial/%.log: benches/solver_trial.sp benches/solver_trial.toml | netlists layout
	@mkdir -p build/solver_trial
	rm -rf build/solver_trial/$*
	signoff sim benches/solver_trial.toml solver_trial --corner tt $(solver_$*:%=--at %) --out build/solver_trial/$* \
	  > build/solver_trial/$*.failed 2>&1 || { tail -20 build/solver_trial/$*.failed; exit 1; }
	mv build/solver_trial/$*.failed $@

clean:
	rm -rf build
