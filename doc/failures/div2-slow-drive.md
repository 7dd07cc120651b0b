# div2: no feedback clock in the whole loop at the slow corner

Seen: the loop bench at the slow corner (ss, 1.14 V, 125 C), band 3: the tank ran at
6.005 GHz with 0.72 V differential peak, div2's output swung only 54 mV
differential, and div15 gave no fb edge, so the loop could not close. The divider
bench had passed at slow because it drove div2 with 0.5 V a side, more than the
tank gives there (about 0.36 V a side).

Cause: div2 has no tail; its clock devices are biased at the voltage of a 20 uA
diode (ratio 6 to each 12 um clock device). At slow, with the real tank's swing,
the clock devices conduct too little at the swing's crest for the latches to
regenerate.

Fix: the diode is 1 um (ratio 12), lifting the clock common mode about 60 mV: at
slow with 0.33 V a side div2 swings 0.39 V and fb divides by 30 (short deck, 6 GHz).
The divider bench now drives 0.33 V a side, the tank's smallest swing, at every
frequency and corner.
