# osc bench: read before the group had settled

Seen (review of the first loop): the bench read each point 3.5 to 5.5 ns after its own
start; the group settles in about 50 ns, and settled runs differed by -11 MHz (tt, band 3,
vd 0.40 V) and -10 to -18 MHz (fast, -40 C).

Cause: every point was its own transient from the operating point, and the slow nodes
(the tail's gate filter, the centre-tap buffer, the control nodes behind 6.8 kohm) had not
settled.

Fix: one transient a band and temperature; the first point settles for 25 ns, then vd
steps (200 ps edges) and each point settles for 15 ns before a 1.5 ns window. The control
nodes are bench sources behind 100 ohm with the filter's C2 at each node. A 60 ns run of
the whole group (div15 included) at band 3, vd 0.40 V is compared in the bench
(settle_err_mhz, row osc_settle). The price is CPU time: about 24 x 160 ns of transient a
corner: 33.5 minutes of one core at fast (design run), against the 10 minutes asked.

## The bench's cost (second fix)

Seen: 30 to 34 minutes of one core a corner (15 ns a point at 3 ps steps, 24 transients),
and osc_settle missed at tt (2.53 MHz) and slow (1.79): 15 ns sits on the second lobe of
the centre-tap buffer's ringing.

Cause: after a vd step, ct (half the step) rings through ctlbuf's loop and the core's V/R
reference and the bank's off-switch nodes recover over 15 to 20 ns (doc/vco.md, "The
benches"); a reading within 1 MHz needs about 18 to 19 ns after a 0.08 V step at every
corner. Tried in the bench, none faster than the plain step at 1 MHz (design runs, band 3,
error at 12 / 15 / 18 ns after a 0.08 V step, MHz):
1. a feed-forward of the vn step into ct (50 ohm and 2 or 6 pF from the vn source): ctlbuf
   pulls ct back at once; +2.3 and +3.6 at 15 ns (tt), worse than the plain step;
2. derivative damping (vn source minus 1 ns x d(ct)/dt, ct through two 0.4 ns low-passes):
   the ringing halves, the slow tail stays: tt 2.2 / 1.1 / 0.9, slow 1.5 / 0.5 / 0.3, fast
   1.4 / 1.5 / 0.1;
3. a two-part vn step (83 % at once, the rest 5.7 ns later, cancelling ctlbuf's ring): ct
   flat from 6 ns, the slow tail stays: tt 1.9 / 1.4 / 0.7, slow 2.1 / 0.1 / 0.6, fast
   2.3 / 0.5 / 0.4;
4. (2) and (3) together: tt 1.6 / 1.1 / 1.0, slow 0.2 / 0.1 / 0.2, fast 0.8 / 1.5 / 0.2.

Fix: the plain step kept, 19 ns after a 0.08 V step and 4 ns less per e-fold of a smaller
one; steps of at most 6 ps (the cheapest: larger steps are cut by the truncation error
with more iterations); the bias cell in the sweeps replaced by DC sources of its own
output currents, read from an operating point at each temperature (a quarter of the CPU);
the 60 ns check keeps the whole group. Figures and CPU in doc/vco.md. Still over the 10
minutes asked: the real loads div2 and outbuf are about 45 % of the remaining CPU, and a
plain 30 fF stand-in for either moves the frequency by 9 to 15 MHz, so they stay.
