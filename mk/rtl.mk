# Logic tests, lint and synthesis

RTL_SOURCES := $(sort $(wildcard rtl/zebrel_*.sv))
RTL_BUILD   := build/rtl
RTL_LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*
RTL_SYNTH   := read_slang $(RTL_SOURCES) --top zebrel_logic; synth -top zebrel_logic; \
               tee -o $(RTL_BUILD)/synth_stat.txt stat; select -assert-none $(RTL_LATCHES)

.PHONY: rtl-test rtl-lint rtl-synth rtl-cosim

# Run the Icarus testbenches, reset test included
rtl-test:
	tests/rtl/run.sh $(RTL_BUILD)

# Lint the logic and the d_cosim wrapper with every warning on
rtl-lint:
	@echo "rtl-lint: zebrel_logic"
	verilator --lint-only -Wall -Irtl --top-module zebrel_logic $(RTL_SOURCES)
	@echo "rtl-lint: zebrel_cosim"
	verilator --lint-only -Wall -Irtl --top-module zebrel_cosim bench/loop/cosim/zebrel_cosim.sv $(RTL_SOURCES)
	@echo "rtl-lint: clean"

# Synthesise with yosys and refuse any latch
rtl-synth:
	@mkdir -p $(RTL_BUILD)
	@echo "rtl-synth: synth -top zebrel_logic, log in $(RTL_BUILD)/synth.log"
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p '$(RTL_SYNTH)'
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt | tail -n 1 | sed 's/^ */rtl-synth: /'
	@echo "rtl-synth: no latches"

# Build the d_cosim library and check it in ngspice
rtl-cosim:
	tests/rtl/cosim_smoke.sh $(RTL_BUILD)
