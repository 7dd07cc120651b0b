# The whole loop's operating point at fast with the logic's clock-root buffers

Seen: clean-clone CI run of 2026-12-23 (03:44 UTC), loop bench at fast (schematic): with the
level carrying the logic's pin loads on ref and fb (a clock-root sg13g2_buf_8 each and the
route's capacitance) and div15's sixth flop (the lock sampler's fbs), the closed deck's
operating point failed on KLU both without and with the 1 Tohm shunt ("Transient op failed,
timestep too small", trouble at xip.xbias.nb), so the loop bench stopped and the fast corner's
lock rows had no figure. The same deck's transient operating point, run alone, converged on
ngspice's own sparse solver (op test of that run's closed0 deck, 2026-12-23 04:30 UTC).

First fix, not enough: the loop bench's start (and the fallback operating points) try a third
way after KLU without and with the shunt, the sparse solver without the shunt. In the
clean-clone CI run of 2026-12-23 04:35 UTC that operating point converged, but to vd 0.245 V
instead of the preset 0.436 V (the .ic values not taken), the symptom that the drawn pump's
extraction showed at fast (doc/failures/loop-extracted-pump-op.md), and the bench stopped.

Open: the fast corner's lock rows are pending. Next: find which of the three changes (the
clock-root buf_8 on ref, the one on fb, div15's fbs flop and the sampler's AND gates) moves
the operating point (the closed deck's op with each taken out), and give the whole loop's
first guess those nodes (the group's operating point holds none of the new cells' nets).
