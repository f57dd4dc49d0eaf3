# Retime flop short of setup on the rising edge

## Seen
Finding F15 of the design review: the transistor loop at ss and N = 13 (650 MHz) gave 22 extra clk_fb pulses in 3.5 us and did not lock. The divider bench of that time checked clk_fb only at 600 MHz and never measured the retime's setup.

## Cause
The divider output changes a few hundred ps after a falling edge of tree_fb, and the retime sampled it on the next rising edge, half a DCO cycle later. At ss that half cycle no longer covered the divider delay and the flop's setup near N = 13 to 14, so clk_fb slipped by a DCO cycle now and then.

## Fix
The retime inverts tree_fb and samples on its falling edge, which leaves almost a whole DCO cycle for N = 10 to 15. At N = 9 the falling output change follows a rising edge of tree_fb and keeps half a cycle. The divider bench now sweeps tree_fb from 450 to 750 MHz at every N, measures the retime's setup and hold need, and prints the least slack. The least setup slack is at N = 9 and 750 MHz: 251.6 ps at tt, 113.8 ps at ss and 347.8 ps at ff. For N = 10 to 15 it is about 620 ps at ss. The phases of clk_fb at N = 9 changed from 5 high and 4 low DCO cycles to 4 and 5.
