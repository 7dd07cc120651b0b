# ctlbuf: output NMOS out of saturation at the vn floor; offset with the bias's spread

**Seen.** Review of the first loop (L10): at fast-hot the output NMOS (720 um / 0.5 um)
carried 5.7 to 6.3 mA at V_DS 0.14 V, ct - vn was -11 to -13 mV at vn 0.15 V; the
bandwidth was set by the second pole (1.6 to 1.9 pF of output gate), 40.6 MHz at slow.
With the oscillator's core now regulated (4.0 mA at most), a design deck with an ideal
4.4 mA load (ss 125 C) still gave only 38 MHz at vn 0.15 V with 720 um / 0.5 um, and
1440 um / 0.5 um lost loop gain (its V_GS fell 70 mV below the mirror's, 5 to 10 mV of
systematic offset). With the real oscillator at the fast-hot crossing (ff, 1.14 V, 125 C)
the tracking error was 9.7 mV at vn 0.15 V: the constant-gm bias gives ctlbuf about 30 uA
there instead of 20, the mirror's V_GS rises 0.1 V above the output NMOS's, and the
first stage's gain (about 20 there) turns that into the offset (same cell with an ideal
20 uA bias: 2.1 mV; 30 uA: 6.8 mV; 40 uA: 13 mV).

**Fix.** Output NMOS 720 um / 0.36 um: 30 % less gate capacitance and a better intrinsic
gain near V_DS = 0.15 V at 6 uA/um (slow, vn 0.15 V: 57 MHz against 38). Mirror load
44 um / 2 um (from 24 um): its V_GS sits near the output NMOS's over the bias spread
(ct_err 30 um: fast-hot 9.7 mV; 40 um: 4.3 mV fast-hot, 3.3 mV slow-cold; 48 um: 2.3 and
4.1 mV; 44 um: 3.1 and 3.8 mV). Miller 0.43 pF and Ra 600 ohm (zero near 500 MHz):
unity-gain bandwidth 63 MHz at slow (was 40.6), phase margin 50 deg or more. An input
low-pass of 2 kohm and 0.5 pF keeps the pair's kick-back at 2f off vn (L1). All runs
schematic: tools/devsim on benches/ctlbuf.sp and design decks with an ideal load.
