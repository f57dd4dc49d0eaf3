# clk_fb setup slack below zero after placement at ss

## Seen

`make flow-place` (stock OpenROAD flow to placement, ideal clocks, 5% derate) was run on three
revisions of the logic, one after the other on this machine:

| Revision | Cells after synthesis | Worst clk_fb setup slack at ss_100C_1v60 | Path |
|---|---|---|---|
| 7d73bb2, before these changes | 16101 | +0.091 ns | to fine_decoder.held_fall_b[32] |
| 6973c31, gain scale in 1.7 | 15593 | -0.028 ns | to fine_decoder.held_fall[50] |
| 0a05ee7, with the lock flags, link_en and the gated capture | 15598 | -0.263 ns | capture.negative[5] to pi.integrator[12] |

Hold slack stayed above 0.19 ns, and every clk_fb path at ff_n40C_1v95 kept more than 3 ns.

## Cause

Not one path. The clk_fb domain had no margin at ss since placement first closed. In the
placement of 0a05ee7 five groups of paths lay within 0.7 ns of the limit: the integrator and x
(eleven words in a carry-save tree, a prefix adder and the clamps, -0.263 and +0.251 ns), the
sigma-delta's threshold vectors (+0.416 ns), the falling-edge fine flops (+0.484 ns, carry_fall
driving 126 flops through a buffer tree, design review G9) and the closed-loop coarse step's
result (+0.659 ns). Small changes to the netlist moved each of them by a few hundred ps.

## Fix

Each group got a shorter path of its own. The function of the logic is unchanged except for the
two added cycles named below.

- Integrator: its eight digit rows are reduced to two words and registered, and the integrator
  adds them one cycle later, so its update is a four-word sum. The integral path then lags the
  proportional one by two cycles instead of one. The linearised loop of the margins scenario,
  with the filter written as Kp + Ki z^-1/(z - 1) in place of Kp + Ki/(z - 1), moves the margin
  by -0.09 to +0.16 degrees at ff, N = 12 (the single node and the fifteen 4x4 bidirectional
  modes, with the gains, LSB, fine slope and latency that the margins scenario printed), because
  the integral path carries a few percent of the gain at the crossover. The margins scenario
  itself takes the integral of the present error (Kp + Ki z/(z - 1)), so it does not see either
  lag.
- x: the proportional rows take negative digits from negated copies of the gains, loaded on
  apply, and the integrator is held half an LSB of x high, so x is a nine-word sum with no
  correction word. The band step enters the integrator on the decision edge, and x and the coarse
  code take it together one cycle later.
- Digit selects: the capture keeps a second copy for the integral rows, so each copy drives half
  the rows.
- Fine decoder (G9): each group of eight fine units has its own copy of x's top six fraction bits
  and of the threshold vectors, kept apart in synthesis by a keep attribute, so no carry decision
  drives more than eight units.
- Sigma-delta: it reads two copies of x's fraction of its own, one for its total and one for its
  quotient. Its nine-word product tree folds the Booth
  correction into the carried offset, the carry credits enter in the last carry-save level, the
  rising-edge carry is tested by adders of its own beside the total, and each octal boundary of
  the threshold has an adder of its own, so the vectors need no decode after a sum. A cycle-level
  comparison of the new module with the old one over 140000 cycles at N = 9 to 15 (Icarus, x
  within 0 to 63.0) gave the same carries on both edges in every cycle.
- Closed-loop coarse step: the difference of the two averages is taken one cycle after the last
  sum (state TALLY), so the measurement takes one cycle more.

Two forms of the carry decision that were tried failed: a binary threshold with a `>=` compare,
and the same compare written as a sum of products. Synthesis mapped both into a ripple of
majority gates, because ABC times every path against a whole period, and the half-cycle path
missed by 1.23 and 0.90 ns. The octal vectors stay.

## Results

Every run is `bench/flow/place` on this machine, in build/runs/flow-try1 to flow-try6, one at a
time with two threads, with the rest of the design as committed.

