# Band change excursion at tt moved with the oscillator's own supply

## Seen
The model bench at tt read model_band_change_excursion 60.50 ps against 50
(build/signoff/zebrel.sim.model, tt), where the sign-off run of revision fdbd1f6 read 45.95 ps. The drift scenario
on the committed tables (tests/cases/model/tables_tt.txt) still reads 45.95 ps with the same model.

## Cause
The fitted oscillator runs 0.2 to 1.5 MHz faster in every band, 0.30 to 0.36 MHz in the target band,
because the divider, retime and clock loads no longer draw from the ring's supply. The fit then
places the target 0.75 of a fine code lower and measures fine codes 34 to 42 of band 22 in place of
35 to 43. The excursion follows the shape of the table and not its level: shifting every point of
either table by -0.6 to +0.6 MHz moved it between 30 and 46 ps on the old table and between 60 and
66 ps on the new one, and taking band 22 alone from the other table gave 95 and 155 ps
(build/supply/drift).

## Fix
None. The row was already listed as missed at ss, where the pending note gives its cause in the
band change probe. It now misses at tt as well.
