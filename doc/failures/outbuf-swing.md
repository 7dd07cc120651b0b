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
Still open: the tails follow the constant-gm bias (5.3 mW at the slow-cold crossing, 243 mV
there; 13.9 mW at fast-hot), see doc/crossings.md.
