# The whole loop's operating point at fast with the logic's clock-root buffers

Seen: clean-clone CI run of 2026-12-23 (03:44 UTC), loop bench at fast (schematic): with the
level carrying the logic's pin loads on ref and fb (a clock-root sg13g2_buf_8 each and the
route's capacitance) and div15's sixth flop (the lock sampler's fbs), the closed deck's
operating point failed on KLU both without and with the 1 Tohm shunt ("Transient op failed,
timestep too small", trouble at xip.xbias.nb), so the loop bench stopped and the fast corner's
lock rows had no figure. The same deck's transient operating point, run alone, converged on
ngspice's own sparse solver (op test of that run's closed0 deck, 2026-12-23 04:30 UTC).

Fix: the loop bench's start (and the fallback operating points) try a third way after KLU
without and with the shunt: the sparse solver without the shunt. Cause inside KLU's pivoting
not found; the group's operating point as the first guess is unchanged.
