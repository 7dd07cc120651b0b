# cmwin: sensed vcm drifted with vd (follower body effect)

Seen: cmwin bench at tt, first cut (PMOS followers with bulk on source): the sensed vcm
relative to the sensed references moved by 16 mV as vd went from 0.12 to 0.66 V; the window's
trip points moved with it.

Cause: the NMOS follower on vp has its bulk on vss; as vd rises vp rises, its source rises
and its VT with it, while its reference twin on vwh stays put.

Fix: the PMOS followers' bulks go to vdd: as vd rises vn falls and the PMOS follower's body
effect moves its output the opposite way, cancelling the NMOS follower's. Afterwards the sense
error is flat within 1 mV over vd and the trip errors under 2 mV at every corner.
