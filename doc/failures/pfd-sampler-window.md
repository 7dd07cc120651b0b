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

# pfd: the edge-comparing sampler read fb's level (second window, stopped oscillator)

**Seen.** The review of the loop at every corner (design review, finding K2): with the
pfd bench's e = +600 and -600 ps cases moved to +1500 and +2000 ps (tt, the real refbuf,
div15 and pump) ph_ok read 1 at +1500 ps and at +1929 ps. Worked from the cell: ph_ok was 1
for |e| <= W and also for e = +1.28 to +2.23 ns at tt; and with the oscillator stopped while
fb was high (four of the five /5 states) it stayed 1, so the lock detector never saw a miss.
The model's sampler saw only edges, so the logic bench's loss_of_fb case passed on a sampler
that the circuit did not have.

**Cause.** The sampler's fb-side flip-flop sampled fb's level at ref + W, and div15's fb is
NOT r, high four fifths of its period. So "fb has risen within W before ref + W" was really
"fb is high at ref + W", true for most of the period; with ref high half the period, the
other flip-flop's condition overlapped it again at +1.3 to +2.2 ns. A stopped fb high reads
1 on every reference edge.

**Fix.** div15 gives a second output, fbs: a sixth TSPC flop on the /5 clock, high in the two
/5 states that follow fb's rising edge (s' = NOT q AND (p OR r)), two inverters to the PFD.
Read straight on the sampler's D pin, fbs's edge came 93 ps ahead of fb's at tt (122 slow,
71 fast), which would have moved the window's positive edge by as much. So the sampler's
fb-side D input is fb AND fbs (a kit and2_1): fbs rises first, so the AND rises with fb and
falls with fbs, two /5 clocks later; the ref side's D goes through an equal AND (second input
tied high), so both sides keep equal delays and equal loads on the PFD's two internal clocks.
With those two gates alone the window lost the AND's delay on each side: ph_ok_m150 read 0 at
fast (`signoff sim signoff/tias.toml pfd --corner slow,tt,fast`, 23 Dec 01:25 to 01:50,
schematic; every other row met, ph_ok_p1500 0 at every corner). Each sampling clock (the
delay gates' outputs) now goes through an equal AND gate too, so the delay comes off both the
data and the clock and the window is W a side again. Every pfd row met at tt, slow and fast
(`signoff sim signoff/tias.toml pfd --corner fast,tt,slow`, 23 Dec 01:51 to 02:25, schematic):
ph_ok 1 at 0, +-25 and +-150 ps, 0 at +-600 and +1500 ps; pfd_width_diff 1.75 / 2.32 / 1.26 ps
(tt / slow / fast). The model's characterisation of the same cell over the whole period
(model.characterise.measure_pfd at tt, 23 Dec 02:14, schematic) reads ph_ok only from -263 to
+282 ps (window -288 to +307 ps) and nowhere else in the period.

A stopped oscillator still holds ph_ok at 1 when fb and fbs stop high (the okf flip-flop keeps
its last 1, and fb AND fbs reads 1 on every reference edge): the pfd bench prints
ph_ok_stop_hi and ph_ok_stop_lo (with the levels fb and fbs stopped at), and the lock detector
counts a miss on every cycle after 16 with no fb/8 edge (doc/logic.md), so the loop loses lock
at whatever level fb stops.
