# From stand-ins to transistors

The loop was first closed with behavioural stand-ins around the real logic, and the blocks were
then put on transistors one at a time, each step keeping the ones before it. The stand-ins were a
`d_osc` oscillator, `d_fdiv` dividers, digital flops and a TDC with its thresholds 50 ps apart, and
`make loop-swaps` ran the series at tt. The stand-ins of the receiver, the muxes and the detector,
the bench's stand-in mode and that target were removed when the loop bench was reduced to its
sign-off mode, so the series can only be run again from revision 7d73bb2 or earlier. Each step was
one whole run of the loop bench, 2 us from the same 300 ps start with the last 1 us measured:

```
RUN_DIR=build/loop-swaps/tt/STEP bench/local tt bench/loop/run --standin CELLS --whole --stop 2e-6 --window 1e-6 --jobs 1
```

CELLS lists the stand-ins left at that step, separated by commas. `--standin`, `--stop` and
`--window` need `--whole`, because the default mode sets its own stand-ins. The logic is in d_cosim
at every step.

## Series at tt

Steps 0 to 8 were run with `make loop-swaps` at tt (schematic for the swapped blocks). Steps 0
to 7 ran with the retime flop and the arbiter as they were before their last edits, and with
stand-ins that had no input load. Step 2b repeats step 2 after the stand-ins were given their
transistor cells' gate loads, with `bench/local tt bench/loop/run --standin CELLS --whole --stop 2e-6
--window 1e-6` and the same stand-ins.

| Step | Block put on transistors | Locked | Static phase error | Spur | Limit cycle | CPU |
|---|---|---|---|---|---|---|
| 0 | none | 1 | -32.0 ps | -60.5 dBc | 43.1 ps | 61 s |
| 1 | zebrel_decap | 1 | -32.0 ps | -60.5 dBc | 43.1 ps | 69 s |
| 2 | zebrel_schmitt | stopped at 10 ns | | | | |
| 2b | zebrel_schmitt, stand-ins loaded | 1 | -17.3 ps | -61.5 dBc | 28.1 ps | 91 s |
| 3 | zebrel_mux | 1 | -22.4 ps | -69.1 dBc | 24.3 ps | 88 s |
| 4 | zebrel_outbuf | 1 | -23.9 ps | -65.8 dBc | 25.0 ps | 76 s |
| 5 | zebrel_retime | 1 | -10.0 ps | -68.1 dBc | 23.5 ps | 99 s |
| 6 | zebrel_detector (arbiter and TDC) | 1 | -8.6 ps | -63.3 dBc | 27.1 ps | 355 s |
| 7 | zebrel_divider (three 2/3 cells and the halving stage) | 1 | -19.3 ps | -64.4 dBc | 30.2 ps | 619 s |
| 8 | zebrel_dco | see below | | | | |

Step 2 stopped with "Timestep too small" at the first reference edge, because the receiver's
output had no load behind the stand-in mux. Its note is in `doc/failures/`. Step 8, every block on
transistors, is the loop bench itself. Its 2 us run in the series was stopped to free the machine
for the sign-off run, and its figures are the loop bench's figures at tt in the README.

The stand-in rows show a larger limit cycle and phase error than the transistor rows, because the
stand-in TDC quantises to 50 ps and its arbiter decides on a's edge with no settling time. They
are a check that the logic and the benches work, and no figure of the specification comes from
them. The rows were made before the stand-ins took their delays and TDC thresholds as parameters
and before the receiver stand-in read the reference at a time point placed at each mid-swing
crossing, and the series has not been run again since.
