# Supply pin targets

.PHONY: supply-impedance logic-flops

# Find the package resonance of each supply pin with its decap at CORNER
supply-impedance:
	RUN_DIR=build/supply/impedance-$(CORNER) bench/local $(CORNER) bench/dco/supply

# Count the logic's flops by clock from the synthesised netlist, for the loop bench's clock loads
logic-flops:
	@mkdir -p build/supply
	TMPDIR=/tmp yosys -q -l build/supply/synth.log \
	  -p 'read_slang $(RTL_SOURCES) --top zebrel_logic; synth -top zebrel_logic; write_json build/supply/zebrel_logic.json'
	bench/loop/count_flops build/supply/zebrel_logic.json bench/loop/logic_flops.spice
