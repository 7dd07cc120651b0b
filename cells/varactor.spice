* varactor: the tank's MOS varactors, three segments with staggered offsets that ride on the centre tap
.subckt varactor g_p g_n vp vdd vss
* R_ct: rppd, about 1 kohm; with C_f and the varactors at w, a corner near 90 MHz
xrct vp w vss rppd w=1u l=3.6u
* C_f: 1 pF MIM; w is a virtual ground at f0, so C_f carries only the tank's 2f common mode
xcf w vss cap_cmim w=25.8u l=25.8u
* each segment: PMOS in its own n-well, S, D and well on w; V_GB = gate - vp, C rises as vd rises
* segment A: gates on the tank (gate DC = the centre tap), step near vd = |VT|
xvap w g_p w w sg13_lv_pmos w=26u l=0.26u ng=5
xvan w g_n w w sg13_lv_pmos w=26u l=0.26u ng=5
* segment H: gates AC-coupled, DC from the quiet node vh (about centre tap + 0.25 V) through R_q
xvhp w gh_p w w sg13_lv_pmos w=55u l=0.26u ng=11
xvhn w gh_n w w sg13_lv_pmos w=55u l=0.26u ng=11
* C_c 0.54 pF, 3 x the segment's largest C: the gate keeps 3/4 of the swing; a larger C_c would
* need a smaller R_q for the same time constant, and R_q's loss grows with C_c
xchp g_p gh_p cap_cmim w=19u l=19u
xchn g_n gh_n cap_cmim w=19u l=19u
* R_q 3.9 kohm: a 2.9 ns time constant with C_c and the gate; the quarter of a level step that C_c
* does not carry reaches the gate through it, so a slower R_q leaves the sweep's stepped reading
* off (1.0 MHz at 20 ns at slow with 6.9 kohm); a smaller one costs loss (about 1 / R_q)
xrhp gh_p vh vss rhigh w=0.5u l=0.9u
xrhn gh_n vh vss rhigh w=0.5u l=0.9u
* 30 fF: vh's own 2f filter (vh is held by xcff below)
xcqh vh vss cap_cmim w=4.5u l=4.5u
* segment L: gates AC-coupled, DC from the quiet node vq (about centre tap - 0.20 V) through R_q
* (no DC current in R_q; vq is a virtual ground at f0, both sides' R_q meeting there)
xvlp w gl_p w w sg13_lv_pmos w=70u l=0.26u ng=14
xvln w gl_n w w sg13_lv_pmos w=70u l=0.26u ng=14
* C_c 0.70 pF, 3 x
xclp g_p gl_p cap_cmim w=21.6u l=21.6u
xcln g_n gl_n cap_cmim w=21.6u l=21.6u
* R_q 3.1 kohm: a 2.9 ns time constant with C_c and the gate, as segment H's
xrqp gl_p vq vss rhigh w=0.5u l=0.62u
xrqn gl_n vq vss rhigh w=0.5u l=0.62u
* 2f common mode off vq
xcq vq vss cap_cmim w=11.5u l=11.5u
* the tank's DC level (the centre tap) sensed through 40 kohm from each side: cts is a virtual
* ground at f0, its loss 25 uS a side
xrsp g_p cts vss rhigh w=0.5u l=13.8u
xrsn g_n cts vss rhigh w=0.5u l=13.8u
* the levels: 100 uA from vdd into vh, down a string R_h - vqs - R_s - vq into the pull-down mpd; a
* PMOS pair holds vqs at cts by driving mpd, so vh and vq sit a fixed drop above and below the tank's
* level: the offset current's source and its return both ride on the centre tap, and no node of fixed
* level sinks it; mpd runs in triode (vq is about 0.10 V at vd 0.40 V), the loop keeps the level
* 100 uA (20 x 5 uA): vq and vh with their gate networks (about 3.5 pF) rise with the tank's level
* only as fast as this current charges them (a 40 mV step in about 1.5 ns)
xmis sc pd vdd vdd sg13_lv_pmos w=100u l=2u ng=20
* cascode: the string's current does not fall as vh rises, so vh follows the tank's level as vqs does
xmic vh pc sc vdd sg13_lv_pmos w=100u l=0.5u ng=20
* R_h 2.65 kohm (vh - vqs about 0.28 V at fast, 0.25 V at tt); 6 um wide: rhigh's local sheet
* variation falls with the square root of its area, so the offsets' ratio holds within about 1 %
xrh vh vqs vss rhigh w=6u l=11.52u
* R_s 1.9 kohm (vqs - vq about 0.21 V at fast, 0.19 V at tt), 6 um wide as R_h
xrs vqs vq vss rhigh w=6u l=7.73u
* R_x 70 kohm from vdd into vqs: its current falls as the level rises, so vq rises a little more
* than vqs; this cancels in the segments' C the part of the level that the loop's finite gain leaves
* behind (the cell's dC/dvcm 0 to -1.5 fF/V against dC/dvd 210 to 285 fF/V over the corners)
xrx vdd vqs vss rhigh w=0.5u l=23.6u
* 7.3 pF from vq to vh: the string's top is fed by a current, so without it vh would follow a step
* of the tank's level through R_h and the H gates; with it vh follows vq, and it is also the load
* that sets the level loop's dominant pole at vq
xcff vq vh cap_cmim w=70u l=70u
* W/L 190: in triode its gate moves little as vq moves, so the loop's finite gain leaves little error
xmpd vq x vss vss sg13_lv_nmos w=50u l=0.26u ng=10
* pair: 80 uA tail (16 x 5 uA, the loop's unity gain: vq within 1 mV of a 40 mV step of the tank's
* level in about 10 ns at slow); small (8 um / 0.5 um) so that cts's time constant stays near 1 ns
xmt tl pd vdd vdd sg13_lv_pmos w=80u l=2u ng=16
xm1 x cts tl vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm2 d2 vqs tl vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmd d2 d2 vss vss sg13_lv_nmos w=8u l=1u ng=2
xmo x d2 vss vss sg13_lv_nmos w=8u l=1u ng=2
* reference: rhigh R_ref about 152 kohm into an NMOS diode, 5 uA (1 uA a 0.5 um / 4 um finger,
* the NMOS's zero-temperature-coefficient density); the offsets scale as R_h / R_ref and R_s / R_ref
xrref vdd nr vss rhigh w=0.5u l=51.4u
xmnr nr nr vss vss sg13_lv_nmos w=2.5u l=4u ng=5
* PMOS diode fed by one x1 leg; the sources are its multiples, L = 2 um
xmnd pd nr vss vss sg13_lv_nmos w=2.5u l=4u ng=5
xmpr pd pd vdd vdd sg13_lv_pmos w=5u l=2u ng=1
* the cascode's gate: a x1 leg into a PMOS diode of a fifth of the unit's W/L, so pc sits below pd and
* leaves the string's source about 0.3 V across it at slow
xmnc pc nr vss vss sg13_lv_nmos w=2.5u l=4u ng=5
xmpc pc pc vdd vdd sg13_lv_pmos w=1u l=2u ng=1
* the mirror and cascode gates are quiet nodes
xcnr nr vss cap_cmim w=8u l=8u
xcpd pd vdd cap_cmim w=8u l=8u
xcpc pc vdd cap_cmim w=8u l=8u
cww w vss 10f $ wire estimate
cwlp gl_p vss 3f $ wire estimate
cwln gl_n vss 3f $ wire estimate
cwhp gh_p vss 3f $ wire estimate
cwhn gh_n vss 3f $ wire estimate
cwq vq vss 5f $ wire estimate
cwh vh vss 5f $ wire estimate
.ends varactor
