# pump: common-mode charge in lock beyond the window's reach; bias kicks

Seen: pump_dev transient (20 cycles of 200 MHz, 400 ps overlapping up/dn) at tt: +11..18 fC of
common-mode charge a cycle, while the window's I_off (16 uA while up or dn is high) moves
only 6.4 fC a cycle; vbp jumped by 37 mV and vbn by 55 mV at each pulse.

Cause: far-side switching leaves each source's internal node floating after the pulse; the
source keeps conducting until that node has moved by about its overdrive, and that charge
(the tail) reaches vp/vn. The PMOS sources (larger, L = 1 um, about 1 pF of Cgs) gave more
tail than the NMOS sinks. The same Cgs coupled the switched nodes' steps onto the 1 pF bias
lines.

Fix: sources at half the length and half the width (L = 0.5 um PMOS, 1 um NMOS; the
cross-tracking cascodes keep the match), bias caps 3 pF, a smaller PMOS cascode, and 61 fF
on each NMOS sink's switched node to even the tails. Common-mode charge afterwards -4.0 ..
+1.7 fC a cycle over tt/slow/fast. Still open: the differential in-lock charge is -2.8 ..
-4.1 fC a cycle (the cascoded up path is slower than the dn path), about 40 ps of static
phase offset at 80 uA, and the vd ripple is 16-18 mV peak-to-peak on the 2.4 pF node.
