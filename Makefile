# iwavehold build and checks

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR := /tmp

BUILD := build
LEAVES := s2i_delay transconductor cmfb rail_regulator bias phase_buffer
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all setup build netlists rtl flow layout schematics plots test tcltest signoff logic crossings model model-check clean

# Main run: build everything, then the pattern bench at the typical corner
all: setup build
	signoff sim signoff/iwavehold.toml pattern --corner tt

build: netlists rtl flow layout

setup:
	bash scripts/setup.sh

netlists: $(NETLISTS)

# Type out the delay cell's schematic from its table
xschem/s2i_delay.sch xschem/s2i_delay.sym &: xschem/s2i_delay.tcl xschem/tables/schematic.tcl
	tclsh xschem/s2i_delay.tcl

# Netlist a leaf schematic; xschem exits 1 with no netlist when ~/.xschem is missing
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The phase buffer's multiplied inverters are a symbol of their own
$(BUILD)/xschem/phase_buffer.spice: xschem/phase_inv.sym

# Sequencer for d_cosim, and the model's testbench
rtl: $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/model_tb.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

$(BUILD)/rtl/model_tb.vvp: rtl/sequencer.sv rtl/iwavehold_model.sv benches/model/model_tb.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s model_tb -o $@ $^

# Sequencer through the stock OpenROAD flow, then its routed netlist with
# each net's wire capacitance for the power and sleep benches
SEQUENCER_PORTS := clk en ready r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold

flow: $(BUILD)/flow/sequencer_routed.spice

$(BUILD)/flow/sequencer.v $(BUILD)/flow/sequencer.spef &: rtl/sequencer.sv flow/run.sh flow/config.mk \
		flow/constraint.sdc flow/final_checks.tcl flow/check_clock.tcl flow/count_cells.tcl
	bash flow/run.sh $(BUILD)/flow

$(BUILD)/flow/sequencer_routed.spice: $(BUILD)/flow/sequencer.v $(BUILD)/flow/sequencer.spef scripts/gates_to_spice.tcl
	tclsh scripts/gates_to_spice.tcl $(BUILD)/flow/sequencer.v \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@ sequencer_routed vdd vss \
	    -spef $(BUILD)/flow/sequencer.spef -ports "$(SEQUENCER_PORTS)"

# Draw the delay cell from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/s2i_delay.gds

$(BUILD)/layout/s2i_delay.gds: layout/s2i_delay.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	LAYOUT_DIR=$(BUILD)/layout $(MAGIC) layout/s2i_delay.tcl > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@grep '^s2i_delay:' $(BUILD)/layout/magic.log
	@test -s $@

# Type out the schematics that come from device tables
schematics:
	tclsh xschem/tables/bias.tcl
	tclsh xschem/tables/rail_regulator.tcl
	tclsh xschem/tables/transconductor.tcl
	tclsh xschem/tables/cmfb.tcl
	tclsh xschem/s2i_delay.tcl

# Datasheet plots from the pattern, distortion, wake and model benches at tt
plots: build
	signoff sim signoff/iwavehold.toml pattern --corner tt --out $(BUILD)/signoff/plot_pattern
	signoff sim signoff/iwavehold.toml thd --corner tt --out $(BUILD)/signoff/plot_thd
	signoff sim signoff/iwavehold.toml wake --corner tt --out $(BUILD)/signoff/plot_wake
	tclsh scripts/plot_datasheet.tcl $(BUILD)/signoff/plot_pattern/spec/pattern/tt/waves.txt $(BUILD)/signoff/plot_thd/spec/thd/tt/waves.txt \
	    $(BUILD)/signoff/plot_wake/spec/wake/tt/waves.txt doc/plots
	signoff sim signoff/iwavehold.toml model --corner tt --out $(BUILD)/signoff/plot_model
	tclsh scripts/plot_model_spectrum.tcl $(BUILD)/signoff/plot_model/spec/model/tt/model_sine.txt doc/plots/model_spectrum.png
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(BUILD)/layout/s2i_delay.gds doc/plots/s2i_delay_layout.png

# Model bench alone at the typical corner
model: build
	signoff sim signoff/iwavehold.toml model --corner tt --out $(BUILD)/signoff/model_tt

# Model transmission at tt against the transmission row, the planted fault's own test
# signoff sim exits 1 when the agreement row misses, which is not this check,
# so its status is ignored. Only a finished run writes the record read next.
model-check: build
	rm -rf $(BUILD)/model_check
	-signoff sim signoff/iwavehold.toml model --corner tt --out $(BUILD)/model_check
	tclsh scripts/model_check.tcl $(BUILD)/model_check/spec/model/tt/model_parameters.txt signoff/iwavehold.limits.toml

# Tests: measurement scripts, then every sign-off configuration
test: setup build tcltest signoff

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The sequencer's bench runs on the RTL and on the routed netlist, whose
# clock-gating cell stands in for the RTL's latch and AND
tcltest: $(BUILD)/rtl/sequencer.vvp $(BUILD)/flow/sequencer.v
	tclsh tests/all.tcl
	iverilog -g2012 -o $(BUILD)/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/sequencer_tb.sv
	vvp -n $(BUILD)/rtl/sequencer_tb.vvp | tee $(BUILD)/rtl/sequencer_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/sequencer_tb.log && grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/sequencer_tb.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $(BUILD)/flow/sequencer_tb.vvp \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(BUILD)/flow/sequencer.v tests/sequencer_tb.sv
	vvp -n $(BUILD)/flow/sequencer_tb.vvp | tee $(BUILD)/flow/sequencer_tb.log
	grep -q '^failures = 0$$' $(BUILD)/flow/sequencer_tb.log && grep -q '^unknown_outputs = 0$$' $(BUILD)/flow/sequencer_tb.log

# Sequencer and model testbench and reset test in Icarus
logic:
	tclsh scripts/logic.tcl $(BUILD)/logic

# Run the configurations side by side, so that neither waits for the other's last bench
signoff: build
	@mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config (log in $(BUILD)/logs/$$name.log)"; \
	    signoff run $$config > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "==== signoff run signoff/$${entry#*:}.toml"; \
	    cat $(BUILD)/logs/$${entry#*:}.log; \
	done; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := x_ss_cold_rc_low,x_ff_hot_low_supply,x_ff_hot_rc_high,x_sf,x_fs
crossings: build
	@mkdir -p $(BUILD)/crossings
	signoff sim crossings/iwavehold.toml startup regulator_loop cmfb_loop headroom transmission \
	    --corner $(CROSSINGS) --out $(BUILD)/crossings/iwavehold | tee $(BUILD)/crossings/iwavehold.log
	signoff sim crossings/s2i_delay.toml cell_transmission \
	    --corner $(CROSSINGS) --out $(BUILD)/crossings/s2i_delay | tee $(BUILD)/crossings/s2i_delay.log
	signoff sim crossings/iwavehold.toml offset --corner ss_cold,ff_hot \
	    --out $(BUILD)/crossings/offset | tee $(BUILD)/crossings/offset.log

clean:
	rm -rf $(BUILD)
