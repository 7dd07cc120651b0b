# vco: the tail left saturation over most of the vn span

Seen (review of the first loop, operating-point runs): the core's tail had 0.14 to 0.41 V
of V_DS against a saturation voltage of 0.24 to 0.30 V; the core current fell from 3.72 to
2.90 mA (tt) as vn rose from 0.15 to 0.44 V, by 39 % at slow, and at the slow-cold crossing
the core stopped near vn 0.55 V.

Cause: the tail sits between vdd and the pair's common source, vn + V_SG(pair); at 1.14 V
and -40 C that leaves 0.0 to 0.1 V, where no saturated device holds its current.

Fix: the tail's current is regulated, not left to saturation. A replica (1/66 of the tail,
same L and finger width) carries the reference current I_ref at the tail's own drain
voltage: a folded-cascode amplifier holds the replica's drain at the tail's (low-passed)
drain and drives both gates. The tail may then work in triode; 1056 um carries 3 mA at
0.06 V. Bench vco (sign-off runs by hand, oscillating group, vn 0.15 to 0.46 V): the core
current moves 0.5 % at tt, 3.0 % at slow and 1.1 % at fast (row osc_tail_var, at most 5 %);
at the crossings it moved 5.0 to 10.9 % (doc/crossings.md), always at vn 0.46 V; with the later
cells 0.45 to 11.1 % (doc/failures/vco-crossing-tail-var.md).
