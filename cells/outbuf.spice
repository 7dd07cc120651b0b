* outbuf: two-stage CML buffer from the tank to the ADC clock input (Tias architecture,
* section 2). Input: the tank, 5.85..6.15 GHz, +-0.4..0.6 V a side, AC-coupled here.
* Output: out_p/out_n into adcload (200 fF a side, 2 kohm differential).
* Sizes from quick ngspice sweeps of the kit devices (tools/tables/ not yet available):
* NMOS 0.13 um carries about 100 uA/um at VGS 0.8 V (tt, 27 C); rppd is about
* 260 ohm/sq plus about 35 ohm um per head; rhigh about 1.36 kohm/sq.
.subckt outbuf in_p in_n out_p out_n ibias vdd vss
* --- bias: the 20 uA into ibias sinks into the diode xmb; the tails mirror it.
* diode 2.5 um / 0.26 um: L twice minimum for lower VT and better matching; the tails
* repeat its 2.5 um finger so that the ratio holds (a 1 um diode against 5 um tail
* fingers gave 20 % more current than the ratio)
xmb ibias ibias vss vss sg13_lv_nmos w=2.5u l=0.26u ng=1
* --- input common mode: rhigh divider, about 33 k over 80 k (10 uA), 0.71 x vdd = 0.85 V:
* the first tail's drain stays above 0.2 V (at 0.75 V it sat at 0.09 V, in triode)
xrt vdd vcm vss rhigh w=0.5u l=11u
xrb vcm vss vss rhigh w=0.5u l=27u
* vcm decoupling, 150 fF: keeps the tank's 2f common mode and the bias noise off the gates
xcd vcm vss cap_cmim w=10u l=10u
* --- AC coupling: 8 x 8 um cap_cmim = 96 fF against the pair's gate (about 11 fF): the gate
* keeps about 90 % of the tank swing; about 10 fF a side loads the tank
xcip in_p g1p cap_cmim w=8u l=8u
xcin in_n g1n cap_cmim w=8u l=8u
* gate bias: rhigh 0.5 x 8 um, about 24 kohm, with 107 fF: corner about 60 MHz
xrbp g1p vcm vss rhigh w=0.5u l=8u
xrbn g1n vcm vss rhigh w=0.5u l=8u
* --- stage 1: limiter; the tank's 0.7+ V differential peak switches it fully
* pair 8 um: 0.7 mA at VGS about 0.75 V at the crest of the gate swing
xm1 o1n g1p t1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 o1p g1n t1 vss sg13_lv_nmos w=8u l=0.13u ng=4
* tail 35 fingers of the diode's: 0.7 mA
xmt1 t1 ibias vss vss sg13_lv_nmos w=87.5u l=0.26u ng=35
* loads: rppd 2 x 4.7 um, about 630 ohm, not 100 ohm: stage 2's 30 um pair needs about
* 0.4 V a side to steer its current, which 100 ohm would give only at 4 mA here.
* 630 ohm x about 45 fF (stage-2 gates, drains, wire) = 28 ps: the stage-1 output is
* nearly sinusoidal at 6 GHz, 0.43 V a side
xrl1 vdd o1p vss rppd w=2u l=4.7u
xrl2 vdd o1n vss rppd w=2u l=4.7u
* --- stage 2: drives adcload; 100 ohm rppd loads in parallel with the ADC's 1 kohm a side
* pair 30 um: 3.6 mA at about 120 uA/um, gate near vdd; 24 um and 40 um gave no more swing
xm3 out_n o1p t2 vss sg13_lv_nmos w=30u l=0.13u ng=15
xm4 out_p o1n t2 vss sg13_lv_nmos w=30u l=0.13u ng=15
* tail 210 fingers of the diode's: about 3.6 mA, the rest of the 4.5 mA budget;
* 3.6 mA x 91 ohm = 0.33 V differential peak if fully steered, before the output pole
* (91 ohm x about 230 fF = 21 ps, 7.6 GHz)
xmt2 t2 ibias vss vss sg13_lv_nmos w=525u l=0.26u ng=210
* loads: rppd 6 x 2.15 um, about 100 ohm
xrl3 vdd out_p vss rppd w=6u l=2.15u
xrl4 vdd out_n vss rppd w=6u l=2.15u
* cw1..cw4: wire estimate, 3 fF on each stage-1 output (the run to the 30 um pair) and
* 5 fF on each output (to the cell edge; adcload holds the 50 fF run to the ADC)
cw1 o1p vss 3f
cw2 o1n vss 3f
cw3 out_p vss 5f
cw4 out_n vss 5f
.ends outbuf
