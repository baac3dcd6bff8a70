# Moipul build

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CELLS := lna correlator amp5t strongarm bias_gen
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
LOGIC_VVP := $(BUILD)/rtl/moipul_logic_cosim.vvp

.PHONY: all netlists rtl demo test crossed plots model-map model-yield clean layout layout-doc

all: netlists rtl layout

rtl: $(LOGIC_VVP)

# Compile the logic for ngspice's d_cosim.
$(LOGIC_VVP): rtl/moipul_logic.sv rtl/moipul_logic_cosim.sv
	@mkdir -p $(dir $@)
	@echo "compile logic"
	@iverilog -g2012 -o $@ $^

netlists: $(NETLISTS) $(BUILD)/xschem/rx_core.spice

# Netlist each leaf schematic as a subcircuit in the symbol's pin order.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(BUILD)/xschem) $< >$(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# The correlator's sheets netlist with it.
$(BUILD)/xschem/correlator.spice: $(wildcard xschem/correlator_*.sch xschem/correlator_*.sym)

# rx_core for LVS: the lna and correlator netlists and spice/rx_core.spice.
# The leaf netlists still carry ideal wire-load estimates (instances CW*), which
# LVS refuses; this rule drops exactly those lines until the schematics lose them.
$(BUILD)/xschem/rx_core.spice: $(BUILD)/xschem/lna.spice $(BUILD)/xschem/correlator.spice spice/rx_core.spice
	@echo "netlist rx_core"
	@cat spice/rx_core.spice $(BUILD)/xschem/lna.spice $(BUILD)/xschem/correlator.spice | grep -v '^CW' >$@

# Draw rx_core with Magic from the kit's device generators.
layout: $(BUILD)/layout/rx_core.gds

$(BUILD)/layout/rx_core.gds: layout/rx_core.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	@echo "layout rx_core"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/rx_core.tcl \
		>$(BUILD)/layout/rx_core.log 2>&1 </dev/null || { tail -40 $(BUILD)/layout/rx_core.log; exit 1; }
	@test -s $@ || { tail -40 $(BUILD)/layout/rx_core.log; echo "rx_core.gds not written"; exit 1; }

# Picture of the rx_core layout for the documents.
layout-doc: doc/rx_core_layout.png

doc/rx_core_layout.png: layout/picture.py $(BUILD)/layout/rx_core.gds
	@echo "picture rx_core"
	@klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/rx_core.gds -rd png=$@

# Run the receiver at tt on an echo frame and a silent frame.
demo: all
	@signoff sim signoff/moipul.toml quick --corner tt

# Eight simulations at once on this machine's eight cores cost each about 25%
# more CPU time than six (183 against 148 s for one frames deck), for 7% more
# throughput, so the sign-off runs at most six at a time.
JOBS := $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

# Build, test the bench runner, then sign off both configurations; only SIGNOFF PASS is signed off.
test: all
	@echo "test: bench runner"
	@tclsh tests/receiver_test.tcl
	@echo "test: logic runner"
	@tclsh tests/logic/logic_test.tcl
	@echo "test: flow reports"
	@tclsh tests/flow_test.tcl
	@echo "test: model bench"
	@tclsh tests/model_test.tcl
	@echo "test: pending items"
	@cat signoff/pending
	@echo "test: signoff run, drawn core"
	@signoff run -j $(JOBS) signoff/rx_core.toml
	@echo "test: signoff run, receiver"
	@signoff run -j $(JOBS) signoff/moipul.toml

# Run each block's shortest bench at crossed corners, outside CI.
crossed: all
	@for bench in lna_ac lna_stab corr_az kickback powerup; do \
		echo "crossed: $$bench"; \
		signoff sim benches/crossed/crossed.toml $$bench | grep -E '^(row|[a-z_]+ [a-z_]+:)' || exit 1; \
	done

# Datasheet plots at tt, outside CI: the plot decks' runs, then the pictures.
PLOT_BENCHES := lna_gain wake_envelope corr_integral energy_split

plots: all
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q -r doc/plots/requirements.txt
	@echo "plots: tests of the plot script"
	@python3 doc/plots/test_plots.py
	@for bench in $(PLOT_BENCHES); do \
		echo "plots: $$bench"; \
		signoff sim doc/plots/plots.toml $$bench --corner tt || exit 1; \
	done
	@python3 doc/plots/plots.py $(PLOT_BENCHES)

# Detection map and mismatch yield from the model, outside CI
model-map: all
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q -r doc/plots/requirements.txt
	signoff sim signoff/moipul.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2
	tclsh model/records.tcl map

# One sample stops the model bench, so make goes on and the record lists it
model-yield: all
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q -r doc/plots/requirements.txt
	-signoff sim signoff/moipul.toml model --corner tt --samples 8 -j 2
	tclsh model/records.tcl yield

clean:
	rm -rf $(BUILD)
