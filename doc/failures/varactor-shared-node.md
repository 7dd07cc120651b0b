# varactor: two C_f of 3 pF each loaded vp

Seen (review of the first loop): each side's varactor cell had its own source/drain/well
node with 3 pF of C_f behind 450 ohm, so vp carried 8.4 pF against 3.4 pF on vn, and the
loop's phase margin fell to 46.5 to 49 deg.

Cause: a node per side is not a virtual ground, so C_f sat in series with each varactor
and had to be large (it also cost about 10 % of the tuning range).

Fix: one cell holds both sides on one node w (ports g_p g_n vp vss): w is a virtual ground
at f0, so C_f only filters the tank's 2f common mode; C_f = 1 pF, R_ct about 1 kohm. vp's
load fell to 1.43 pF at 1 MHz (bench vco, tt; vn carries 0.54 pF).
