PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG = signoff/etsm.toml

.PHONY: all seq seq-bench flow layout plot cases sim wake-mismatch crossed datasheet datasheet-gnuplot unit test clean

all: seq

# SEQUENCER ON KIT CELLS
seq: build/seq/seq.spice build/seq/seq.vvp

build/seq/seq.json: rtl/seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl -- build/seq

build/seq/seq.spice: build/seq/seq.json scripts/json2spice.tcl
	tclsh scripts/json2spice.tcl $< $(KIT_CELLS) seq $@

# SEQUENCER THROUGH THE STOCK FLOW
# The kit's OpenROAD flow at $FLOW_HOME places and routes it in build/flow, on two cores.
flow:
	tclsh flow/seq.tcl

# EVENT-DRIVEN IMAGE
# Read by d_cosim in the whole-modulator decks. The netlist comes last, so it takes
# the cells' timescale.
build/seq/cells.v: scripts/icarus_cells.tcl $(KIT_VERILOG)/sg13g2_stdcell.v
	mkdir -p build/seq
	tclsh scripts/icarus_cells.tcl $(KIT_VERILOG)/sg13g2_stdcell.v $@

build/seq/seq.vvp: build/seq/seq.json build/seq/cells.v
	iverilog -g2012 -s seq -o $@ build/seq/cells.v $(KIT_VERILOG)/sg13g2_udp.v build/seq/seq_syn.v

# SEQUENCER BENCHES
# The sign-off's seq bench, run by hand. It synthesises the RTL again in its own folder.
seq-bench:
	tclsh scripts/seq_bench.tcl build/seq_bench

# OP-AMP LAYOUT
# Magic falls through to its prompt after a script error, so the build reads its log.
layout: build/layout/opamp_merged.spice

build/layout/opamp.gds: layout/opamp.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/opamp.tcl \
		$(CURDIR)/build/layout < /dev/null > magic.log 2>&1
	! grep -q "^Error" build/layout/magic.log
	test -s $@

# Magic's netlist has a device for every finger. The benches simulate it with the
# fingers merged into the schematic's instances, some twenty times fewer devices.
build/layout/opamp_merged.spice: build/layout/opamp.gds scripts/merge_fingers.tcl cells/opamp.spice
	signoff extract signoff/opamp.toml opamp -D merged= --to build/layout --out build/signoff/opamp_extract
	tclsh scripts/merge_fingers.tcl build/layout/opamp.spice cells/opamp.spice $@

# Committed; remade by hand when the layout changes.
plot: build/layout/opamp.gds
	klayout -b -r layout/plot.py -rd gds=$< -rd png=doc/opamp_layout.png

# ENVELOPE TARGETS
# Committed; the unit tests check that they are what the generator writes.
cases:
	tclsh scripts/envelope.tcl 20 1 envelope_10mhz tests/cases/envelope_10mhz.spice
	tclsh scripts/envelope.tcl 40 2 envelope_20mhz tests/cases/envelope_20mhz.spice

# WHOLE MODULATOR AT THE TYPICAL CORNER
sim: all
	signoff sim $(CONFIG) track --corner tt

# WAKE OVER MISMATCH
# Outside CI. signoff samples only the benches of rows that have samples, so
# build/wake_mismatch.toml adds one such row over the wake bench to the project's
# configuration. Sample N runs in its own folder with .option seed=N and the kit's mismatch
# libraries, WAKE_JOBS runs at a time. signoff also runs the bench once without mismatch, in the
# folder tt beside the samples. The table, not signoff's verdict, decides the target.
WAKE_SAMPLES = 10
WAKE_JOBS = 2
WAKE_RUNS = build/signoff/wake_mismatch

build/wake_mismatch.toml: $(CONFIG)
	mkdir -p build
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[spec]]' 'name = "wake_mismatch"' \
		'figure = "wake.t_wake_ns"' 'max = 1000' 'unit = "ns"' 'samples = $(WAKE_SAMPLES)' \
		'about = "wake time over fixed-seed mismatch samples, outside the sign-off"' > $@

