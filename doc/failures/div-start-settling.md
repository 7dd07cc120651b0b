# div bench: fb's period still settling after 5 ns at slow, 7.3 GHz

Seen: clean-clone CI run of 2026-12-23 (03:44 UTC), div bench at slow (schematic): div_ok 0.
The dividers divided by 30 at every frequency, but fb's periods after the 5 ns start-up at
7.3 GHz read 29.94, 30.05, 30.04, 30.02, 30.01, 30.008 input periods (the row allows 30 +- 0.03):
the chain's delay was still settling from the operating point, by about 0.6 of its error each
fb period (about 8 ns of time constant), and the second and third periods fell outside. At
6.9 GHz the same drift stayed inside (30.008 at most). The first cut of the bench had passed
at slow with the same 5 ns; the divide-by-15's new sixth flop (the lock sampler's fbs copy)
loads its /5 stage's nodes, which is the change between the two runs (not separated by a run).

Fix: 15 ns of start-up before the first counted edge (about three fb periods), so that the
five counted periods are the divider's steady state; the tolerance of 0.1 % a period is
unchanged. Checked: div bench at slow after the change (see doc/crossings.md or the next
clean-clone CI run).
