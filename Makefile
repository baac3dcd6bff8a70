# Moipul build

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CELLS := lna correlator amp5t strongarm bias_gen
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
LOGIC_VVP := $(BUILD)/rtl/moipul_logic_cosim.vvp

.PHONY: all netlists rtl demo test crossed clean

all: netlists rtl

rtl: $(LOGIC_VVP)

# Compile the logic for ngspice's d_cosim.
$(LOGIC_VVP): rtl/moipul_logic.sv rtl/moipul_logic_cosim.sv
	@mkdir -p $(dir $@)
	@echo "compile logic"
	@iverilog -g2012 -o $@ $^

netlists: $(NETLISTS)

# Netlist each leaf schematic as a subcircuit in the symbol's pin order.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(BUILD)/xschem) $< >$(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# Run the receiver at tt on an echo frame and a silent frame.
demo: all
	@signoff sim signoff/moipul.toml quick --corner tt

# Build, test the bench runner, then sign off; only SIGNOFF PASS is signed off.
test: all
	@echo "test: bench runner"
	@tclsh tests/receiver_test.tcl
	@echo "test: pending items"
	@cat signoff/pending
	@echo "test: signoff run"
	@signoff run signoff/moipul.toml

# Run each block's shortest bench at crossed corners, outside CI.
crossed: all
	@for bench in lna_ac lna_stab corr_az kickback powerup; do \
		echo "crossed: $$bench"; \
		signoff sim benches/crossed/crossed.toml $$bench | grep -E '^(row|[a-z_]+ [a-z_]+:)' || exit 1; \
	done

clean:
	rm -rf $(BUILD)
