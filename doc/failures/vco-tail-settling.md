# vco: the frequency drifted for 100 ns after the tank started

Seen: `signoff run`, loop bench at tt, band 3: with vd steady at 0.509 V in the
open-loop phase, the tank's frequency rose from 6.0005 to 6.0093 GHz over 70 ns and
went on rising after the loop closed; the loop had to track that drift, and the phase
error was still 91 ps after 80 cycles. The oscillator group alone (VCO-only deck,
100 ns) showed the same: 5.942 to 5.951 GHz, with the tail's gate pg creeping 16 mV.

Cause: the low-pass on the tail's gate (10 kohm rhigh with 1 pF and the tail's own
4.8 pF, a 58 ns time constant) settles slowly to the average that the tank's 2f
ripple sets once the tank swings.

Fix: 2 kohm (rhigh 1 x 1.4 um): a 14 MHz corner, about 12 ns; the 12 GHz ripple is
still attenuated about a thousand times. The same VCO-only deck is flat within
0.3 MHz from 50 ns on.

Later the tail filter went with the regulated tail (vco-tail-headroom.md): the tail's gate is
now driven by the regulation amplifier, and the regulation loop's settling is in
vco-regulation-loop.md.
