* coil: differential pi model of the tank inductor (Tias architecture, section 2).
* The kit has no coil model, so this is plain R, L, C; it stays outside any drawn block.
* L = 1.0 nH x coil_l differential as two uncoupled halves of 0.5 nH x coil_l from each
* end to the centre tap ct. Q = 10 at 6 GHz: series R = w L / Q = 2 pi 6 GHz 0.5 nH / 10
* = 1.885 ohm in each half, scaled with coil_l so that Q stays 10 at every corner.
* Each end: 20 fF of oxide capacitance to the substrate in series with 300 ohm of
* substrate resistance to vss (plausible values for a 1 nH spiral on a 200 um
* octagon; this branch alone would have Q 4.4 and adds about 3 % of tank loss).
* coil_l is a .param that the corner's header sets (1.00 tt, 1.03 slow, 0.97 fast).
.subckt coil a b ct vss
la a ma {0.5n*coil_l}
ra ma ct {1.885*coil_l}
lb b mb {0.5n*coil_l}
rb mb ct {1.885*coil_l}
csa a sa 20f
rsa sa vss 300
csb b sb 20f
rsb sb vss 300
.ends coil
