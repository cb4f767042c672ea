Word-line stubs beside the bitlines
===================================

The compact bitcell joins its two pass gates with a poly bar under the diffusion, and the first
drawing of the 2.9 um cell took the word line from that bar to a Metal3 track in the channel
above the cells. Its extraction (``signoff extract signoff/row.toml row``) gave 67.7 fF on WL,
of which 13.5 fF was to the bitlines and 13.3 fF to the source lines. The schematic had
estimated 7.2 fF.

Cause
-----

Each cell's word-line stub ran on Metal2 for the whole height of the cell, about 6 um, between
the BL line and the SL stub at 0.39 um spacing. Sixteen such stubs added more sidewall
capacitance than the track itself, and moving the track higher in the channel only made them
longer (68.4 fF).

Fix
---

The word line has a Metal3 track of its own under the cells, 0.45 um below the poly bar, so
that each cell's stub is 0.75 um long and meets the least Metal2 area. The same extraction then
gave 26.9 fF on WL, with 1.9 fF to the bitlines and 0.9 fF to the source lines. The track also
passes under the drivers to the gates of ``slctl``, far from MK and HD, whose coupling to WL
fell from 6.3 fF to 1.7 fF.