| Run | Change | Cells | Worst clk_fb setup at ss | Worst path |
|---|---|---|---|---|
| try1 | integrator, x, fraction copies | 17430 | -0.010 ns | shared threshold vectors to held_fall |
| try2 | binary threshold copies, `>=` | 17422 | -1.230 ns | majority ripple to held_fall |
| try3 | sum-of-products compare | 17409 | -0.898 ns | majority ripple to held_fall_b |
| try4 | octal vector copies, sigma-delta sums | 17661 | +0.071 ns | x to the threshold copies |
| try5 | own fraction for the sigma-delta, select copies, TALLY | 17313 | +0.224 ns | fraction through the Booth rows to the threshold copies |
| try6 | adder for each octal boundary | 17439 | +0.740 ns | capture.weighted (low phase) |

In try6 the worst clk_fb setup slack at ss_100C_1v60 is +0.740 ns (clk_fb_low group, the
falling-edge capture to capture.weighted) and +0.754 ns for clk_fb (to the threshold copies);
the falling-edge fine flops keep +0.916 ns, the integrator +1.102 ns and x +1.420 ns. Hold slack
is +0.657 ns at ss_100C_1v60 and +0.199 ns at ff_n40C_1v95, where every clk_fb setup path keeps
more than 2.8 ns. Each run took about 250 to 320 s of CPU and 3.5 to 4.5 minutes.

The logic as committed in 38312c0 was then placed once more by `make flow-place`
(build/runs/flow-final, 288 s of user CPU, 4.1 minutes): +0.804 ns at
feedback.fine_decoder.held_fall[50] and +0.830 ns for clk_fb_low. With the links changed to rise
at the first lock (note "Slow 2x2 start with the links held until locked"), a third placement
(build/runs/flow-final2) read +0.611 ns, on the path from the sigma-delta's copy of the fraction
through the total and the rising carry to the threshold copies, where that copy drove 28 loads. The
sigma-delta now takes one copy for its total and one for its quotient. The placement of that logic
(build/runs/flow-final3, 501 s of user CPU and 7.2 minutes beside model runs) reads a worst clk_fb
setup slack at ss_100C_1v60 of +0.822 ns (clk_fb_low group, to capture.integral_low_select[8])
and +0.842 ns for clk_fb (to pi.sigma_delta_fractions[17]), with +0.850 ns to the threshold
copies, +0.889 ns to the fraction copies and +0.896 ns to x. Hold slack is +0.654 ns at
ss_100C_1v60 and +0.197 ns at ff_n40C_1v95, and every clk_fb setup path at ff_n40C_1v95 keeps more
than 3 ns. The worst path moved by about 0.2 ns between placements of netlists of the same
function, which is the scatter of synthesis and placement.

The logic grew from 15598 cells and 131385 um^2 to 17782 cells and 151036 um^2 after synthesis
(build/runs/flow-final3), with 2016 flops in place of 1618, all but the three of the link flag on
clk_fb.

The model's rows on the committed tables (tests/cases/model/tables_{tt,ss,ff}.txt, model), before
the change (build/runs/rows-before) and after it (build/runs/rows-after):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| least margin of every mode, degrees | 52.92 | 52.93 | 54.70 | 54.69 | 47.29 | 48.32 |
| least margin, one gain-scale step up | 52.82 | 52.82 | 54.67 | 54.67 | 46.85 | 47.97 |
| probed latency at N = 12, cycles | 2.5139 | 2.5135 | 2.5117 | 2.5117 | 2.5144 | 2.5144 |
| sweep worst peak to peak, ps | 40.02 | 36.52 | 35.84 | 35.91 | 42.67 | 44.57 |
| mesh2, good of 100 starts | 100 | 100 | 100 | 100 | 100 | 100 |
| mesh2, slowest start, cycles | 11010 | 11033 | 11140 | 11276 | 11090 | 11110 |

With the links raised at the first lock as well (build/runs/rows-final), the margins and the sweep
read the same figures, and the slowest of the 100 starts took 7913, 8007 and 7924 cycles. The
later split of the sigma-delta's fraction copy changes no carry, so these rows hold for it too.

The margin at ff moved because the cold start at N = 12 settled on a fine code where the DCO's
fine slope differs (21.3 ps a code before, 17.6 after), not because of the filter. The sweep's
worst at ff (N = 9) stays under its 45 ps row.
