# outbuf: swing at the ADC short of 300 mV; tails in triode

**Seen.** First cut (stage 1 0.9 mA into 300 ohm, stage 2 3.4 mA into 100 ohm): 251 mV
differential peak at tt from a 0.5 V a side stand-in, over its 4.5 mA budget, the first
tail at 0.09 V. After a first mend (stage 1 0.7 mA into 630 ohm, stage 2 3.6 mA): 275 mV
at tt, 240 mV at slow. Review L11: both tails in triode at slow and slow-cold, about
0.2 V into the ADC. From 0.25 V a side at slow: 210 mV, tails at 0.16 V.

**Cause.** (1) The output's full-swing limit is I x 91 ohm (100 ohm with the ADC's
1 kohm a side), so 300 mV needs more than 3.3 mA fully steered; (2) stage 1's 630 ohm
with stage 2's gates was a pole near 2 GHz, so stage 2 was never fully steered; (3)
stage 1's common-mode drop (half its swing) left stage 2's tail 0.15 V at 1.14 V.

**Fix.** Stage 1: 2 mA into 210 ohm (0.4 V of swing, pole near 5 GHz, common-mode drop
0.2 V), 24 um pair; stage 2: 6.5 mA, 80 um pair (lower V_GS); tails at 4 uA/um (the
diode two fingers), input common mode 0.79 x vdd. benches/outbuf.py (real tank where its
swing is smallest, into adcload, schematic): 434 mV tt, 351 mV slow, 436 mV fast; tails
at 0.18 V or more. Cost: about 9.4 to 10.6 mW at the corners (was 5.3 mW at tt).
Open until 23 Dec (below): the tails followed the constant-gm bias (5.3 mW at the slow-cold crossing, 243 mV
there; 13.9 mW at fast-hot), see doc/crossings.md.

## At the slow-cold crossing: 243 mV

**Seen.** div bench at the slow-cold crossing (ss devices, 1.14 V, -40 C, wcs passives; the
cells of 22 Dec, doc/crossings.md): outbuf swing 242.7 mV against the 300 mV row, tail V_DS
237 mV, 5.28 mW; at fast-hot with 1.14 V 522.8 mV and 13.85 mW.

**Cause.** outbuf's tails mirror ib_out, which the constant-gm core sets: 12.8 uA at
slow-cold against 32.1 uA at fast-hot (bias bench at the crossings, doc/crossings.md). At
slow-cold the tails carry about two thirds of their tt current into a tank swing that is
already the smallest, so the second stage is not fully steered into the ADC's load.

**Fix** (cells/bias.spice). ib_out is 24 uA at tt: one core unit, 10 uA of constant-gm,
plus 14 uA of V/R: an amplifier (PMOS-input pair at 5 uA a side, bulk on its tail, NMOS mirror
load) holds rv at the ladder's vicp (0.2 vdd, 0.24 V) across a 17.1 kohm rppd, through a
PMOS (4 um / 2 um) whose copy sources into ib_out; 2 pF from its gate to vdd is the loop's
dominant pole. The V/R part follows vdd / R_rppd, not the mobility, so the sum moves less over
the corners than the constant-gm current. Design runs of benches/dev/bias_vr.sp (loop broken at
the amplifier's input, 2026-12-23 19:06 UTC, schematic):

| case | ib_out uA (constant-gm + V/R) | amplifier's offset mV | loop gain dB | unity gain MHz | phase margin deg |
|---|---|---|---|---|---|
| tt | 24.0 (10.0 + 14.0) | 1.7 | 29.1 | 5.4 | 88.6 |
| slow (ss, 1.14 V, 125 C, wcs) | 23.3 (11.7 + 11.6) | -3.0 | 27.5 | 3.8 | 89.7 |
| fast (ff, 1.26 V, -40 C, bcs) | 26.2 (9.3 + 16.9) | 7.1 | 26.5 | 7.5 | 88.5 |
| slow-cold crossing | 18.4 (6.4 + 12.0) | -1.4 | 31.9 | 5.0 | 88.3 |
| fast-hot crossing, 1.14 V | 30.6 (16.1 + 14.5) | 2.1 | 20.6 | 5.2 | 92.1 |

A first cut with the mirror at 16 um / 2 um put its gate at 0.645 V at tt, 0.08 V under the
pair's common source: the amplifier's output device went into triode and the offset was 28 mV
(15.7 uA of V/R; the bias bench's operating point by hand at tt, 18:47 UTC); 4 um / 2 um puts the gate at 0.37 to 0.53 V. The bias bench
(benches/bias.sp by hand, 18:49 UTC) starts at every corner (startup_ok 1). outbuf's tails now
take 2.4 and 7.8 mA at tt (2 and 6.5 mA before).

div bench (`signoff sim signoff/tias.toml div --corner C -j 1`, branch s8-int, 2026-12-23,
schematic): swing_mv 512.0 at tt (20:25-20:29 UTC), 389.7 at slow (20:29-20:32), 597.3 at fast
(20:32-20:36), outbuf_power_mw 11.12 / 9.38 / 13.53, div_ok 1 at each (main's cells: 329.5 to
440.5 mV in the clean-clone CI run of 16:21 UTC, least at slow); at the crossings in
doc/crossings.md (20:39-20:57 UTC) 363.4 mV at slow-cold (242.7 with the cells of 22 Dec), 513.5 at
fast-hot with 1.14 V, 516.1 with ff devices and wcs passives, 479.7 with ss devices and bcs passives;
outbuf's power 7.29 to 13.47 mW there.
