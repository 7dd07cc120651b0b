* outbuf: two-stage CML buffer from the tank (AC-coupled) into the ADC's clock input.
.subckt outbuf in_p in_n out_p out_n ibias vdd vss
* bias diode for the 24 uA of ibias: two 2.5 um fingers, 4.8 uA/um, so the tails that repeat its
* finger run near weak inversion and stay saturated at about 0.15 V of V_DS
xmb ibias ibias vss vss sg13_lv_nmos w=5u l=0.26u ng=2
* input common mode: rhigh divider, 0.79 x vdd, about 8 uA: keeps the first tail's drain
* near 0.2 V at the slow corner
xrt vdd vcm vss rhigh w=0.5u l=7u
xrb vcm vss vss rhigh w=0.5u l=27u
* vcm decoupling, 150 fF: the tank's 2f common mode and bias noise off the gates
xcd vcm vss cap_cmim w=10u l=10u
* input coupling, 96 fF against the pair's gate: the gate keeps about 85 % of the tank swing
xcip in_p g1p cap_cmim w=8u l=8u
xcin in_n g1n cap_cmim w=8u l=8u
* gate bias, about 24 kohm: corner near 60 MHz
xrbp g1p vcm vss rhigh w=0.5u l=8u
xrbn g1n vcm vss rhigh w=0.5u l=8u
* stage 1 pair: steers its 2.4 mA from 0.2 V a side (the slow corner's smallest tank swing)
xm1 o1n g1p t1 vss sg13_lv_nmos w=24u l=0.13u ng=12
xm2 o1p g1n t1 vss sg13_lv_nmos w=24u l=0.13u ng=12
* stage 1 tail: 200 fingers of the diode's, 2.4 mA
xmt1 t1 ibias vss vss sg13_lv_nmos w=500u l=0.26u ng=200
* stage 1 loads, about 210 ohm: 0.5 V of differential swing steers stage 2 fully, and the
* common-mode drop stays at 0.25 V, so stage 2's tail keeps its headroom; 210 ohm with stage
* 2's gates (about 150 fF) is a pole near 5 GHz
xrl1 vdd o1p vss rppd w=2u l=1.5u
xrl2 vdd o1n vss rppd w=2u l=1.5u
* stage 2 pair: 80 um for a V_GS low enough to leave its tail 0.2 V at the slow corner
xm3 out_n o1p t2 vss sg13_lv_nmos w=80u l=0.13u ng=40
xm4 out_p o1n t2 vss sg13_lv_nmos w=80u l=0.13u ng=40
* stage 2 tail: 650 fingers of the diode's, 7.8 mA: 300 mV of differential peak at 6 GHz into
* adcload after the output pole (100 ohm with the ADC's 1 kohm a side, about 280 fF)
xmt2 t2 ibias vss vss sg13_lv_nmos w=1625u l=0.26u ng=650
* loads: rppd, about 100 ohm
xrl3 vdd out_p vss rppd w=6u l=2.15u
xrl4 vdd out_n vss rppd w=6u l=2.15u
* wire estimate: stage 1 outputs to the 80 um pair, the outputs to the cell's edge (adcload
* holds the run to the ADC), and the two tails
cw1 o1p vss 3f
cw2 o1n vss 3f
cw3 out_p vss 5f
cw4 out_n vss 5f
cw5 t1 vss 3f
cw6 t2 vss 10f
.ends outbuf
