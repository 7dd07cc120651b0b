# pump: net up charge in lock (-3.6 fC a cycle, -24 ps static phase)

Seen: pump_lock bench (real PFD, two 200 MHz clocks at zero offset through kit buffers, the
pump into the real filter) at tt with the first cut: -3.57 fC of net differential charge a
cycle (net up), static phase -23.8 ps; pulse widths 506 ps (up) and 505 ps (dn). With ideal
overlapped 0.4 ns pulses: -3.2 (tt), -4.2 (slow), -2.7 fC (fast).

Cause: with far-side switches most of a short pulse's charge is the tail: after the switch
opens, the source drains its floating switched node (spu/spd from 1.19 V down to about 1.0 V,
snu/snd from 0 up to about 0.2 V) for the rest of the cycle. A pulse-width sweep of each path
alone (pump_edge bench) gave about 28-31 fC of edge charge a device against 32 fC of I x t.
The up path's tails were the larger ones: its main devices drain through the cascode nodes
(pcu, ncu), whose voltage during the tail is not the dn twin's drain voltage (the
cross-tracking holds only while the current flows), and the code-8 trim leg has a switched
node of its own.

Fix: the NMOS tail-balance capacitors split unequally: 50 fF on the up sink's switched node,
73 fF on the dn sink's (was 61 fF each). Differential charge 0.16 fC a fF at every corner, the
common mode unchanged. Afterwards with the real PFD: -0.04 fC (tt, static phase -0.3 ps),
+0.11 fC (slow, +1.0 ps), -0.33 fC (fast, -2.1 ps).
