# ctlbuf: unity-gain bandwidth under 40 MHz at the slow corner

Seen: benches/ctlbuf.sp at the slow corner (ss, 1.14 V, 125 C) with Ca = 0.75 pF:
37.6 MHz at vn = 0.15 V (loop gain 34 dB there), against >= 40 MHz at every corner;
tt gave 68-86 MHz, fast 100-112 MHz.

Cause: at 125 C the bias block's constant-gm current raises the core's current to about
4.3 mA, and at ct = 0.15 V the output NMOS (720 um / 0.5 um) leaves saturation; its
gain falls, the Miller multiplication of Ca weakens and the crossing frequency drops
below gm1 / Ca.

Fix: Ca = 0.6 pF. Slow: 40.6-62 MHz, phase margin 66-73 deg; fast: 110-124 MHz,
55-59 deg; tt: 76-96 MHz, 59-66 deg; slow at -40 C: 61-83 MHz, 61-68 deg. The slow
corner at vn = 0.15 V keeps only 1.5 % of margin: a wider output device (lower
V_DSsat) is the next step if the bias current grows further.
