# Dummy ties broke the li1 spacing

## Seen
The first drawing of the arbiter gave 22 li.3 markers in the kit's KLayout deck, all at the dummy gates of the input buffers, and 6 after the first repair.

## Cause
A dummy gate is tied to its rail by li1 from its poly contact to the bar of the strip's end node. The tie's horizontal piece was 10 nm shorter than the contact's own li1 pad, which left a 10 nm notch. Its vertical piece then stopped at the diffusion edge, while the end node's li1 bar only starts 85 nm inside the diffusion, where its first contact is.

## Fix
The tie is as tall as the contact's pad, and its vertical piece runs to the end node's li1 bar, wherever that starts. Both decks then found no error.
