# vco: the core's current followed the constant-gm bias

Seen (first loop, osc bench): the core's current was a mirror of the bias block's
constant-gm 20 uA, 2.5 mA at slow, -40 C to 6.6 mA at fast, 125 C: the swing, the power
and the centre-tap buffer's output current all spread by 2.6 times.

Cause: a constant-gm reference scales with 1 / (mobility R^2), which moves a lot with
temperature and process.

Fix: the core's reference is V/R inside the cell: vx = vdd / 5 from an rppd divider, held
across an rppd R_ref by an amplifier (A1) and an NMOS whose drain feeds the replica. The
current then follows vdd / R_rppd alone: 2.70 mA (slow) to 3.74 mA (fast) while oscillating,
a spread of 1.385 (bench vco, row osc_core_ratio, at most 1.5).
