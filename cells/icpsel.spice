* icpsel: the pump's reference vicp, a ratio of vdd set by the band code b = 4 b2 + 2 b1 + b0.
.subckt icpsel vicp b0 b1 b2 vdd vss
* vicp = (0.27 + b x 0.06 / 7) vdd: 1.35 to 1.65 times the 0.2 vdd of one Icp, band 0 (highest f) to
* band 7; the reference op-amp takes about 3 % of it. Band 0 at most 0.27 vdd: its bw at slow, -40 C,
* under 6 MHz; band 7 at 0.33 vdd: the least bw at fast
* ---- string: rppd w = 1 um (258.5 ohm/um + 70 ohm of heads), 84 kohm, 14 uA at 1.2 V; each tap a
* fixed ratio of vdd (the sheet resistance cancels), as the bias ladder's
* bottom: 0.27 x 84 kohm in two 11.34 kohm segments, for a sane aspect ratio
xr1 vss rb1 vss rppd w=1u l=43.598u
xr2 rb1 t0 vss rppd w=1u l=43.598u
* band steps: 720 ohm each, 0.0086 vdd (3.2 % of Icp a code at band 0)
xs1 t0 t1 vss rppd w=1u l=2.515u
xs2 t1 t2 vss rppd w=1u l=2.515u
xs3 t2 t3 vss rppd w=1u l=2.515u
xs4 t3 t4 vss rppd w=1u l=2.515u
xs5 t4 t5 vss rppd w=1u l=2.515u
xs6 t5 t6 vss rppd w=1u l=2.515u
xs7 t6 t7 vss rppd w=1u l=2.515u
* top: 0.67 x 84 kohm in five 11.26 kohm segments
xr3 t7 rt1 vss rppd w=1u l=43.273u
xr4 rt1 rt2 vss rppd w=1u l=43.273u
xr5 rt2 rt3 vss rppd w=1u l=43.273u
xr6 rt3 rt4 vss rppd w=1u l=43.273u
xr7 rt4 vdd vss rppd w=1u l=43.273u
* ---- inverted bits (static), minimum size
xi0p b0b b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi0n b0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1p b1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n b1b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p b2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n b2b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* ---- mux tree of NMOS pass devices: the taps sit at 0.27 to 0.33 vdd, so an NMOS has about
* 0.75 V of overdrive when on and a negative VGS when off; the output is a MOS gate (no DC current),
* so the on resistance (a few kohm) only sets the settling after a band change
* b0: taps in pairs
xm00 n01 b0b t0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm01 n01 b0 t1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm02 n23 b0b t2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm03 n23 b0 t3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm04 n45 b0b t4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm05 n45 b0 t5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm06 n67 b0b t6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm07 n67 b0 t7 vss sg13_lv_nmos w=1u l=0.13u ng=1
* b1
xm10 m03 b1b n01 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm11 m03 b1 n23 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm12 m47 b1b n45 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm13 m47 b1 n67 vss sg13_lv_nmos w=1u l=0.13u ng=1
* b2
xm20 vicp b2b m03 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm21 vicp b2 m47 vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.3 pF: holds vicp against the reference op-amp's gate kicks and the switches' charge at a band
* change (about 30 kohm behind it: 9 ns)
xcv vicp vss cap_cmim w=14u l=14u
.ends icpsel
