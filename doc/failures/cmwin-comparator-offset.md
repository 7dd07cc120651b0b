# cmwin: window narrowed by the comparators' systematic offset

Seen: cmwin bench at tt, first cut: cm_hi tripped at vcm 0.519 V and cm_lo at 0.507 V at
vd 0.40 V (window 12 mV instead of 40 mV).

Cause: the single-stage comparators (NMOS pair, PMOS mirror) fed an inverter whose threshold
(about 0.55 V) sat far from the mirror's balance point (about 0.75 V), so each comparator
needed about 14 mV of input to trip; with the lo comparator's inputs swapped, both trips moved
toward the centre.

Fix: a second stage whose PMOS equals the mirror load and whose NMOS sink carries the same
2 uA, so it balances at zero input. Trip errors afterwards under 2 mV at every corner.
