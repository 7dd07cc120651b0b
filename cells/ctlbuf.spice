* ctlbuf: two-stage Miller buffer; its output NMOS is the coil's centre tap ct, which follows vn.
.subckt ctlbuf vn ct en ibias vdd vss
* input low-pass, 2 kohm and 0.5 pF (corner 160 MHz): keeps the pair's kick-back at 2f off vn
xri vn g1 vss rppd w=1u l=7.5u
xci g1 vss cap_cmim w=18u l=18u
* bias diode for the 20 uA of ibias; L = 1 um for matching
xmnd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* x2 mirror: 40 uA into the PMOS reference
xmnm nb ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
* enable switch in the reference branch: a few mV drop at 40 uA
xmne pb en nb vss sg13_lv_nmos w=2u l=0.13u ng=1
* PMOS reference diode, 40 uA at 5 uA/um
xmpr pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* en low: pb to vdd, tail off
xmpo pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* stage-1 tail, x4 of the reference: 160 uA
xmpt s1 pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
* input pair, 80 uA each at 1 uA/um: L = 1 um for the first stage's gain; bulk on s1 for a
* lower |VT|, so the input range reaches vn = 0.15 V and the tail stays saturated to 0.46 V
xmi1 o1 g1 s1 s1 sg13_lv_pmos w=80u l=1u ng=8
xmi2 dd ct s1 s1 sg13_lv_pmos w=80u l=1u ng=8
* mirror load: L = 2 um for output resistance and matching; 44 um puts its V_GS near the
* output NMOS's at 4 mA over the bias current's spread, so the systematic offset stays small
xml1 dd dd vss vss sg13_lv_nmos w=44u l=2u ng=4
xml2 o1 dd vss vss sg13_lv_nmos w=44u l=2u ng=4
* en low: o1 to vdd, the output NMOS fully on, ct at vss
xmpd o1 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* output NMOS, drain = ct, sinks the core's whole current: 720 um at 4.4 mA is 6 uA/um, close
* to saturation at V_DS = 0.15 V (the vn floor) at every corner; L = 0.36 um halves the gate
* capacitance of 0.5 um (second pole) and still gives 35 dB or more of loop gain there
xmo ct o1 vss vss sg13_lv_nmos w=720u l=0.36u ng=72
* Miller compensation: Ca = 0.73 pF sets the unity-gain bandwidth (gm1 / Ca); Ra = 3.4 kohm
* puts the zero near 64 MHz in the left half plane, near the unity gain: its lead holds the
* phase margin with the core's pair (336 um / 0.13 um a side) loading ct
xca1 o1 ma cap_cmim w=22u l=22u
xra ma ct vss rppd w=4u l=52.2u
* wire estimate: o1 to the output NMOS's 72 fingers, and the input and feedback runs
cw1 o1 vss 10f
cw2 g1 vss 3f
cw3 dd vss 2f
.ends ctlbuf
