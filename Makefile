PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG = signoff/etsm.toml

.PHONY: all seq cases sim unit test clean

all: seq

# SEQUENCER ON KIT CELLS
seq: build/seq/seq.spice

build/seq/seq.json: rtl/seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/seq.spice: build/seq/seq.json scripts/json2spice.tcl
	tclsh scripts/json2spice.tcl $< $(KIT_CELLS) seq $@

# ENVELOPE TARGETS
# Committed; the unit tests check that they are what the generator writes.
cases:
	tclsh scripts/envelope.tcl 40 1 envelope_10mhz tests/cases/envelope_10mhz.spice
	tclsh scripts/envelope.tcl 80 2 envelope_20mhz tests/cases/envelope_20mhz.spice

# WHOLE MODULATOR AT THE TYPICAL CORNER
sim: all
	signoff sim $(CONFIG) track --corner tt

unit:
	tclsh tests/run.tcl

test: all unit
	signoff run $(CONFIG)

clean:
	rm -rf build
