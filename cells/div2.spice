* div2: CML master-slave divide-by-2 for Tias (Tias architecture, section 2).
* Input: the tank (5.5..6.9 GHz, +-0.4..0.6 V a side around 0.2..0.45 V), AC-coupled here
* to a self-generated clock common mode. Output: 2.75..3.45 GHz CML into div15.
* Sizes from quick ngspice sweeps of the kit devices (tools/tables/ not yet available):
* NMOS 0.13 um at VDS 0.5 V gives about 17 uA/um at VGS 0.6 V and 135 uA/um at 0.9 V (tt);
* rppd is about 260 ohm/sq plus about 35 ohm um per head; rhigh about 1.36 kohm/sq.
* No tail device: a three-high stack (load, latch pair, clock pair, tail) left the clock
* pair without headroom at 1.14 V (see the failure note on div2's tail). The clock pair's
* sources sit on vss and its gates are biased at the mirror diode's voltage, so its
* current is mirrored from the 20 uA at rest and rises with the tank swing (about 1.5 mA
* in all at tt with 0.5 V a side).
.subckt div2 in_p in_n out_p out_n ibias vdd vss
* --- bias: the 20 uA into ibias sinks into the diode xmb; its voltage is the clock
* common mode. 1 um / 0.13 um: ratio 12 to a 12 um clock device at rest. With the first
* cut's 2 um diode (ratio 6) the divider stopped in the whole loop at the slow corner,
* where the tank gives only about 0.36 V a side (doc/failures/div2-slow-drive.md); 1 um
* lifts the clock common mode about 60 mV and divides from 0.33 V a side at slow.
xmb ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* decoupling of the clock common mode: 150 fF keeps the tank's 2f common mode off it
xccm ibias vss cap_cmim w=10u l=10u
* --- input AC coupling: 8 x 8 um cap_cmim = 96 fF, about 5x the clock gate's 18 fF,
* so the gate keeps about 85 % of the tank swing; about 28 fF a side loads the tank
xcip in_p ckp cap_cmim w=8u l=8u
xcin in_n ckn cap_cmim w=8u l=8u
* bias resistors to the clock common mode: rhigh 0.5 x 8 um, about 24 kohm: the corner
* with the 114 fF at the gate is about 60 MHz, far below 5.5 GHz
xrbp ckp ibias vss rhigh w=0.5u l=8u
xrbn ckn ibias vss rhigh w=0.5u l=8u
* --- master latch: tracks while ckp is high (mp follows out_n), holds while ckn is high.
* clock devices 12 um (6 fingers of 2 um): each carries up to about 1.2 mA at the
* swing's crest (about 100 uA/um at VGS 0.9 V), so the latch pair steers a full 0.6 mA
xm1 am ckp vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2 bm ckn vss vss sg13_lv_nmos w=12u l=0.13u ng=6
* sense pair 6 um: fully steered by the slave's 0.4..0.6 V single-ended swing
xm3 mn out_n am vss sg13_lv_nmos w=6u l=0.13u ng=3
xm4 mp out_p am vss sg13_lv_nmos w=6u l=0.13u ng=3
* cross-coupled pair 6 um: regenerative gain gm x R about 2 at 0.3 mA a side
xm5 mn mp bm vss sg13_lv_nmos w=6u l=0.13u ng=3
xm6 mp mn bm vss sg13_lv_nmos w=6u l=0.13u ng=3
* loads: rppd 2 x 4.8 um, about 660 ohm: 0.4..0.6 V single-ended swing; with about 30 fF
* a node the time constant is 20 ps, a third of the 72 ps half period at 6.9 GHz
xrl1 vdd mp vss rppd w=2u l=4.8u
xrl2 vdd mn vss rppd w=2u l=4.8u
* --- slave latch: tracks while ckn is high (out_p follows mp), holds while ckp is high;
* its nodes are the cell's outputs
xm7 as ckn vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xm8 bs ckp vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xm9 out_n mp as vss sg13_lv_nmos w=6u l=0.13u ng=3
xm10 out_p mn as vss sg13_lv_nmos w=6u l=0.13u ng=3
xm11 out_n out_p bs vss sg13_lv_nmos w=6u l=0.13u ng=3
xm12 out_p out_n bs vss sg13_lv_nmos w=6u l=0.13u ng=3
* loads as in the master
xrl3 vdd out_p vss rppd w=2u l=4.8u
xrl4 vdd out_n vss rppd w=2u l=4.8u
* cw1..cw4: wire estimate, 2 fF each on the master-slave cross wiring and the clock gates
cw1 mp vss 2f
cw2 mn vss 2f
cw3 ckp vss 2f
cw4 ckn vss 2f
.ends div2
