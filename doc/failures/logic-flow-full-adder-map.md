# Full-adder cells in the stock flow's synthesis

## Seen

The first placements of zebrel_fb in the stock OpenROAD flow for sky130hd showed the clk_fb half-cycle paths
several ns short at ss_100C_1v60, with chains of sky130_fd_sc_hd__fa cells on the worst paths, one per bit
of each adder and compare.

## Cause

The platform sets ADDER_MAP_FILE, so the flow's synthesis extracts every adder into the kit's full-adder
cells before ABC maps the rest. The cells are slow at ss and are chained as ripple carries, and ABC cannot
restructure them.

## Fix

bench/flow/config.mk clears ADDER_MAP_FILE, so the adders reach ABC as gates. The adders on the filter's
critical paths are also written as explicit prefix trees (see logic-fb-filter-cycle.md).
