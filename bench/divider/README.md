# Divider and receiver benches

## Design

The feedback divider is a chain of three TSPC divide-by-2/3 cells (zebrel_div23), so N = 8 + 4 p2 + 2 p1 + p0. The last cell's mod_in is tied to vdd. Each cell holds a count flop, a swallow flop and an end-of-cycle flop, all clocked on the rising edge of fin, and a half-cycle flop that samples q1 on the falling edge. The cell output is q2 or the half-cycle flop, so it rises half an input cycle after q1 and falls with q2. With this output the last cell stays between 40% and 60% duty for every N from 9 to 15. A plain q1 output would be high for only 4 input cycles at every N.

zebrel_retime samples the divider output on the falling edge of tree_fb and drives clk_fb. For N = 10 to 15 the divider output changes a few hundred ps after a falling edge of tree_fb, so the falling edge leaves the retime almost a whole DCO cycle of setup. A rising-edge retime left half a cycle, which was gone near N = 13 to 14 at ss. At N = 9 the falling output change follows a rising edge of tree_fb and keeps half a cycle. The retime inverts tree_fb for its TSPC flop, samples the inverted divider output and buffers its result through two inverters, so its falling output is the faster edge and the short low phase at N = 15 is not shortened further. zebrel_half divides the divider output by 2 for the band counter. Its clock phases last up to 36 ns, so its dynamic nodes have weak keepers.

zebrel_schmitt sets its hysteresis with a resistor ratio. One high_po unit leads from ref_in to a threshold inverter, and eight units feed the buffered output back to the same node, so the hysteresis is about vdd/8 at every corner.

Every device has ad = as = 0.29 w um^2 and pd = ps = 2 (w + 0.29) um. Small capacitors on the cell nets stand in for their wires.

## Running

The sign-off command runs the divider bench as the command bench `divider`:

```
signoff sim signoff/zebrel.toml divider --corner tt      # also ss and ff
```

You run the benches outside it with make:

```
make -f mk/divider.mk divider-tt      # also divider-ss, divider-ff, divider-ss_cold, divider-ff_hot
make -f mk/divider.mk schmitt-tt
```

run_corner.sh writes the model header (`.lib` of the kit, `.temp`, `.param vdd`) and a netlist of the leaf cells, sets the variables that the sign-off command would set, and starts the bench. The scripts read `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`, and include spice/zebrel_divider.spice themselves. The netlist must hold zebrel_div23, zebrel_half, zebrel_retime and zebrel_mux, and zebrel_schmitt for the receiver bench. Each script runs at most two ngspice processes, and it exits non-zero when a run fails or a measure is missing. The make targets add `--full`, which also runs every N at three fixed frequencies and took about twelve more minutes of CPU at tt. Without it the bench took 4.7 to 5.9 minutes of CPU and about 3.5 minutes a corner under the sign-off command.

Every deck is filled in from a template beside the script:

| Template | Run |
|---|---|
| chirp.spice | divider and retime for one N, clock swept over the band |
| retime_window.spice | retime at 750 MHz with the divider loading tree_fb, setup and hold search for one direction of d |
| divider.spice | divider and retime for one N at one fixed frequency (`--full`) |

tree_fb is driven from a source through 100 ohm and a pair of kit inverters. The blocks take their supply through 1 ohm and 1 nH with a 5 pF MIM capacitor. clk_fb is loaded with 20 fF, a zebrel_mux with clk_fb on both inputs (the channel's a input) and one zebrel_mux input (a neighbour's b), and clk_half with 10 fF.

The swept run holds tree_fb at 450 MHz for 4 output cycles, sweeps it linearly to 750 MHz over 8 output cycles and holds it there for 3, with 50 steps a cycle at 750 MHz. The first two output cycles are not used. For every later change of the divider output, the bench finds the next and the previous falling edge of tree_fb. The setup slack is the time to the next edge less the retime's setup need, and the hold slack is the time since the previous edge less its hold need, both taken at half supply on the retime's pins. clk_fb must follow the change on that next edge, and every clk_fb period must hold N falling edges. The high and low phases are counted in DCO cycles over the whole sweep, and as a share of the period only in the two held segments, where the frequency is constant.

The window run finds the setup and hold need of the retime at 750 MHz, with tree_fb loaded by the divider and d driven through a copy of the last divider cell's output gate and loaded by zebrel_half. The setup need is the least time from a change of d to the sampling edge at which clk_fb still changes on that edge with its clock-to-q delay within 10% of its value at 600 ps of setup. The hold need is the least time after the edge at which d may return without spoiling that result. A hold search returns d in the direction opposite to its setup search, so each direction's hold need comes from the other direction's run. Both searches bisect to under 2 ps, and a boundary at the end of its search range is an error.

## Figures

