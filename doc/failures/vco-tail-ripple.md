# vco: tail current crept down after start-up

Seen: first oscillator runs at tt (osc bench deck, band 3, vd 0.19 and 0.61 V, 20 ns
transients) with the tail's gate tied straight to the PMOS reference diode. The
frequency drifted 12 MHz between 4 and 18 ns, the amplitude fell 3 %, and the
reference node rose 8 mV with a time constant of about 6 ns (the 100 uA diode
driving the 800 um tail's 4.8 pF of gate capacitance).

Cause: the tank's 2f common mode at the tail node couples to the tail's gate
through its C_gd. The diode-connected reference rectifies that ripple (square
law: ripple raises the mean current, so the mean V_SG falls to keep 100 uA), the
gate creeps towards vdd and the tail current drops by about 3 %. The bench could
not measure a settled frequency in under 20 ns per point.

Fix: a low-pass between the reference and the tail's gate (rhigh 10 kohm, 1 pF
MIM from the gate to vdd, with the tail's own gate capacitance a corner near
3 MHz). The diode no longer sees the ripple; after the fix the frequency settles
within 1 MHz in 6 ns. It also filters the reference's noise out of the tail.

Later the tail filter went with the regulated tail (vco-tail-headroom.md): the tail's gate is
now driven by the regulation amplifier, and the regulation loop's settling is in
vco-regulation-loop.md.
