# filter: phase margin short with the real control network

**Seen.** The first filter (6.8 kohm, 36 pF, 2.4 pF a node, centred on 450 MHz/V) in the
control network's .ac on transistors (benches/dev/ctlnet.py, tt, vd 0.40 V, band 3, trial
mode on the measured loads) gave PM 52.0, 50.2 and 44.0 deg and bandwidth 4.3, 5.2 and
7.4 MHz at 489, 600 and 924 MHz/V. The architecture's version-3 example (4.5 kohm, 40 pF,
2.4 pF) gave PM 51.6 to 52.8 deg in the same deck.

**Cause.** The oscillator's gain is higher than the filter was centred on, and the
network adds lag that hand values left out: ctlbuf's loop and input low-pass on the vn
path, R_ct with C_f and the varactors on the vp path, the PFD's sampling lag; a 2.4 pF C2
puts the pole close to the crossover.

**Fix.** Centred on 600 MHz/V with R 4.5 kohm, C1 50 pF and C2 0.5 pF on vp, 1.0 pF on vn
(equal node loads, 1.60 and 1.62 pF): PM 60.5 to 62.1 deg, bandwidth 2.85 to 5.46 MHz from
489 to 924 MHz/V at tt with the real cell (doc/filter.md).
