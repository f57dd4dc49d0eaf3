# Loop bench warm start at a gain scale of 1.0

The loop bench starts the logic warm, with the fitted presets in CAL and CAL_FINE and register 11
(FINE_PER_COARSE and the gain scale) at its reset value, a gain scale of 1.0. A node reaches the run
state through its cold start instead, whose measurement divides the nominal relative fine span by
the measured one and writes the gain scale with FINE_PER_COARSE into register 11, so the node
calibrates its own gain. At ss the fine step of the preset band is 0.308 MHz against 0.426 MHz at
tt, so a bench loop at a scale of 1.0 ran at about 0.7 of the gain that the node would have.

The settling run of the default mode at ss (`bench/local ss bench/loop/run`, run
build/loop-final/ss, every analog block but the decap a stand-in fitted at ss) did not settle in
3.5 us: a block spread of 28.6 ps, a drift of 32.0 ps and a limit cycle of 53.5 ps. The model's
sweep, by contrast, applies the gain scale that its own cold start measures.

## Fix

The bench now computes register 11 from the fitted tables as the sequencer computes it from its
window counts, whose ratios equal frequency ratios:

| Field | Value | Rounding and clamp |
|---|---|---|
| FINE_PER_COARSE (7:0, 6.2) | 252 x coarse step / fine span | to nearest, 16 to 255 |
| gain scale (15:8, 4.4) | FINE_SPAN_NOMINAL x 600 MHz / fine span in 0.16, then bits 31:12 plus bit 11 | to nearest twice, 1 to 255 |

The fine span is the difference of the `dco_point` records at fine 63 and fine 0 of the preset band,
and the coarse step is that of the band above at fine 0. FINE_SPAN_NOMINAL is read from the
sequencer source. The word goes into the d_cosim build as the FINE_PER_COARSE and GAIN_SCALE
parameters of the wrapper, which pass them to zebrel_logic as the reset value of register 11, and
into the model's step run as `--fine-per-coarse`. The bench prints it as warm_register_11,
warm_gain_scale and warm_fine_per_coarse.

| Corner | Band | Fine span (MHz) | Coarse step (MHz) | Register 11 | Gain scale | FINE_PER_COARSE |
|---|---|---|---|---|---|---|
| tt | 22 | 26.821 | 12.927 | 0x1079 | 1.0 | 30.25 |
| ss | 36 | 19.412 | 9.538 | 0x167c | 1.375 | 31.0 |
| ff | 12 | 37.657 | 17.262 | 0x0b74 | 0.6875 | 29.0 |

These come from the tables of build/loop-final, the same as those that the new runs fitted.

Note that a cold start counts whole clk_half cycles in a window of 1024 reference cycles, where
600 MHz reads 512 and the fine span only 16 to 23. One count of the span moves the gain scale by
about 5 %, so a node can measure one 4.4 step either side of the word above. The model's cold start
at tt and N = 12 (build/model-fit/dev/model-tt/cold.out, tables of its own fit) read 0.9375.

## Runs

The default mode was run at tt, ss and ff at once with the measured word
(`RUN_DIR=build/loop-gain/CORNER bench/local CORNER bench/loop/run`). Lock entry, count and sign come
from the step run on transistors (schematic), the other loop figures from the settling run with
fitted stand-ins, and model_error_pct from the step run against the model run with the same word.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static_phase_error_ps | -0.321 | 0.020 | 0.754 |
| ref_spur_dbc | -55.736 | -65.413 | -63.324 |
| limit_cycle_pp_ps | 35.866 | 27.432 | 27.519 |
| model_error_pct | 13.234 | 11.074 | 14.223 |
| settle_settling_spread_ps | 2.478 | 4.167 | 1.880 |
| settle_settling_drift_ps | -1.301 | -2.084 | -1.660 |
| step_entry_worst_ps | -49.196 | -52.230 | -18.471 |
| bench_cpu_s | 2209.7 | 2161.1 | 2636.6 |

Against the runs at a scale of 1.0 (build/loop-final), the ss loop now settles in its window, with
the limit cycle down from 53.5 ps to 27.4 ps. At ff the gain drops to 0.69 of its former value, the
limit cycle goes from 37.1 ps to 27.5 ps and model_error_pct from 24.4 % to 14.2 %. At ss
model_error_pct rose from 6.2 % to 11.1 %, and the model run at a scale of 1.0 against the new
transistor run reads 35.9 %. At tt the word differs from the reset value only in FINE_PER_COARSE
(30.25 against 30.0 codes), the 40 pairs of the transistor step run are the same, and the settling
figures move by less than 0.2 ps and 0.3 dB.

Note that the model's step run at tt still depends on FINE_PER_COARSE within its 40 pairs. Against
the same transistor trajectory it reads 7.5 % with 0x1078 and 13.2 % with 0x1079, because its phase
before the warm restart differs by 154 ps (-575.6 ps against -729.1 ps unshifted). The transistor
loop shows no such dependence, and the cause in the model was not looked for.
