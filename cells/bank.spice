* bank: 3-bit switched MIM capacitor bank across the tank; code b = 4 b2 + 2 b1 + b0
.subckt bank tank_p tank_n b0 b1 b2 vdd vss
* inverted bits, for the pull of an off switch's nodes to vdd (small: static)
xi0p b0b b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi0n b0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1p b1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n b1b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p b2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n b2b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 0: one unit; MIM 5.4 x 5.4 um (44 fF a side): with the staggered varactor's C, bands 3 and 4
* stay on 6.0 GHz and the step stays under the span between the thresholds
xc0p tank_p x0p cap_cmim w=5.4u l=5.4u
xc0n tank_n x0n cap_cmim w=5.4u l=5.4u
* switch W = 20 um, L = 0.13 um: about 34 ohm on (V_GS = vdd); the LSB's series loss, Q about 35 at 6 GHz
xs0 x0p b0 x0n vss sg13_lv_nmos w=20u l=0.13u ng=4
* 21 kohm rhigh from each node to the inverted bit: vss when on (V_GS = vdd), vdd when off
* (V_GS = -vdd, so the tank's swing at the node cannot turn an off switch on)
xr0p x0p b0b vss rhigh w=0.5u l=7u
xr0n x0n b0b vss rhigh w=0.5u l=7u
* bit 1: two units, switch x2
xc1pa tank_p x1p cap_cmim w=5.4u l=5.4u
xc1pb tank_p x1p cap_cmim w=5.4u l=5.4u
xc1na tank_n x1n cap_cmim w=5.4u l=5.4u
xc1nb tank_n x1n cap_cmim w=5.4u l=5.4u
xs1 x1p b1 x1n vss sg13_lv_nmos w=40u l=0.13u ng=8
xr1p x1p b1b vss rhigh w=0.5u l=7u
xr1n x1n b1b vss rhigh w=0.5u l=7u
* bit 2: four units, switch x4
xc2pa tank_p x2p cap_cmim w=5.4u l=5.4u
xc2pb tank_p x2p cap_cmim w=5.4u l=5.4u
xc2pc tank_p x2p cap_cmim w=5.4u l=5.4u
xc2pd tank_p x2p cap_cmim w=5.4u l=5.4u
xc2na tank_n x2n cap_cmim w=5.4u l=5.4u
xc2nb tank_n x2n cap_cmim w=5.4u l=5.4u
xc2nc tank_n x2n cap_cmim w=5.4u l=5.4u
xc2nd tank_n x2n cap_cmim w=5.4u l=5.4u
xs2 x2p b2 x2n vss sg13_lv_nmos w=80u l=0.13u ng=16
xr2p x2p b2b vss rhigh w=0.5u l=7u
xr2n x2n b2b vss rhigh w=0.5u l=7u
cw0p x0p vss 2f $ wire estimate
cw0n x0n vss 2f $ wire estimate
cw1p x1p vss 3f $ wire estimate
cw1n x1n vss 3f $ wire estimate
cw2p x2p vss 5f $ wire estimate
cw2n x2n vss 5f $ wire estimate
.ends bank
