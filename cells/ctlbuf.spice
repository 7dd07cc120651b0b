* ctlbuf: the centre-tap buffer (Tias architecture, sections 2 and 4; design review D1).
* Two-stage Miller op-amp in unity-gain feedback: the centre tap ct follows vn.
* Stage 1: PMOS input pair (vn on mi1, feedback ct on mi2) with an NMOS mirror load;
* stage 2: the NMOS mo whose drain IS the coil's centre tap; the oscillator core is its
* load and it sinks the core's whole current. Miller compensation Ra-Ca from o1 to ct.
* en low: the stage-1 tail is cut, o1 is pulled to vdd, so mo is fully on and holds ct
* at vss (fallback mode, architecture section 3).
* Sign: ct up -> less current in mi2 -> less in the mirror -> o1 up -> mo sinks more -> ct down.
.subckt ctlbuf vn ct en ibias vdd vss
* bias: NMOS diode for the 20 uA of ibias, W = 4 um, L = 1 um
xmnd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* x2 mirror: 40 uA into the PMOS reference, through the enable switch mne
xmnm nb ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
* enable switch in the reference branch: W = 2 um, L = 0.13 um (a few mV drop)
xmne pb en nb vss sg13_lv_nmos w=2u l=0.13u ng=1
* PMOS reference diode, 40 uA: W = 8 um, L = 0.5 um (5 uA/um)
xmpr pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* en low: pull pb to vdd so the tail is off (W = 1 um, L = 0.13 um)
xmpo pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* stage-1 tail: x4, 160 uA
xmpt s1 pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
* input pair: W = 80 um, L = 1 um, 80 uA each (1 uA/um, gm/ID about 14, gm about 1.1 mS);
* L = 1 um for the first stage's gain (0.5 um gave only about 20, and a few mV of systematic
* offset); bulk on s1 (own n-well) for a lower |VT|: the input range reaches vn = 0.15 V with
* the mirror load's drains at about 0.45 V and keeps the tail in saturation up to vn = 0.46 V
xmi1 o1 vn s1 s1 sg13_lv_pmos w=80u l=1u ng=8
xmi2 dd ct s1 s1 sg13_lv_pmos w=80u l=1u ng=8
* NMOS mirror load: W = 24 um, L = 2 um (long for output resistance and matching); the width
* puts its V_GS (about 0.46 V at 80 uA) near the output device's at 4 mA, so o1 sits where the
* mirror balances and the systematic offset stays near 1 mV
xml1 dd dd vss vss sg13_lv_nmos w=24u l=2u ng=4
xml2 o1 dd vss vss sg13_lv_nmos w=24u l=2u ng=4
* en low: pull o1 to vdd, mo fully on, ct at vss (W = 4 um, L = 0.13 um)
xmpd o1 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* output stage: W = 720 um (72 fingers of 10 um), L = 0.5 um; 4 mA at about 5.5 uA/um,
* V_GS about 0.45 V, saturated down to V_DS = 0.15 V (the vn floor); gm about 50 mS.
* L = 0.5 um for output resistance: at 0.26 um its g_ds (2.8 mS) with the tail's (1.9 mS)
* held the second stage's gain to 9 and the loop gain to 47 dB at vn = 0.30 V.
* With en low it is fully on: about 3 ohm, ct about 12 mV above vss with the core's current (tt).
xmo ct o1 vss vss sg13_lv_nmos w=720u l=0.5u ng=72
* Miller compensation: Ca = 0.6 pF (MIM 20 x 20 um) sets the unity-gain bandwidth gm1 / Ca:
* 76-96 MHz at tt, 41-62 MHz at slow, 110-124 MHz at fast, phase margin 55-73 deg (ctlbuf
* bench). 2 pF gave 41-52 MHz at tt; 0.75 pF left 37.6 MHz at slow with vn = 0.15 V.
* Ra = 100 ohm (rppd) moves the right-half-plane zero gm_o / Ca into the left half plane
* (Ra > 1/gm_o = 17 ohm)
xca1 o1 ma cap_cmim w=20u l=20u
xra ma ct vss rppd w=4u l=1.3u
.ends ctlbuf
