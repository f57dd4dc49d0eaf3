# Settling bounds sized for a longer window

The settling test of the lock judgement splits the window's pairs into four blocks and bounds the
spread of the block means at 20 ps and the drift of the fitted line at 25 ps. These bounds were
chosen for about 75 pairs (a 1.5 us window), where a limit cycle of 48 ps peak to peak with a
period of up to 20 reference cycles reads at most 18 ps of spread and 21 ps of drift.

The hold run of the loop bench measures 30 pairs (0.2 to 0.8 us), so a block holds only 7 or 8
pairs. Sweeping the period from 2 to 20 cycles and the phase in steps of 0.01 cycle, with the
blocks and the line fit as the measurement takes them, a 48 ps square limit cycle reads up to
48 ps of spread and 41 ps of drift over 30 pairs. A triangle reads up to 28 ps and 19 ps, and a
sine up to 35 ps and 24 ps. A loop whose limit cycle meets the specification's limit can therefore
read not settled in the hold run. A ramp from -90 to 0 ps over the window still reads 70 ps of
spread and 93 ps of drift, so such a tail is still caught. A slower one is not: the 25 ps drift
bound stands for a slope of 42 ps/us over 0.6 us, against 17 ps/us over 1.5 us.

The bounds were not changed, because widening them would weaken the test that catches a slow
tail. Windows of 30 pairs cut from the settled part (1.5 to 2.5 us) of the whole transistor run at
tt (run build/loop/tt-n12, schematic) read a spread of 4.2 to 15.6 ps and a drift of 3.1 to
12.3 ps, so they pass, with a margin of about 4 ps on the spread in the worst of them.

Not fixed here. Bounds that hold for a 30-pair window without passing a tail need their own
reasoning and tests in the measurement.
