# vco (osc bench): an .ic kick across the coil upset the slow nodes

Seen: the first osc bench started each vd point with `.ic v(tank_p)=vn+0.1
v(tank_n)=vn-0.1`. At vd = 0.61 V the centre tap started at 0.09 V instead of
vn = 0.195 V, the core drew 6 mA, and ct and vp needed 15 to 40 ns to recover.

Cause: ngspice holds .ic nodes during the operating point. The coil is 3.8 ohm
between tank_p and tank_n at DC, so holding them 0.2 V apart drove about 50 mA
through the coil, the centre-tap buffer and the varactor nodes; every slow node
(vp behind 6.8 kohm, ct, the tail's gate) started far from its real operating
point.

Fix: no .ic; the run starts from the true operating point and a 2 mA, 60 ps
current pulse across the tank starts the oscillation (full amplitude in about
1.5 ns). The measured frequency is then settled within about 1 MHz after 4 ns.
