# Loop: the lock point predicted from a deck that lacks the filter

Seen: the loop bench's closed runs met the oscillator 6 to 9 MHz off N f_ref at tt as
the loop closed (open_ferr_mhz 7.0 and 9.3 in two sign-off runs), so the loop saw a
frequency step besides its 100 ps phase step, undershot to about -70 ps and was still
on the filter zero's tail after 80 cycles (lock_tt rows unmet).

Cause: the lock point came from the oscillator group with the control pair fed through a
bare 6.8 kohm. ctlbuf's input pair kicks the centre tap's 2f back onto vn; without the
filter's C2 there, vn carries about 40 mV of 2f instead of 5 mV and the frequency drops
(design review, first loop, L1).

Fix: the bench's group deck is now the level itself without the blocks ahead of the
filter (the filter cell, wires and every block after it stay), and the whole loop's
own open phase is the check: a start whose frequency over the last 25 ns of its open
phase misses N f_ref by more than 0.5 MHz is ended and the whole loop restarted at a
secant step of vd (own row loop_open_ferr, +-1 MHz at every corner).

Two tries that failed on the way (design runs, schematic, tt): the level with only its
PFD replaced by buffers tied to the rails found no operating point with the tank's kick
(.ic) under KLU (gmin and source stepping failed; the transient op ran for minutes);
and the group deck with its PFD-side wire estimates left on nets that no block drives
any more needed rshunt, with which the operating point failed the same way. The group
deck now drops those wire estimates and runs with ngspice's default solver.