wake-mismatch: all layout build/wake_mismatch.toml
	-signoff sim build/wake_mismatch.toml wake --corner tt --samples $(WAKE_SAMPLES) -j $(WAKE_JOBS) --out $(WAKE_RUNS)
	tclsh scripts/waketable.tcl $(WAKE_RUNS)/spec/wake $(WAKE_SAMPLES) 1000 > build/wake_mismatch.txt; \
		status=$$?; cat build/wake_mismatch.txt; exit $$status

# CROSSED CORNERS
# Block benches at the crossings in benches/crossed.toml, two runs at a time, outside CI.
# A run that stops does not stop the others. The table writes it as a failure and then
# exits non-zero. Mismatch samples are left out, because replica_corners holds the ratio.
CROSSED_CONFIG = benches/crossed.toml
CROSSED_BENCHES = startup stab replica hyscomp zcd buck lvlshift logic
CROSSED_CORNERS = $(shell awk '/^\[\[corner\]\]/ {corner = 1} corner && /^name/ {gsub(/"/, "", $$3); print $$3; corner = 0}' $(CROSSED_CONFIG))

crossed: all
	rm -rf build/crossed
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
	xargs -n 2 -P 2 sh -c '/usr/bin/time -f "%U %S" -o build/crossed/$$0.$$1.time \
	signoff sim $(CROSSED_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out build/crossed/$$0.$$1 \
	> build/crossed/$$0.$$1.log 2>&1 || true'
	tclsh scripts/crossed_table.tcl build/crossed "$(CROSSED_BENCHES)" "$(CROSSED_CORNERS)" build/crossed/table.txt

# DATASHEET
# The benches behind doc/datasheet.md, one signoff run each, then its plots. Run them two
# or more at a time with make -j. A missed row is a result here, so signoff's console, its
# exit status and the commit go into BENCH.CORNER.log, and the plot script judges the runs.
# The commit is taken once, when make starts. A run's log stands for the run, so delete it
# to run that bench again.
DATASHEET_RUNS = build/datasheet
DATASHEET_COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo unknown)
DATASHEET_LOGS = $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,$(DATASHEET_RUNS)/track.$(corner).log) \
	$(DATASHEET_RUNS)/stab.ff_cold.log $(DATASHEET_RUNS)/stab.ss_hot.log $(DATASHEET_RUNS)/wake.tt.log \
	$(DATASHEET_RUNS)/model.tt.log
DATASHEET_INPUTS = $(CONFIG) signoff/etsm.limits.toml $(wildcard benches/*.sp benches/*.inc cells/*.spice) \
	tests/cases/envelope_10mhz.spice tests/cases/envelope_20mhz.spice scripts/lagfit.tcl \
	scripts/model.tcl scripts/modelfit.tcl model/etsm.sv model/etsm_tb.sv benches/model/loop.sp \
	build/seq/seq.spice build/seq/seq.vvp \
	build/layout/opamp_merged.spice

# gnuplot is checked first, so a failed install stops make before the runs.
datasheet-gnuplot:
	command -v gnuplot > /dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

$(DATASHEET_RUNS)/%.log: $(DATASHEET_INPUTS) | datasheet-gnuplot
	mkdir -p $(DATASHEET_RUNS)
	signoff sim $(CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 \
		--out $(DATASHEET_RUNS)/$* > $@.part 2>&1; \
		echo "exit status $$?, commit $(DATASHEET_COMMIT)" >> $@.part
	mv $@.part $@

datasheet: datasheet-gnuplot $(DATASHEET_LOGS) scripts/datasheet.tcl
	tclsh scripts/datasheet.tcl $(DATASHEET_RUNS) doc

unit:
	tclsh tests/run.tcl

test: all layout unit
	signoff run $(CONFIG)
	signoff run signoff/opamp.toml

clean:
	rm -rf build
