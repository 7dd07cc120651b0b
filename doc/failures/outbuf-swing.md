# outbuf: swing at the ADC short of 300 mV within 4.5 mA

**Seen.** benches/outbuf.sp, 6.0 GHz, 0.5 V a side from the tank stand-in, into adcload.
First cut (stage 1 0.9 mA into 300 ohm, stage 2 3.4 mA into 100 ohm, 1 um mirror diode
against 5 um tail fingers): 251 mV differential peak and 4.9 mA at tt, over budget. The
first tail sat at 0.09 V (triode) with the input common mode at 0.75 V.

**Cause.** (1) The mirror's finger widths differed (1 um diode, 5 um tail fingers): the
tails ran about 20 % above the ratio. (2) The output's full-swing limit is I x 91 ohm
(100 ohm in parallel with the ADC's 1 kohm a side), so 300 mV needs 3.3 mA fully steered;
with a sinusoidal 0.43 V a side at its gates the 30 um pair does not steer all of it, and
the 21 ps output pole takes the rest.

**Fix (partial).** Tails repeat the diode's 2.5 um finger; input common mode 0.85 V;
stage 1 0.7 mA into 630 ohm; stage 2 3.6 mA. Result: 275 mV at tt (4.42 mA), 240 mV at
slow, 290 mV at fast, 253 mV at the slow-cold crossing. Still open: 300 mV needs about
4.2 mA in stage 2 (about 5 mA in all) or output loads above 100 ohm.
