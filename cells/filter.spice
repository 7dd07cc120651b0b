* filter: the loop filter, one section a control node, with the preset and fallback switches.
.subckt filter vp vn preset fallback vps vns vpf vdd vss
* ---- vp section
* R 4.5 kohm: rppd w = 2 um (the pump's reference resistor's width, so Icp x R tracks vdd)
xrp vp c1p vss rppd w=2u l=34.57u
* C1 50 pF: seven MIM plates of 68.93 x 68.93 um (7.14 pF each, within the 75 um limit)
xc1p1 c1p vss cap_cmim w=68.93u l=68.93u
xc1p2 c1p vss cap_cmim w=68.93u l=68.93u
xc1p3 c1p vss cap_cmim w=68.93u l=68.93u
xc1p4 c1p vss cap_cmim w=68.93u l=68.93u
xc1p5 c1p vss cap_cmim w=68.93u l=68.93u
xc1p6 c1p vss cap_cmim w=68.93u l=68.93u
xc1p7 c1p vss cap_cmim w=68.93u l=68.93u
* C2 on vp 0.5 pF (18.24 um square): with the varactors, pump, window and limits on vp, 1.6 pF,
* as on vn (equal loads); small, so the pole sits well above the crossover
xc2p vp vss cap_cmim w=18.24u l=18.24u
* ---- vn section: as vp
xrn vn c1n vss rppd w=2u l=34.57u
xc1n1 c1n vss cap_cmim w=68.93u l=68.93u
xc1n2 c1n vss cap_cmim w=68.93u l=68.93u
xc1n3 c1n vss cap_cmim w=68.93u l=68.93u
xc1n4 c1n vss cap_cmim w=68.93u l=68.93u
xc1n5 c1n vss cap_cmim w=68.93u l=68.93u
xc1n6 c1n vss cap_cmim w=68.93u l=68.93u
xc1n7 c1n vss cap_cmim w=68.93u l=68.93u
* C2 on vn 1.0 pF (25.79 um square): with ctlbuf's input, pump, window and limits, 1.6 pF
xc2n vn vss cap_cmim w=25.79u l=25.79u
* ---- switch control: pd = preset AND NOT fallback, pf = preset AND fallback
xpd pd fallback preset vdd vss sg13g2_nor2b_1
xpf pf preset fallback vdd vss sg13g2_and2_1
* ---- switches
* vp to vps (0.68 V, vd 0.36 V at the span's centre) in differential preset: W = 10 um, L = 0.5 um,
* the lower VT of the longer device for VGS down to 0.49 V at 1.14 V; a few kohm, below the tap's
* own impedance
xswp vp pd vps vss sg13_lv_nmos w=10u l=0.5u ng=2
* vn to vns (0.32 V) in differential preset only: off in fallback, so vns is never tied to vss
xswn vn pd vns vss sg13_lv_nmos w=10u l=0.5u ng=2
* vp to vpf (the vd = 0.36 V level) in fallback preset: VGS 0.78 V or more
xswf vp pf vpf vss sg13_lv_nmos w=10u l=0.5u ng=2
* vn to vss in fallback: about 100 ohm, holds vn within 10 mV against the pump's 96 uA
xsfb vn fallback vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* ---- wire estimates
cwc1p c1p vss 10f $ wire estimate: across the C1 array
cwc1n c1n vss 10f $ wire estimate: across the C1 array
cwg pd vss 2f $ wire estimate: switch gates
cwf pf vss 2f $ wire estimate
.ends filter
