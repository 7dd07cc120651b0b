* varactor_cv: small-signal C(V_GB) of candidate varactor devices, gate ramped against S/D/well
* cells: varactor
* quasi-static ramp 1 V/us from +1.0 V (the first 0.12 us left out): i = C dV/dt; each device on its own gate source
vg g 0 pwl(0 1.0 0.1u 1.0 2.3u -1.2)
vb b 0 dc 0
vlvs g g1 0
xa b g1 b b sg13_lv_pmos w=10u l=0.26u ng=2
vlvl g g2 0
xb b g2 b b sg13_lv_pmos w=10u l=0.5u ng=2
vlv1 g g3 0
xc b g3 b b sg13_lv_pmos w=10u l=1u ng=2
vlv13 g g4 0
xd b g4 b b sg13_lv_pmos w=10u l=0.13u ng=2
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 1n 2.3u 0.12u 1n
let cs = i(vlvs)/(-1e6)
let cl = i(vlvl)/(-1e6)
let c1 = i(vlv1)/(-1e6)
let c13 = i(vlv13)/(-1e6)
let vgb = v(g)
wrdata cv.txt vgb cs cl c1 c13
.endc
.end
