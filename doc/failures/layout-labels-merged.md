# Port labels lost when the layers were merged

## Seen
`signoff extract signoff/arbiter.toml zebrel_arbiter` stopped with "the port vdd has no label on a drawn shape of the top cell", and the same for every other port, although the drawing script placed each label on its metal.

## Cause
Before writing the GDS, the script merged the shapes of every layer of the cell through a klayout.db Region. A Region holds polygons only, so the texts on the label layers were dropped with it.

## Fix
The script merges the drawing layers only and adds the labels afterwards. The extraction then matched the schematic.
