# pfd: lock-sampler window too narrow

**Seen.** First cut of the lock sampler: the replica's end (replica Q_N rising,
ref + T_rep) delayed by a dlygate4sd1_1 and a buf_1 (177 ps at tt) clocked the
sample flip-flops. benches/pfd.sp at tt (run /tmp/pfd/run1) gave ph_ok = 0 at
+150 ps and -150 ps as well as at +-600 ps: ph_ok was 1 only at zero phase error.
After the delay was changed to one dlygate4sd3_1 (362 ps at tt), tt passed but
fast gave ph_ok_m150 = 0 (run /tmp/pfd/run4_fast).

**Cause.** The window is not the delay alone. Two things come off it: the
replica's in-lock pulse ends 20 to 45 ps before the real one (the real reset
net drives two flip-flops, and the real NAND fires on its later input), and the
sample flip-flop needs its D (the up flip-flop's Q_N) to settle in the master
while its clock is low: about 80 ps of setup at the fast corner. A phase sweep
(fb stepped by 20 ps a cycle from -500 to +500 ps, /tmp/pfd/sw) showed the
window with dlygate4sd3_1 alone as -150..+150 ps at fast.

**Fix.** dlygate4sd3_1 followed by a second delay gate. With a buf_1 as the
second gate the final cell's window was -170..+190 ps at fast: 20 ps of margin
at -150 ps. With a dlygate4sd1_1 (490 ps of delay at tt, 355 fast, 700 slow)
the swept window (edges where ph_ok's sample bits flip, 20 ps steps; runs
/tmp/pfd/sw/h_*) is -210..+230 ps at fast, -290..+310 ps at tt and -430..+450
ps at slow: inside the required (150, 600) ps at every corner, 60 ps of margin
at fast and 150 ps at slow.
