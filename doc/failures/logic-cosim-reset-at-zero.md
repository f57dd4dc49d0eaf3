# Preset codes missing at time 0 under d_cosim

## Seen

In the first ngspice run of the d_cosim library, with rst_n low from time 0, the coarse enables and ref_node first rose at 10.1 ns and the fine enables at 12.1 ns, the first edges of ref_clk and clk_fb (run folder build/h_rtl/demo, smoke.cir). Until then every output was 0. A 1 ps power-on pulse on the wrapper's reset did not change this.

## Cause

Verilated variables start at 0. An input held low from the start gives no falling edge, and the output of each reset synchroniser also starts at 0, so even a pulse on rst_n never produced a falling edge on the reset that the flops see. The flops took their reset values only when a clock edge ran their blocks with reset low.

## Fix

build.sh passes `--x-initial-edge` to Verilator, which fires the edges of the initial values at the first evaluation. The presets now appear 15 ps after time 0 with a 10 ps d_cosim delay (make rtl-cosim). d_cosim still drives every output at 0 through the operating point, before its first step.
