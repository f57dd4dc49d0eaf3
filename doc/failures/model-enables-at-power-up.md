# Enable pairs not complements at power-up in the loop model

The model counted 14 evaluations per cold start in which coarse_en and coarse_enb were not
complements, all before the first clk_fb edge.

Cause: the Verilated variables start at 0 and the output of the clk_fb reset synchroniser starts
at 0, so the flops of the clk_fb domain saw no falling edge on their reset and kept 0 in both
enable polarities until clk_fb first ran. This is the start-up fault that the d_cosim wrapper
met, not a fault of the logic.

Fix: the model verilates with `--x-initial-edge`, as the d_cosim wrapper does. No scenario
counts an enable-pair violation since.
