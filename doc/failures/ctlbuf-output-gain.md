# ctlbuf: low loop gain from the output device

Seen: benches/ctlbuf.sp at tt, first cut (output NMOS 240 um / 0.26 um, Miller
2 pF): loop gain 28.5 dB at vn = 0.15 V, 50 dB at 0.30 V; unity-gain bandwidth
41-52 MHz. With 360 um / 0.26 um the loop gain at vn = 0.30 V was 47 dB.

Cause: the second stage's gain is gm_o / (g_ds,o + g_ds,tail) (the core is a
diode-connected pair in common mode, in series with the tail). At 0.26 um the
output device had g_ds = 2.8 mS and at ct = 0.15 V it was in triode; the tail
(near the edge of saturation at 0.27 V) adds 1.9 mS. The second stage gave 9.

Fix: output device 720 um / 0.5 um (5.5 uA/um, saturated down to 0.15 V, lower
g_ds); first stage lengthened (input pair 80 um / 1 um, mirror 24 um / 2 um) for
its gain; Miller capacitor 0.75 pF for the bandwidth. Result at tt: loop gain
46-65 dB over vn 0.15..0.46 V, ct within 2 mV of vn.
