# A model one cycle late passed the agreement

## Seen
model_error_pct, the RMS difference of the model's and the transistor loop's step responses over
the first 40 pairs as a share of the transistor's, passed a model with one more cycle of latency
from comparison to code. For the design's loop (proportional gain 0.126 a cycle, integral gain
1/32 of it, 2.51 cycles of latency, 300 ps start) such a model read 16.4%, under the 20% limit.

## Cause
No correction reaches a pair before its latency has passed, so pairs 0 to 2 are set by the start
alone and every model gets them right. They hold nearly half of the transistor trajectory's sum of
squares, which dilutes the figure.

## Fix
The model probes its own latency at the step's N and writes the first pair that a correction
reaches into its trajectory (`reach FIRST_PAIR LATENCY_CYCLES`). The agreement is taken from that
pair to pair 39, and a model trajectory without the record is refused. The unit test
OneMoreCycleOfLatencyFails reads 26.2% from pair 4 for the model one cycle late, against 16.4%
over every pair.

## Not fixed
The window does not catch every error of one cycle. A model one cycle faster than the transistor
loop reads 19.1% in the same unit test. Between two model runs on the committed tables (the step
scenario as it is, and with the enables one reference period later, `--logic-delay 20.4e-9`), the
figures were:

| Corner | Later model against the model, every pair | Same, from pair 4 | Model against the later one, every pair | Same, from pair 3 |
|---|---|---|---|---|
| tt | 14.2 | 22.2 | 13.1 | 16.9 |
| ss | 7.1 | 9.4 | 6.7 | 8.1 |
| ff | 55.2 | 107.1 | 41.9 | 52.0 |

At ss the loop is slow enough that one cycle changes the response by less than the limit in either
order. The latency itself can be checked directly instead: the step run on transistors already
times the first change of the fine code after the first counted pair (its sign check), and that
time can be held to the model's reach record.
