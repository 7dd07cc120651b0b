* vco: PMOS cross-coupled core on a regulated tail, with its own V/R reference
.subckt vco tank_p tank_n ct ibias vdd vss
* ---- bias for the two amplifiers, from the 20 uA into ibias
* diode for ibias
xmnd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* x2: 40 uA into the PMOS diode
xmn1 pd ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
* PMOS diode, 40 uA (2.5 uA/um, L = 1 um for matching with xpt1, xf1, xf2)
xpd pd pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* 0.34 pF: holds pd against the folding nodes' swing
xcpd pd vdd cap_cmim w=15u l=15u
* ---- V/R reference: I_ref = vx / R_ref, vx = vdd / 5 (rppd divider), R_ref an rppd
* divider top and bottom, rppd 1 um wide: about 10.5 k and 2.6 k, 92 uA at 1.2 V
xrd1 vdd vx vss rppd w=1u l=40u
xrd2 vx vss vss rppd w=1u l=9.8u
* A1 tail, 20 uA
xpt1 t1 pd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* A1 input pair: PMOS, because vx is 0.23 V; 10 uA each
xa1a na vx t1 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xa1b no s t1 vdd sg13_lv_pmos w=4u l=0.5u ng=1
* A1 mirror load, L = 2 um for gain
xa1c na na vss vss sg13_lv_nmos w=2u l=2u ng=1
xa1d no na vss vss sg13_lv_nmos w=2u l=2u ng=1
* A1 compensation, 0.2 pF: the reference settles in about 10 ns
xca1 no vss cap_cmim w=11.5u l=11.5u
* reference NMOS: the replica sinks I_ref through it and its cascode
xmn rc no s vss sg13_lv_nmos w=40u l=1u ng=8
* cascode, gate on A1's tail (vx + a PMOS V_SG, about 0.84 V): r's swing with the centre tap
* stays off xmn's drain, so A1's low gain no longer lets I_ref follow r (0.04 % per 60 mV)
xmnc r t1 rc vss sg13_lv_nmos w=40u l=0.5u ng=8
* R_ref: rppd 2 um wide, about 4.8 kohm: I_ref about 48 uA at tt
xrr s vss vss rppd w=2u l=38.4u
* ---- A2: holds the replica's drain r at the tail's drain (tf), output pg (the tail's gate)
* folded cascode: its NMOS pair takes inputs up to 0.05 V below vdd (r and tf sit at 0.7 to 1.1 V)
* A2 tail, 80 uA
xn2t t2 ibias vss vss sg13_lv_nmos w=16u l=1u ng=4
* input pair, 40 uA each, weak inversion for gm (about 1 mS each)
xa2a fa r t2 vss sg13_lv_nmos w=64u l=0.5u ng=16
xa2b fb tf t2 vss sg13_lv_nmos w=64u l=0.5u ng=16
* folding current sources, 80 uA each (x2 of xpd)
xf1 fa pd vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xf2 fb pd vdd vdd sg13_lv_pmos w=32u l=1u ng=2
* cascode gate: a PMOS diode at 10 uA, pc about 0.4 V, so the folding sources keep about 0.3 V
xn2c pc ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xpc pc pc vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* cascodes, 40 uA each
xc1 oa pc fa vdd sg13_lv_pmos w=32u l=0.5u ng=2
xc2 pg pc fb vdd sg13_lv_pmos w=32u l=0.5u ng=2
* NMOS mirror, L = 1 um: short, to keep its pole well above the loop's unity gain
xm3 oa oa vss vss sg13_lv_nmos w=16u l=1u ng=4
* 15.2 um: its drain (pg) sits 0.25 to 0.3 V above oa; the width evens the two currents, so A2's
* systematic offset is 2.4 to 5 mV
xm4 pg oa vss vss sg13_lv_nmos w=15.2u l=1u ng=4
* tail-node low-pass into A2, about 1 kohm and 1.8 pF: keeps the tank's 2f off A2's input;
* a small R, so the current of xrp shifts tf by little
xrf tail tf vss rppd w=1u l=3.6u
xcft tf vss cap_cmim w=35u l=35u
* ---- replica and tail: equal L and finger width, ratio 66, at the same drain voltage
* replica, I_ref
xmr r pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
* tail, 66 x I_ref (3.2 mA at tt); wide enough to carry it at 0.06 V of V_DS (slow, vn 0.46 V)
xmt tail pg vdd vdd sg13_lv_pmos w=1056u l=0.5u ng=132
* 1.35 pF on pg: with the tail's gate, the loop's dominant pole; shorts the tank's 2f on pg
xcpg pg vdd cap_cmim w=30u l=30u
* 5 kohm from r to tf: sets the loop's gain at r (unity gain 29 to 53 MHz, 58 to 71 deg)
xrp r tf vss rppd w=1u l=19u
* tail decoupling, 4 pF: the tail's 2f swing off the tail device, whose drain capacitance and
* conductance move with its V_DS and so with the centre tap's level
xct1 tail vss cap_cmim w=36.5u l=36.5u
xct2 tail vss cap_cmim w=36.5u l=36.5u
* ---- cross-coupled pair: bulk on the tail (own n-well), no body effect
* L = 0.13 um: at 1.6 mA a side, 4.7 uA/um puts it nearer weak inversion, gm/Id 13.3 against 7.8 at
* 192 / 0.26 um, for less gate capacitance a um; 336 um takes the fixed MIM's place in the tank while
* oscillating, so the bands stay put; gate area near 192 / 0.26 um's (matching, flicker); 6 um fingers
xm1 tank_p tank_n tail tail sg13_lv_pmos w=336u l=0.13u ng=56
xm2 tank_n tank_p tail tail sg13_lv_pmos w=336u l=0.13u ng=56
* decoupling at ct, 2 pF: shorts the tank's 2f common mode; the centre-tap buffer's load
xcd1 ct vss cap_cmim w=25.8u l=25.8u
xcd2 ct vss cap_cmim w=25.8u l=25.8u
cwp tank_p vss 5f $ wire estimate
cwn tank_n vss 5f $ wire estimate
cwt tail vss 10f $ wire estimate
cwg pg vss 5f $ wire estimate
cwr r vss 2f $ wire estimate
.ends vco
