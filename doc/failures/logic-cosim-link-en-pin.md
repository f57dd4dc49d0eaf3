# The d_cosim wrapper refused an unconnected link_en

## Seen

With link_en added to zebrel_logic, `make rtl-lint` and `make rtl-cosim` stopped with Verilator's
PINMISSING warning on the instance in bench/loop/cosim/zebrel_cosim.sv. vlnggen runs Verilator
with -Wall, so the warning is fatal there too, and the loop bench could not build its d_cosim
library.

## Cause

The single-node core has no link driver, so its wrapper leaves the new output out, and Verilator
warns about a named-port instance that omits a port.

## Fix

rtl/zebrel_waivers.sv holds a Verilator configuration, read only by Verilator, that waives
PINMISSING for link_en on that instance alone. The lint of the wrapper and the d_cosim smoke test
pass again. An explicit empty connection (`.link_en()`) in the wrapper would make the waiver
unnecessary.
