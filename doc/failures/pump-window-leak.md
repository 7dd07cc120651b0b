# pump: 8.5 uA from vp to vn through the window's off switches

Seen: pump bench at tt, fallback: -41 fC a cycle into vp at zero phase offset, a steady
-8.4 uA out of vp and +8.4 uA into vn between pulses; in differential mode 0.25 uA (tt) and
0.6 uA (slow) from vp to vn at vd 0.66 V (DC run).

Cause: the window's two sinks (out of vp and out of vn) shared one source node behind one
switch, as did its two sources. With the switch off, the two devices in series join vp to vn;
with vn at vss (fallback) the vn device's VGS is its full bias.

Fix: each window device behind its own switch. Afterwards under 2 nA from vp to vn at tt and
slow, and the fallback charge a pulse pair within 2 fC at tt.
