# Divider and receiver benches

## Design

The feedback divider is a chain of three TSPC divide-by-2/3 cells (zebrel_div23), so N = 8 + 4 p2 + 2 p1 + p0. The last cell's mod_in is tied to vdd. Each cell holds a count flop, a swallow flop and an end-of-cycle flop, all clocked on the rising edge of fin, and a half-cycle flop that samples q1 on the falling edge. The cell output is q2 or the half-cycle flop, so it rises half an input cycle after q1 and falls with q2. With this output the last cell stays between 40% and 60% duty for every N from 9 to 15. A plain q1 output would be high for only 4 input cycles at every N.

zebrel_retime samples the divider output on the rising edge of tree_fb and drives clk_fb. It samples the inverted divider output and buffers its result through two inverters, so its falling output is the faster edge and the short low phase at N = 15 is not shortened further. zebrel_half divides the divider output by 2 for the band counter. Its clock phases last up to 36 ns, so its dynamic nodes have weak keepers.

zebrel_schmitt sets its hysteresis with a resistor ratio. One high_po unit leads from ref_in to a threshold inverter, and eight units feed the buffered output back to the same node, so the hysteresis is about vdd/8 at every corner.

Every device has ad = as = 0.29 w um^2 and pd = ps = 2 (w + 0.29) um. Small capacitors on the cell outputs stand in for their wires.

## Running

You run the benches at one corner with make:

```
make -f mk/divider.mk divider-tt      # also divider-ss, divider-ff, divider-ss_cold, divider-ff_hot
make -f mk/divider.mk schmitt-tt
```

run_corner.sh writes the model header (`.lib` of the kit, `.temp`, `.param vdd`) and a netlist of the leaf cells, sets the variables that the sign-off command would set, and starts the bench. Under the sign-off command, the scripts are command benches that read `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`, and include spice/zebrel_divider.spice themselves. The netlist must hold zebrel_div23, zebrel_half, zebrel_retime, zebrel_schmitt and zebrel_mux. Each script runs at most two ngspice processes, and it exits non-zero when a run fails or a measure is missing.

The divider bench drives tree_fb from a 100 ps pulse through 100 ohm and a pair of kit inverters. The blocks take their supply through 1 ohm and 1 nH with a 5 pF MIM capacitor. clk_fb is loaded with 20 fF and two zebrel_mux inputs, and clk_half with 10 fF. It runs each N from 9 to 15 at 600 MHz (clk_fb), at 1.8 GHz and at 250 MHz (divider output), with 50 steps per input cycle. The receiver bench drives ref_in through 50 ohm, once with a 2 us ramp each way and once with a 50 MHz clock with 3 ns edges. ref_clk is loaded with 20 fF and one zebrel_mux input.

## Figures

| Figure | Meaning |
|---|---|
| nN_ratio | clk_fb period over the input period at 600 MHz |
| nN_high_ns, nN_low_ns | clk_fb high and low times at 600 MHz |
| min_phase_pct | shortest clk_fb phase over N = 9 to 15, as a share of its period |
| power_mw_n12 | divider, halving stage and retime flop at 600 MHz and N = 12 |
| n12_clock_to_q_ps | delay from the tree_fb edge to the clk_fb edge at N = 12 |
| divides_600m, divides_1g8, divides_250m | 1 when every N divides over three output periods and clk_half is at 2N |
| vth_up_v, vth_down_v, hysteresis_mv | receiver thresholds on the slow ramp |
| delay_rise_ps, delay_fall_ps | ref_in to ref_clk at half supply, 3 ns input edges |
| edge_rise_ps | ref_clk 10% to 90% |
| power_uw | receiver at 50 MHz, load excluded |

## Results

All figures come from the schematic with junction areas and estimated wire loads. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C), ff (1.89 V, -40 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.71 V, 125 C).

| Divider bench | tt | ss | ff |
|---|---|---|---|
| min_phase_pct (N = 15, low phase) | 40.29 | 40.35 | 40.22 |
| n9 high / low (ns) | 8.261 / 6.740 | 8.246 / 6.754 | 8.277 / 6.724 |
| n15 high / low (ns) | 14.927 / 10.073 | 14.914 / 10.086 | 14.945 / 10.056 |
| power_mw_n12 | 0.183 | 0.177 | 0.203 |
| n12_clock_to_q_ps | 205 | 260 | 161 |
| divides at 600 MHz, 1.8 GHz, 250 MHz | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |

At ss_cold and ff_hot the divider bench, run with kit inverters in place of the two mux loads, divided every N at all three frequencies and gave a shortest phase of 40.39% and 40.25%.

| Receiver bench | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vth_up_v | 0.994 | 1.021 | 0.994 | 0.931 | 0.983 |
| vth_down_v | 0.769 | 0.806 | 0.758 | 0.711 | 0.771 |
| hysteresis_mv | 226 | 214 | 236 | 220 | 213 |
| delay_rise_ps | 540 | 753 | 380 | 787 | 546 |
| delay_fall_ps | 601 | 557 | 591 | 947 | 474 |
| edge_rise_ps | 71 | 85 | 60 | 88 | 70 |
| power_uw | 10.6 | 9.6 | 12.2 | 8.9 | 12.9 |

The shortest clk_fb phase is the low phase at N = 15, which is 6 of 15 DCO cycles. It clears 40% only by the retime flop's edge asymmetry, about 70 ps at 600 MHz, so the logic's timing should use the measured phase. No mismatch, extracted layout or supply noise run has been made.
