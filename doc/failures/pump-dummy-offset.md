# pump: dummies 15 to 53 mV away from their outputs

Seen: DC runs of the pump alone (up and dn low, vp and vn held, vcm 0.50 V, tools/devsim):
dmn - vn from -14 mV (vd 0.12) to +44 mV (vd 0.66) at tt, +53 mV at slow; dmp - vp up to
+29 mV at slow.

Cause: each dummy carries the difference of the two currents steered into it (up P source
and dn N sink on dmn, up N sink and dn P source on dmp), a few uA that grows across vd; the
five-transistor follower's output resistance is about 1/gm of its pair, 6 kohm at 8 uA.

Fix: each dummy buffer is a two-stage amplifier (the pair into a common-source stage of
40 uA at the mirror's current density, 1 pF Miller capacitor): within 2.2 mV at tt, slow and
fast. A first try fed an NMOS pair and a PMOS pair into one common-source stage for a
rail-to-rail dmp; the NMOS pair's output cannot fall below its tail node (vp - VGS), so at vp
0.83 V the stage could not turn down and dmp sat 145 mV low. dmp now has two amplifiers, one
a mode: NMOS pair into a PMOS stage in differential mode, PMOS pair into an NMOS stage in
fallback.
