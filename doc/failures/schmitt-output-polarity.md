# Receiver output inverted

## Seen
The first receiver bench at tt reported a rising threshold below the falling one (a hysteresis of -450 mV) and a negative falling delay.

## Cause
The Schmitt stage inverts, and it was followed by two inverters, so ref_clk was the complement of ref_in.

## Fix
The output buffer was given an odd number of inverters, and the bench's sign of the hysteresis then came out positive.
