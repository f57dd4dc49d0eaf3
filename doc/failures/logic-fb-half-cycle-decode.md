# Decode and combine over a 40% clk_fb phase

## Seen

With the detector captured on the falling edge and the combined error registered on the next rising edge,
the placed zebrel_fb missed its low phase (6.4 ns, the measured shortest phase of a 16 ns clk_fb) by 3.5 ns
at ss_100C_1v60 with a 5% derate (zebrel_fb placed alone). The
path counted the eight taps, formed s (2 m + 1), weighed it and added the four channels.

## Cause

The tap count, the weighting and a four-operand 9-bit sum need about fifteen gate levels, and sky130hd
cells at ss_100C_1v60 take 0.3 to 0.9 ns each once placed. The synthesis maps the counter and the sum as
ripple chains of maj3 cells, because it times every path against the full period.

## Fix

Only the tap count, the digit selection and the weighting by shifts are left in the half cycle. The capture
registers each channel's count, stop flag, weighted term, digit selects and signs on the next rising edge, and
the count is written as explicit full adders, the eighth tap counted only while another is clear, so the
count needs no clamp. The four-term sum moved to the filter's cycle, where x and the integrator are formed
from each channel's own digits, so the sum is not in front of them. The decode path now places with 0.5 to
0.9 ns to spare at ss in the whole logic.
