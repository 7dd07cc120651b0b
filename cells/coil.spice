* coil: differential pi model of the tank inductor (the kit has none), outside any drawn block
.subckt coil a b ct vss
* halves of 0.5 nH x coil_l from each end to the centre tap (coil_l: 1.00 tt, 1.03 slow, 0.97 fast)
la a ma {0.5n*coil_l}
* series R = w L / Q = 1.885 ohm x coil_l: Q = 10 at 6 GHz at every corner
ra ma ct {1.885*coil_l}
lb b mb {0.5n*coil_l}
rb mb ct {1.885*coil_l}
* substrate at each end: 20 fF of oxide on 300 ohm (assumed for a 1 nH spiral on a 200 um octagon;
* Q 4.4 alone, about 3 % of the tank's loss)
csa a sa 20f
rsa sa vss 300
csb b sb 20f
rsb sb vss 300
cwct ct vss 10f $ wire estimate
.ends coil
