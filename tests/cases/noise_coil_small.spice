* small coil for tests/test_noise.py: two halves of 0.5 nH x coil_l, and a broken one
.subckt coil a b ct vss
la a ma {0.5n*coil_l}
ra ma ct {1.885*coil_l}
lb b mb {0.5n*coil_l}
rb mb ct {1.885*coil_l}
.ends coil