| Figure | Meaning |
|---|---|
| retime_setup_slack_ps | least setup slack over every change, 450 to 750 MHz, N = 9 to 15 |
| retime_setup_slack_n, retime_setup_slack_mhz | where that least slack occurred |
| retime_hold_slack_ps, retime_hold_slack_n, retime_hold_slack_mhz | the same for hold |
| retime_setup_need_rising_ps, retime_setup_need_falling_ps | setup need for a rising and a falling d |
| retime_hold_need_rising_ps, retime_hold_need_falling_ps | hold need for a rising and a falling d |
| retime_clock_to_q_rising_ps, retime_clock_to_q_falling_ps | falling tree_fb to clk_fb at 750 MHz |
| retime_changes_checked | divider output changes in the swept runs |
| retime_wrong_edges | changes that clk_fb did not follow on the next falling tree_fb edge |
| swept_miscounts | clk_fb periods in the swept runs without N falling tree_fb edges |
| nN_high_cycles, nN_low_cycles | clk_fb high and low phase in DCO cycles |
| phase_table_mismatches | N whose phases vary over the band or differ from the logic's table in rtl/zebrel_phase_table.sv |
| min_phase_band_pct | shortest clk_fb phase at 450 and 750 MHz, as a share of its period |
| nN_ratio, nN_high_ns, nN_low_ns | clk_fb period over the input period, and its phases, at 600 MHz (`--full`) |
| min_phase_pct | shortest clk_fb phase over N = 9 to 15 at 600 MHz (`--full`) |
| power_mw_n12 | divider, halving stage and retime flop at 600 MHz and N = 12 (`--full`) |
| n12_clock_to_q_ps | falling tree_fb edge to the clk_fb rising edge at N = 12 (`--full`) |
| divides_600m, divides_1g8, divides_250m | 1 when every N divides over three output periods and clk_half is at 2N (`--full`) |
| vth_up_v, vth_down_v, hysteresis_mv | receiver thresholds on the slow ramp |
| delay_rise_ps, delay_fall_ps | ref_in to ref_clk at half supply, 3 ns input edges |
| edge_rise_ps | ref_clk 10% to 90% |
| power_uw | receiver at 50 MHz, load excluded |

The rows retime_setup_slack and retime_hold_slack (at least 0 ps), clk_fb_min_phase (at least 40%) and clk_fb_phase_table (no mismatch) hold these figures at every corner.

## Results

All figures come from the schematic with junction areas and estimated wire loads. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The table comes from `signoff sim signoff/zebrel.toml divider` at each corner, with the retime on the falling edge of tree_fb.

| Divider bench | tt | ss | ff |
|---|---|---|---|
| retime_setup_slack_ps (N = 9, 750 MHz) | 251.6 | 113.8 | 347.8 |
| least setup slack for N = 10 to 15 (750 MHz) | 783.9 to 784.8 | 620.3 to 622.7 | 905.1 to 907.0 |
| retime_hold_slack_ps | 490.7 | 631.3 | 388.7 |
| retime_setup_need rising / falling d (ps) | 69.5 / -25.5 | 94.5 / -29.8 | 50.6 / -21.2 |
| retime_hold_need rising / falling d (ps) | -56.4 / 46.1 | -78.0 / 60.6 | -39.7 / 36.2 |
| retime_clock_to_q rising / falling (ps) | 235.8 / 167.0 | 304.2 / 214.6 | 188.6 / 135.7 |
| min_phase_band_pct (N = 15) | 40.20 | 40.28 | 40.17 |
| retime_wrong_edges, swept_miscounts, phase_table_mismatches | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

The clk_fb phases in DCO cycles are the same at the three corners:

| N | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|
| high | 4 | 5 | 6 | 6 | 7 | 8 | 9 |
| low | 5 | 5 | 5 | 6 | 6 | 6 | 6 |

The run at tt with `--full` (`make -f mk/divider.mk divider-tt`) divided every N at 250 MHz, 600 MHz and 1.8 GHz with clk_half at 2N. At 600 MHz it gave a shortest phase of 40.28% (N = 15, low), 0.197 mW at N = 12 and 246.9 ps from the falling tree_fb edge to the rising clk_fb edge at N = 12. The ss and ff corners have not been run with `--full` since the retime moved to the falling edge.

At the crossings ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.71 V, 125 C), the bench without `--full` (run_corner.sh) gave a least setup slack of 132.9 ps and 278.8 ps (both at N = 9, 750 MHz), a least hold slack of 643.8 ps and 452.1 ps, and a shortest phase of 40.29% and 40.19%, with no wrong edge and no miscount.

With the falling-edge retime the phases at N = 9 are 4 high and 5 low. The rising-edge retime gave 5 and 4, and every other N is unchanged. The logic's phase table holds the same values, and the bench reads it from rtl/zebrel_phase_table.sv, so a change on either side shows as a mismatch.

The shortest clk_fb phase is the low phase at N = 15, which is 6 of 15 DCO cycles. It clears 40% only by the retime flop's edge asymmetry (a falling clk_fb about 70 ps sooner than a rising one at tt), so the logic's timing should use the measured phase. No mismatch, extracted layout or supply noise run has been made.

| Receiver bench | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vth_up_v | 0.994 | 1.021 | 0.994 | 0.931 | 0.983 |
| vth_down_v | 0.769 | 0.806 | 0.758 | 0.711 | 0.771 |
| hysteresis_mv | 226 | 214 | 236 | 220 | 213 |
| delay_rise_ps | 540 | 753 | 380 | 787 | 546 |
| delay_fall_ps | 601 | 557 | 591 | 947 | 474 |
| edge_rise_ps | 71 | 85 | 60 | 88 | 70 |
| power_uw | 10.6 | 9.6 | 12.2 | 8.9 | 12.9 |
