# DCO fine unit grew stronger with a longer enable channel

## Seen
The fine unit was first drawn with minimum-size input devices (0.42/0.15 um) and a long enable device (0.42 um wide) to limit its current. The DCO bench decks at tt, coarse code 32 with fine codes 0 and 63, gave these fine spans:

| Enable length (um) | Fine span (MHz) |
|---|---|
| 1.0 | 44.9 |
| 2.0 | 36.7 |
| 2.8 | 39.0 |
| 5 | 54.4 |
| 10 | 78.8 |
| 20 | 95.3 |

The target span is about 27 MHz (0.38 to 0.45 MHz a step), and lengthening the enable device made the unit stronger beyond 2 um.

## Cause
An enabled long device is a capacitor of W L Cox on the source of the input device. Each edge dumps charge into it through the short input device, and it drains between edges. The unit's strength then follows that reservoir instead of the DC current of the enable device.

## Fix
The enable devices stay at 2 um, near the minimum of the curve, and the input devices go to 0.42/0.3 um. The span at coarse code 32 became 27.4 MHz (0.43 MHz a step) at tt.
