# ctlbuf: systematic offset of 2-3 mV

Seen: benches/ctlbuf.sp at tt with a 0.5 um input pair and an 8 um / 1 um mirror
load: ct sat 2.3 to 3.1 mV below vn over the whole range; widening the load to
16 um flipped it to 0.4 to 3.3 mV above.

Cause: the first stage's gain was only about 20, and the output device's V_GS at
the core's current (the voltage at o1) differed from the mirror diode's by 40 mV;
the loop reads that as an input offset of 40 mV / 20.

Fix: first-stage gain raised (input pair L = 1 um, mirror L = 2 um, sized so the
mirror's V_GS sits near the output device's). Remaining error at tt: under 2 mV.
