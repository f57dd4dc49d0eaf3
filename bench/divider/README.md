# Divider and receiver benches

bench/divider/retime is the sign-off bench `divider`. For every N from 9 to 15 it drives tree_fb
through 100 ohm and a pair of kit inverters with a clock held at 450 MHz for 4 output cycles, swept
linearly to 750 MHz over 8 and held there for 3 (chirp.spice), into zebrel_divider and
zebrel_retime. The modulus bits pass the logic's drive. clk_fb carries 20 fF, the channel's a mux
and a neighbour's b mux, and clk_half 10 fF. The supply comes through 1 ohm and 1 nH with a 5 pF MIM
capacitor. Two more runs (retime_window.spice) bisect the retime's setup and hold need at 750 MHz
for a rising and a falling d, driven through a copy of the last divider cell's output gate.

From the third rising edge of clk_fb on, each change of the divider output inside the band gets a
setup slack (time to the next falling edge of tree_fb less the setup need) and a hold slack (time
since the previous one less the hold need). clk_fb must follow on that next edge, and every clk_fb
period must hold N falling edges of tree_fb.

Outside the sign-off run, bench/divider/ratios runs every N at 250 MHz, 600 MHz and 1.8 GHz
(divider.spice), and bench/divider/schmitt the reference receiver on a slow ramp and at 50 MHz with
3 ns edges through 50 ohm (schmitt_ramp.spice, schmitt_clock.spice).

## Figures

| Figure | Meaning |
|---|---|
| retime_setup_slack_ps, retime_hold_slack_ps | least slack over 450 to 750 MHz and N = 9 to 15 (rows retime_setup_slack, retime_hold_slack), with its N and MHz |
| retime_setup_need_rising_ps, retime_hold_need_rising_ps, retime_clock_to_q_rising_ps, and the same for a falling d | setup and hold need, and falling tree_fb to clk_fb, at 750 MHz |
| nN_high_cycles, nN_low_cycles | clk_fb high and low phase in DCO cycles |
| phase_table_mismatches | N whose phases vary over the band or differ from rtl/zebrel_phase_table.sv (row clk_fb_phase_table) |
| min_phase_band_pct | shortest clk_fb phase at 450 and 750 MHz, as a share of its period (row clk_fb_min_phase) |
| retime_changes_checked, retime_wrong_edges, swept_miscounts | changes checked, changes not followed on the next edge, periods without N edges |
| nN_ratio, nN_high_ns, nN_low_ns, min_phase_pct | clk_fb period over the input period and its phases at 600 MHz (ratios) |
| power_mw_n12, n12_clock_to_q_ps | divider, halving stage and retime at 600 MHz and N = 12, and falling tree_fb to rising clk_fb (ratios) |
| divides_600m, divides_1g8, divides_250m | 1 when every N divides over three output periods and clk_half is at 2N (ratios) |
| vth_up_v, vth_down_v, hysteresis_mv | receiver thresholds on the slow ramp (schmitt) |
| delay_rise_ps, delay_fall_ps, edge_rise_ps, power_uw | ref_in to ref_clk at half supply, ref_clk 10 to 90%, and power at 50 MHz (schmitt) |
| bench_cpu_s | CPU of the bench and its ngspice runs |

## Commands

| Command | What it runs |
|---|---|
| `signoff sim signoff/zebrel.toml divider --corner tt` | bench/divider/retime as the sign-off command does |
| `make divider-tt` (also `-ss`, `-ff`) | retime and ratios into build/divider/CORNER and build/divider/CORNER-ratios |
| `make divider-ss_cold`, `make divider-ff_hot` | the same at ss and -40 C, and at ff, 1.71 V and 125 C |
| `make schmitt-tt` | the receiver at tt into build/schmitt |
