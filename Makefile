BENCH  ?= decision
CORNER ?= tt
JOBS   ?= $(shell nproc)
# wta16_modes.toml is signed off by `make modes`, outside CI
RECORDED := signoff/wta16_modes.toml
CONFIGS := $(filter-out %.limits.toml $(RECORDED),$(wildcard signoff/*.toml))

RTL := rtl/cells/sky130_fd_sc_hd__dlclkp_1.sv rtl/wta_readout.sv rtl/wta_readout_cosim.sv

.PHONY: all rtl typeout check-typeout lint unit layout floorplan check-matching plots-layout sim signoff test crossings mismatch-corners clean repeat

all: rtl typeout

# READOUT LOGIC
rtl: build/readout.vvp build/cosim/readout.so

build/readout.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# The macro testbenches run the readout in Verilator inside ngspice's own
# thread. vlnggen names its library after the first .v source it is given,
# so the sources go to it as one file.
build/cosim/readout.so: $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cat $(RTL) > build/cosim/readout.v
	cd build/cosim && ngspice vlnggen -- --top-module wta_readout_cosim readout.v \
	    < /dev/null > vlnggen.log 2>&1
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

lint:
	verilator --lint-only -Wall --top-module wta_readout_cosim $(RTL)

# TYPED-OUT NETLISTS
typeout:
	tclsh circuit/wta16.tcl
	tclsh bench/typeout.tcl

check-typeout: typeout
	git diff --exit-code -- circuit/wta16.spice bench/stim bench/lib/frame.spice bench/lib/frame_ramped.spice bench/lib/readout.spice

# LAYOUT
# Magic exits cleanly even when the script stops on an error, so the GDS is
# removed first and must exist afterwards. The output stage's LVS netlist
# leaves out the estimated wire load on o, which the stage does not draw.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := wta_array wta_bias wta_rowamp wta_out wta_mode wta_logic_supply wta_imax

layout: $(LEAVES:%=build/layout/%.gds) build/extracted/wta_out_merged.spice

build/layout/%.gds: FORCE
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -f $@

FORCE:

# The output stage's fifty diode fingers, folded into one instance with m for
# the macro's testbenches, which would otherwise simulate 800 diode fingers
build/extracted/wta_out_merged.spice: build/layout/wta_out.gds
	signoff extract signoff/wta_out.toml
	tclsh layout/merge_parallel.tcl build/extracted/wta_out.spice $@

# The five leaves placed as the macro's floorplan, unwired, with the lengths of
# the wires between them
floorplan: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wta16_floorplan.tcl < /dev/null
	test -f build/layout/wta16_floorplan.txt

# T1's common centroid and dummies in the array, and the output stage's copy
# at its diode's centroid, which DRC and LVS do not see, from flat device
# extractions of the built GDS
check-matching: layout
	rm -f build/layout/wta_array_flat.ext build/layout/wta_out_flat.ext
	cd build/layout && for cell in wta_array wta_out; do \
	    CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null > extract_$$cell.log || exit 1; \
	done
	tclsh layout/check_matching.tcl build/layout/wta_array_flat.ext wta_array
	tclsh layout/check_matching.tcl build/layout/wta_out_flat.ext wta_out

plots-layout: floorplan
	$(PYTHON_EXE) doc/plots/layout.py build/layout/wta_array.gds doc/plots/array.png
	$(PYTHON_EXE) doc/plots/floorplan.py build/layout/wta16_floorplan.gds build/layout/wta16_floorplan.txt doc/plots/floorplan.png

# MEASUREMENT TESTS
unit:
	tclsh tests/run.tcl

# ONE BENCH AT ONE CORNER
sim: rtl layout
	signoff sim -j $(JOBS) signoff/wta16.toml $(BENCH) --corner $(CORNER)

# SIGN-OFF, EVERY CONFIGURATION
# The configurations run side by side, each printing when it ends. The
# macro's model testbench sets the pace, and the leaves' checks fit beside it.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

signoff: rtl layout
	$(MAKE) --no-print-directory -O -k -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run -j $(JOBS) signoff/$*.toml

test: check-typeout rtl lint unit layout check-matching signoff

# CROSSINGS AND CORNER MISMATCH, OUTSIDE CI
crossings: rtl layout
	tclsh crossings/run.tcl crossings $(JOBS)

mismatch-corners: rtl layout
	tclsh crossings/run.tcl mismatch $(JOBS)

# MODES TESTBENCH, OUTSIDE CI
.PHONY: modes
modes: rtl layout
	signoff run -j $(JOBS) signoff/wta16_modes.toml

clean:
	rm -rf build

# READOUT TESTBENCH AND RESET TEST
.PHONY: logic
logic:
	mkdir -p build/logic
	tclsh tb/logic.tcl build/logic

# ROUTED FLOW OF THE READOUT LOGIC
.PHONY: flow
FLOW_DIR ?= build/flow

flow:
	tclsh flow/run.tcl $(FLOW_DIR)

# MODEL SWEEPS, OUTSIDE CI
# Fits the model at each corner through signoff and writes doc/model_sweeps.rst.
# SWEEP_CORNERS=tt limits the record to some corners.
.PHONY: model-sweeps
SWEEP_CORNERS ?= tt sf_cold fs_hot

model-sweeps: rtl layout
	tclsh bench/model/sweeps.tcl $(SWEEP_CORNERS)

# REPEATED CO-SIMULATION
# The function and wakeup testbenches run three times each at fs_hot, two of
# the runs side by side, and their index, valid and win[] must agree sample
# for sample.
REPEAT_DIR ?= build/repeat

repeat: rtl layout
	tclsh bench/repeat.tcl $(REPEAT_DIR) fs_hot 3 function wakeup
