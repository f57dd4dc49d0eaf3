# Loop bench sets CI over its wall and CPU budget

The sign-off run of CI took 56 minutes of wall time and 229 CPU minutes, against 45 and 200, and
the loop bench set its wall time. At tt the bench took 2069 s of wall time and 2061 s of CPU, of
which the model fit took 385 s, the start run 209 s, the step run 1062 s and the settling run
355 s (build/signoff/zebrel/spec/loop/tt of that run). At ff the start run took 289 s and the
step run 1229 s.

Cause: the start run had every block on transistors, although it only places the reference and
the step run checks the start error that results. Its CPU grew with the device count (1136
devices, 126 of them DCO units at 4 devices each). In the settling run, where every analog block
is a stand-in, the kit gates that load the logic nets (10 inv_1, clkbuf_1, clkbuf_8 and clkbuf_16)
were the only transistors but the decap, and took nearly two thirds of its CPU, although the
stand-ins' output bridges, which are ideal sources, drive every net that they load.

Fix: the start run keeps every block on transistors but the detector, which is the settling run's
fitted stand-in. Its DCO is written again with the units of each stage that share an enable level
merged into one unit of multiplier m, which is exact while the filter has not acted, and the bench
checks in every start run that the logic drove each merged group's enables alike up to the first
counted comparison. The settling runs leave out the logic loads. The loop bench's guide of
revision 3e40647 (sections Start run, CPU time, Scatter of the settling figures) gives the figures.

A first version of that check failed the start run at tt: fine units 40 to 42 parted from their
groups by 1.35 V. The start error there saturates the detector, so the filter's first code jumps
by four and moves units 39 to 42 together, and the run stops half-way through that edge. The check
now covers the run up to the first counted comparison, which is all that the start run reads.

A first version of the start run also took the settling run's stand-ins for the receiver and the
muxes. At ff (build/loop-cpu/ff) its start error differed from that of the start run on transistors
by 8.5 ps, and the step run's start error read 289.0 ps. The stand-in mux reads the transistor
clk_fb through an input bridge, which sees the crossing only at the solver's next time point, so
det_a came 2 to 15 ps late from one clk_fb edge to the next. With the receiver and muxes on
transistors the difference was -2.9 ps at tt and -0.3 ps at ff (build/loop-cpu/start-detector).

After these cuts, the step run's merged DCO units and the fit's loaded oscillator, the CI run of
revision fd78396 on a clean clone took 47.6 minutes and 199.6 CPU minutes. The loop benches ran
1420 to 1760 s of wall time each, of which their model fits took 595 to 706 s while every bench of
the sign-off run started at once. The run of 911e55f, with the DCO, divider and model benches
at a lower priority, took 43.0 minutes and 211.3 CPU minutes with the same figures.

Second cause: the model was fitted nine times a CI run. The loop bench and the model bench each
fitted the same tables at each corner (the tables of the two were byte for byte the same), and
the planted arbiter fault reran the model bench's whole fit at every corner, although only its
detector runs hold the arbiter. Each fit took 470 to 570 s of CPU.

Second fix: the fit's ngspice runs go through a run cache keyed on the deck with every included
file's content, the start-up file and the simulator (bench/lib/run_cache.py), and each fit deck
includes only the subcircuits that it instantiates. The fit's tables at tt and ff did not change by
a byte. The CI run of revision a59af99 on a clean clone took 33.6 minutes of wall time and 162.6 CPU
minutes (9631 s user, 124 s system), with the same figures as the run of 911e55f: the spec stage
took 1444 s and the faults stage 373 s, where the fault's model bench took 171 to 210 s of CPU a
corner against 589 to 645 s before. The ff loop bench, which ran the whole fit and a step run of
865 s of CPU, now sets the spec stage's wall time.