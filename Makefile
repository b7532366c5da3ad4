# fleet-winner

BENCH  ?= decision
CORNER ?= tt
JOBS   ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/wta_clock_gate.sv rtl/wta_readout.sv rtl/wta_readout_cosim.sv

.PHONY: all rtl typeout check-typeout lint unit sim signoff test crossings mismatch-corners clean

all: rtl typeout

# READOUT LOGIC
rtl: build/readout.vvp

build/readout.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

lint:
	verilator --lint-only -Wall --top-module wta_readout rtl/wta_clock_gate.sv rtl/wta_readout.sv

# TYPED-OUT NETLISTS
typeout:
	tclsh circuit/wta16.tcl
	tclsh bench/typeout.tcl

check-typeout: typeout
	git diff --exit-code -- circuit/wta16.spice bench/stim bench/lib/frame.spice bench/lib/readout.spice

# MEASUREMENT TESTS
unit:
	tclsh tests/run.tcl

# ONE BENCH AT ONE CORNER
sim: rtl
	signoff sim -j $(JOBS) signoff/wta16.toml $(BENCH) --corner $(CORNER)

# SIGN-OFF, EVERY CONFIGURATION
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

test: check-typeout rtl lint unit signoff

# CROSSINGS AND CORNER MISMATCH, OUTSIDE CI
crossings: rtl
	tclsh crossings/run.tcl crossings $(JOBS)

mismatch-corners: rtl
	tclsh crossings/run.tcl mismatch $(JOBS)

clean:
	rm -rf build
