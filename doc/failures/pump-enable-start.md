# pump: slow, charge-dumping start on en

Seen: the whole transistor loop at tt: when en rose the pump's reference (op-amp, mirrors)
took about 40 ns to start and dumped charge that moved vd by 33 mV.

Cause: en low pulled vbp to vdd, vbn and the op-amp's output to vss. At en's rise the op-amp
(10 uA tail, 0.55 pF compensation) slewed its output from vss to about 0.55 V (about 30 ns),
and the 3 pF holding capacitors of vbp and vbn recharged through the diodes (20 uA into vbn);
the moving bias lines coupled into vp/vn through the sources' gate-drain capacitance.

Fix: en no longer touches the reference. It gates two rails that every far-side switch hangs
on (PMOS 240 um from vdd, NMOS 100 um to vss, about 5 ohm each); the reference, diodes and
holding capacitors run while en is low (the idle current becomes the running current, 168 uA
at tt). pump_en bench (gear integration): charge into vp/vn over the 50 ns after en rises with
up = dn = 0: 0.13 fC (tt), 1.8 fC (slow, mostly the 125 C leakage of the idle sources), 0.02 fC
(fast); with a switch held on through en's rise every output current is within 5 % of its
final value in 0.1-7.2 ns at tt, slow and fast. The NMOS sinks' source step at en's rise kicks
vbn by about 5 mV; the NMOS bias diode was raised from 20 to 40 uA to recover faster. Under trap
integration the held-on currents rang point to point (83/104 uA about a 92 uA mean at fast),
which read as 17-29 ns settling: the bench uses gear.
