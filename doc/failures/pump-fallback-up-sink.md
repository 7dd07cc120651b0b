# pump: fallback starved the up sink and left dmp stranded

Seen: DC runs of the pump alone (tools/devsim, vn held at 0 V, fallback as in the loop) at
tt, slow and fast: the up sink from vp carried 37-45 uA (tt), 26-33 uA (slow), 46-55 uA
(fast) over vp 0.15 to 0.70 V against the dn source's 68-75, 57-64 and 80-90 uA; dmp sat
0.30 to 0.96 V away from vp.

Cause: the up sink's cascode gate follows vn + VSG, about 0.39 V with vn at vss, so the main
device kept about 40 mV of VDS. dmp's follower had an NMOS input pair, which needs vp above
about 0.4 V.

Fix: a fallback port (after en). In fallback the cascode gate's follower is cut from vss and
the gate pulled to vdd, so the cascode becomes a switch (up sink 72-93 uA at tt over vp 0.15
to 0.70 V); dmp has a second amplifier with a PMOS input pair for fallback, the mode bit
turning the other off (dmp within 2.6 mV of vp over 0.15 to 0.70 V, tt, slow, fast). Left:
without its cascode the up sink follows the NMOS's output conductance while the dn source
falls as vp rises, so the balance moves over vp; the trim acts on the up PMOS source into vn
and so does nothing in fallback. The pump bench prints the charge a pulse pair and its
equivalent static phase at vp 0.19, 0.30, 0.45 and 0.61 V (row pump_fallback_phase).
