* varactor: the tank's MOS varactors, both sides on one source/drain/well node w
.subckt varactor g_p g_n vp vss
* R_ct: rppd, about 1 kohm; with C_f and the varactors' 0.8 pF at w, a corner near 90 MHz
xrct vp w vss rppd w=1u l=3.6u
* C_f: 1 pF MIM; w is a virtual ground at f0, so C_f carries only the tank's 2f common mode
xcf w vss cap_cmim w=25.8u l=25.8u
* PMOS in its own n-well (S, D and well on w): V_GB = vn - vp = -vd, C rises as vd rises
* short device, L = 0.26 um: most of the tuning, higher |VT|, kept short for Q
xvap w g_p w w sg13_lv_pmos w=66u l=0.26u ng=11
* long device, L = 0.5 um: lower |VT|, spreads the C(vd) step towards low vd
xvbp w g_p w w sg13_lv_pmos w=14u l=0.5u ng=2
* the same on the other side
xvan w g_n w w sg13_lv_pmos w=66u l=0.26u ng=11
xvbn w g_n w w sg13_lv_pmos w=14u l=0.5u ng=2
cww w vss 10f $ wire estimate
.ends varactor
