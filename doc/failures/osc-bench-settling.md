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
