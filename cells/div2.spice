* div2: CML master-slave divide-by-2, AC-coupled from the tank, tail-less latches.
.subckt div2 in_p in_n out_p out_n ibias vdd vss
* bias diode for the 20 uA of ibias; its voltage is the clock common mode: ratio 16 to a
* 20 um clock device, about 0.32 mA each at rest, more with the tank's swing: enough latch
* gain that the balanced state is left at 5.5 GHz (fast-hot) and speed for 7.3 GHz (slow-cold)
xmb ibias ibias vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1
* clock common-mode decoupling, 150 fF: keeps the tank's 2f common mode off it
xccm ibias vss cap_cmim w=10u l=10u
* input coupling, 96 fF: about 3x the clock gate, which keeps about 75 % of the tank swing
xcip in_p ckp cap_cmim w=8u l=8u
xcin in_n ckn cap_cmim w=8u l=8u
* clock bias resistors, about 24 kohm: corner near 50 MHz with the gate's 126 fF
xrbp ckp ibias vss rhigh w=0.5u l=8u
xrbn ckn ibias vss rhigh w=0.5u l=8u
* master latch: tracks while ckp is high, holds while ckn is high
* clock devices: no tail under them, sources on vss (no headroom for a tail at 1.14 V); 20 um
* steer enough of the current from 0.15 V a side that the latches leave the balanced state
* at 5.5 GHz and the slow corner (12 um stayed balanced there)
xm1 am ckp vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xm2 bm ckn vss vss sg13_lv_nmos w=20u l=0.13u ng=10
* sense pair: fully steered by the slave's swing
xm3 mn out_n am vss sg13_lv_nmos w=6u l=0.13u ng=3
xm4 mp out_p am vss sg13_lv_nmos w=6u l=0.13u ng=3
* cross-coupled pair: regenerates in the hold phase
xm5 mn mp bm vss sg13_lv_nmos w=6u l=0.13u ng=3
xm6 mp mn bm vss sg13_lv_nmos w=6u l=0.13u ng=3
* loads, about 1.0 kohm: gain for the latches to toggle from 0.15 V a side at the slow corners;
* with about 30 fF a node, 30 ps, under half the 68 ps half period at 7.3 GHz
xrl1 vdd mp vss rppd w=2u l=7.5u
xrl2 vdd mn vss rppd w=2u l=7.5u
* slave latch: tracks while ckn is high, holds while ckp is high; its nodes are the outputs
xm7 as ckn vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xm8 bs ckp vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xm9 out_n mp as vss sg13_lv_nmos w=6u l=0.13u ng=3
xm10 out_p mn as vss sg13_lv_nmos w=6u l=0.13u ng=3
xm11 out_n out_p bs vss sg13_lv_nmos w=6u l=0.13u ng=3
xm12 out_p out_n bs vss sg13_lv_nmos w=6u l=0.13u ng=3
* loads as in the master
xrl3 vdd out_p vss rppd w=2u l=7.5u
xrl4 vdd out_n vss rppd w=2u l=7.5u
* wire estimate: master-slave cross wiring and the clock gates
cw1 mp vss 2f
cw2 mn vss 2f
cw3 ckp vss 2f
cw4 ckn vss 2f
cw5 out_p vss 2f
cw6 out_n vss 2f
.ends div2
