# vco: at the crossings the core current moved 5 to 11 % over vn

**Seen.** Bench vco by hand at the crossings (doc/crossings.md, schematic,
TIAS_VCO_OWN_ONLY=1, 2026-12-22): tail_var_pct 5.51 at slow-cold, 10.9 at fast-hot at
1.14 V, 0.28 with wcs passives and ff devices, 5.03 with bcs passives and ss devices,
against the 5 % that the corners' row osc_tail_var holds; always at vn 0.46 V.

**Causes.** Two, at the two ends.
- Fast-hot at 1.14 V: the tail runs deep in triode (V_DS of a few tens of mV) and its current
  is then nearly proportional to V_DS; A2's systematic offset (the replica's V_DS against the
  tail's, 5 to 7 mV) is a large part of it, and the current rises (3.43 to 3.81 mA).
- ss devices with bcs resistors: the V/R reference asks 3.36 mA, which 1056 um of tail does
  not carry at vn 0.46 V and 1.14 V; the current falls (3.36 to 3.11 mA).

**Attempts** (design runs of the same bench, one case each):
1. The cells with the tail capacitor, the reference's cascode and A2's mirror at 15.2 um
   (doc/failures/cmrr-centre-tap-level.md): slow-cold 1.35 %, wcs/ff 0.45 %, fast-hot 11.1 %,
   bcs/ss 8.0 %.
2. A2's mirror output at 14.4 um (offset about 1 mV lower at fast), fast-hot: 7.48 % (not
   kept: it moves the centre tap's frequency sensitivity at fast to about -4.5 MHz/V).
3. Tail 1584 um and replica 24 um (ratio 66 kept): bcs/ss 4.84 %, but fast-hot 18.6 %,
   slow-cold 3.81 %, wcs/ff 0.47 % (gm margin 1.95 at slow-cold); the cmrr bench stayed met
   (44.8 to 52.9 dB over 10 samples at each corner, `signoff sim ... cmrr`, 19:56 UTC) and the
   vco bench's corners gave tail_var_pct 1.10 / 1.23 / 0.35 (tt / slow / fast). Not kept:
   fast-hot got worse.

**Not fixed.** The cells keep the 1056 um tail (attempt 1). Both ends need an A2 without a
systematic offset at every corner (a cascoded NMOS mirror, so that both mirror devices see
the same V_DS) before a wider tail helps; not built.
