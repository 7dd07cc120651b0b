# cmrr: unmet at slow and fast; the tank's level moved the frequency through the core's tail

**Seen.** benches/cmrr.py (schematic, nominal, no mismatch), centre of tuning, band 3:
cmrr_db 48.2 at tt, 30.0 at slow, 37.9 at fast, against 40. The bench's split of the
common-mode sensitivity into the varactor's control (w - ct) and the tank's level (ct):
kc = +1.6 MHz/V at tt, +22.7 MHz/V at slow, -6.3 MHz/V at fast; kv -648 to -755 MHz/V.
A design run of the same bench at slow (2026-12-22, 40 ns runs, 2.5 ps steps) read
30.3 dB, kc +24.0 MHz/V.

**Where.** Design runs of benches/dev/kc_probe.py (schematic, nominal, band 3, 40 ns runs,
read over 28 to 40 ns): the centre tap held by an ideal source at 0.30 -+ 0.03 V with
w - ct fixed at 0.40 V, so the buffer's tracking is out of the figure.

| case (kc in MHz/V) | slow | fast |
|---|---|---|
| group, ct from an ideal source | -5.63 | -2.22 |
| without div2, div15, outbuf (noloads), ct ideal | -7.85 | -3.33 |
| noloads, the tail an ideal 2.7 / 3.73 mA source | +0.01 | +0.07 |
| noloads, ct driven by ctlbuf | +18.10 | -3.72 |
| noloads, ct driven by ctlbuf, 4 pF more at ct | -7.64 | -4.85 |
| noloads, ct ideal, 4 / 12 / 30 pF at the tail | -5.59 / -5.49 / -5.39 | -1.86 / -1.95 / -1.93 |

With an ideal tail current the frequency does not move with the level at all: every part
of kc comes through the tail device. Two paths:
1. The tank's 2f common mode. The tail device (1056 um, in or near triode) has a drain
   capacitance and conductance that move with its V_DS, so with ct; at slow the centre
   tap's 2f impedance (ctlbuf's output, also level-dependent) adds +26 MHz/V. A capacitor
   at the tail takes the 2f swing off the tail device and, through the pair, off ct: past
   4 pF it no longer changes the figure.
2. The tail's DC current while oscillating. The frequency falls 66 MHz per mA of core
   current at slow (ideal tail, 2.70 against 2.75 mA); the regulated current rose by 0.05
   to 0.2 % over 60 mV of ct. Operating-point runs (benches/dev/core_dc2.py) gave two
   causes: the reference current followed the replica's node r (A1 has only about 25 dB
   of gain, so xmn's drain conductance moved its source by 0.1 mV over 60 mV of r: 0.04 %),
   and A2's systematic offset (6.2 mV tt, 5.8 slow, 7.1 fast: its mirror's output sits about
   0.3 V above the diode) puts the replica and the tail at different V_DS, whose current
   ratio then changes with V_DS near triode.

**Fix** (cells/vco.spice): 4 pF of MIM from the tail to vss; a cascode (xmnc, gate on A1's
tail node t1, about 0.84 V) on the reference NMOS, now 40 um / 1 um: I_ref moves by 0.003 %
over ct 0.15 to 0.46 V (was 0.1 %); the mirror's output device xm4 at 15.2 um against 16: A2's
offset 3.6 mV tt, 2.4 slow, 5.0 fast. Steps, kc from the probe without loads:
xm4 16 / 15.2 / 14.4 um with the tail capacitor: slow -5.59 / -3.92 / -2.74, fast -1.91 /
-3.24 / -4.46 (the offset's part has opposite signs at slow and fast); xm4 15.2 um with
xmn 40 / 1 um: slow -2.37, fast -2.03.

Sign-off bench, nominal (design runs of benches/cmrr.py, 40 ns runs, 2.5 ps steps; dB, with kcm
in MHz/V):

| cells | tt | slow | fast |
|---|---|---|---|
| before | 48.2 (note's first run) | 30.3 (-23.4) | 37.9 |
| 6 pF at ct, tail 4 pF, xm4 14.4 um | | 49.9 (-2.43) | 40.9 (-6.06) |
| same, xmn 40 / 1 um, xm4 15.2 um | 43.0 (-4.93) | | 44.5 (-3.99) |
| same with the cascode | 51.9 (-1.78) | 50.8 (-2.16) | 52.2 (-1.63) |
| as built: ct back to 2 pF | 46.8 (-3.42) | 50.4 (-2.31) | 46.0 (-3.61) |

**Not kept.** More decoupling at ct (6 pF, and 4 pF) gains 5 dB at tt and fast, but it is
ctlbuf's load: the ctlbuf bench's phase margin (row ctlbuf_pm, at least 45 deg) fell to 43.0 /
44.7 / 41.6 deg (tt / slow / fast) with 6 pF and 45.6 / 47.5 / 44.0 with 4 pF; with 2 pF at ct
and the tail's 4 pF it reads 48.5 / 50.5 / 46.7 (sign-off runs by hand of the ctlbuf bench).
A larger Miller zero resistor in ctlbuf (600 to 960 ohm) gave back only 1.7 deg at fast.

**What remains.** kcm about -2.3 to -3.6 MHz/V: about -1.5 MHz/V from the core (kc) and
about -2 from ctlbuf's finite loop gain (42 dB): ct follows vn by 1 - 1/A while w follows vp
by 1.

**Settling of the bench.** The four points start alike from their operating points; their
common start-up drift cancels in the differences only after about 20 ns. A design run at
5 ps steps read over sliding windows of one 40 ns run (benches/dev/cmrr_windows.py, as built):
tt 53.7 dB over 12-16 ns, 45.3 over 20-24, 46.1 over 24-28, 46.6 over 28-40; fast 44.9 over
16-20, 46.9 over 20-24, 46.8 over 28-40. kdm is within 0.4 % of its 28-40 ns value by
12-16 ns. The bench reads the common-mode points over 20-28 ns and the differential
points over 12-16 ns, at 5 ps steps.
