Coupling between the row's select tracks
========================================

The drawn row first ran WL, MK, HD and VSSH on adjacent Metal3 tracks at the minimum pitch of
0.51 um along the whole row. Its extraction (``signoff extract signoff/row.toml row``) gave
190.6 fF on WL, 203.6 fF on MK and 174.2 fF on HD, of which 75.2 fF was between WL and MK,
76.2 fF between MK and HD and 63.1 fF between HD and VSSH. The schematic had estimated 7.2 fF for
WL, 20 fF for MK and 8 fF for HD.

Cause
-----

The tracks run in parallel for 337 um under the Metal4 shield, so sidewall coupling to the next
track dominates their load. MK rises while WL is held low and then stays high while WL rises,
and HD falls just before MK rises, so each edge kicks its neighbour. The slctl interlock senses
MK and HD, which makes the kick a timing hazard as well as a load.

Fix
---

An empty track slot is placed between WL and MK, between MK and HD and between HD and VSSH. The
same extraction then gave 138.2 fF on WL, 99.6 fF on MK and 87.6 fF on HD, with 19.3 fF between
WL and MK, 20.6 fF between MK and HD and 19.5 fF between HD and VSSH. The channel grows by
1.53 um, which the row's height takes without any other change. The largest terms left are the
Metal4 shield over WL and MK (37.4 and 35.2 fF to VSS) and the source-line strap beside the word
line's Metal1 strap in each cell (33.6 fF over the row).

The compact row keeps the empty slots between MK and HD and between HD and VSSH, and WL now has a
Metal3 track of its own under the cells, so the WL and MK tracks no longer run side by side.
