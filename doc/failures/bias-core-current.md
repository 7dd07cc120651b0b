# bias: core current 47 % high with the strong-inversion estimate of the core resistor

Seen: benches/bias.sp at tt (first cut of cells/bias.spice, run folder /tmp/bias/r1) gave
29.4 uA out of each port instead of 20 uA; the core resistor was 6 kohm of rppd, sized from
the strong-inversion constant-gm relation gm1 = 2 (1 - 1/sqrt(K)) / R with K = 4 and the
moderate-inversion gm/ID of about 13 read from the gm/ID table.

Cause: the core runs in moderate inversion (gm/ID 13, near weak inversion for the 4x device),
where the current falls only as about 1/R^1.3, not 1/R^2, and the body effect of the
degenerated device (source 80 mV above vss) shrinks the V_GS difference further; the
strong-inversion formula underestimates R.

Fix: R tuned by simulation, 6.0 -> 7.5 -> 8.1 kohm (and 7.94 kohm after the core went to
L = 2 um); 19.98 uA at tt. The exponent 1.3 measured between 6 and 7.5 kohm predicted the
last step to 0.3 %.
