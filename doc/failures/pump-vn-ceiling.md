# pump: no ceiling on the source into vn (review S1)

Seen: `tools/devsim benches/dev/pump_stuck_up.sp --corner slow --temp -40` (up held high, dn low, the
pump, window and filter from the search preset): vn rose to 0.53 V, where the up source's cascode ran
out of compliance, against the voltage plan's 0.46 V ceiling at the slow-cold crossing. A passive clamp
on vn (a diode-connected device) would leak into vn at the top of the usable span (0.44 V).

Fix: a comparator in the pump (PMOS pair, 20 uA tail from vbp, mirror load, NMOS second stage, an
inverter) senses vn on a gate against vcref = 0.395 vdd from an rhigh divider (ten 20 um segments, 0.45 V
at 1.14 V). Its output ceil drives the gate of the up source's series device xsu (held at vss until
then, so the replica xsp0 still copies it) and a series switch in the window's source into vn (xsccn;
xsccp, held on, keeps the vp path equal). No DC path is added to vn. The trip sits between the
pump_match row's highest vn at 1.14 V (0.44 V, vcm 0.50 V, vd 0.12 V) and the 0.46 V ceiling.

Attempts (all schematic, the stuck-up deck at slow, -40 C, 22 Dec):
1. 5 uA first stage, 4 um pair, no hysteresis, vcref 0.448 V: vn relaxes between about 0.40 and
   0.51 V (the filter's R x 80 uA step on vn's C2 is 0.36 V, vn rises at 50 mV/ns and the comparator
   took about 10 ns to release); 200 ns mean 0.466 V after 400 ns.
2. 20 uA and 40 uA tails with small mirrors: vn still peaks at 0.50 V; the 40 uA tail gains little
   (peak 0.501 against 0.505, mean 0.472): the filter's R-C2 decay (about 7 ns) sets the cycle.
3. DC hysteresis (a current into the comparator's output, then a sink on vcref): with the hysteresis
   wider than the 10 mV between the pump_match point and the trip, vn = 0.44 V at 1.14 V becomes
   bistable: pump_match read 67.9 % at slow (the operating point found ceil high) and its DC sweep did
   not converge at fast.
4. A switched 24 fF charge share on vcref (hold-off with no DC hysteresis): the two switches found a
   DC equilibrium half on, vcref pulled to vn: pump_match 69.8 / 70.0 / 68.8 % at tt, slow, fast.
5. As built (no hysteresis, 20 uA tail, 8 um pair): vn toggles about the trip while C1 charges (about
   600 ns at slow-cold), peaks 0.504 V there (0.497 V through an ideal 63 MHz low-pass, the level
   ctlbuf lets through), then holds at 0.451 V (mean of 0.8 to 1.2 us). pump_match unchanged (0.772,
   0.726, 0.893 % at tt, slow, fast).

Open: the peaks while C1 charges exceed 0.46 V by up to 45 mV for a few ns each; a faster comparator
or a linear limit of the up current would cut them. No closing run of the whole loop from a 0.9-cycle
phase error at the slow-cold crossing exists.
