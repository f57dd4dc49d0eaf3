# Hysteresis of the six-transistor Schmitt stage over temperature

## Seen
The six-transistor Schmitt stage, tuned with 2 um feedback devices, gave 228 mV at tt, 164 mV at ss and 267 mV at ff. At the crossings it gave 379 mV at ss and -40 C and 133 mV at ff, 1.71 V and 125 C, outside the 150 to 300 mV window. A sweep of 15 stack and feedback sizes, and of 18 sizes of an inverter with a weak latch, found none that kept all five cases inside the window.

## Cause
The thresholds are set by the feedback devices against the input stack near its threshold, where the devices run at low overdrive, so the hysteresis follows the threshold voltage and mobility with temperature.

## Fix
The receiver now sets its hysteresis with a resistor divider. One poly unit leads from the input to a threshold inverter, and eight units feed the buffered output back to the same node, so the hysteresis is about vdd/8. The five cases then gave 213 to 236 mV.
