* bank: 3-bit binary switched MIM capacitor bank across the tank (Tias architecture,
* sections 2 and 5). Code b = 4 b2 + 2 b1 + b0 counts switched-in LSBs; the frequency
* falls as b rises. Each LSB unit: a MIM plate from each tank node to its own node
* (xp, xn) and an NMOS switch between xp and xn (differential: the switch's
* resistance sits at the virtual ground). A 21 kohm rhigh from each of xp, xn holds
* their DC at vss, so an on switch sees V_GS = vdd; an off switch sees the tank's
* swing divided by the plate-to-junction ratio (about 0.25 V peak), below its VT.
* Bit k repeats the LSB unit 2^k times (caps in parallel, switch width x 2^k) so the
* steps stay binary including the switch parasitics.
* Unit: MIM 6.56 x 6.56 um (65 fF at 1.5 fF/um2); switch W = 20 um, L = 0.13 um
* (R_on about 34 ohm at V_GS = 1.2 V, own sweep: the LSB's series loss, R_on/2 with 65 fF,
* gives Q about 24 at 6 GHz; off, its junction and overlap capacitance in series with the
* plate leaves an on-off step of about 54 fF a side, the band step of about 117 MHz at 6 GHz
* measured by the osc bench at tt).
.subckt bank tank_p tank_n b0 b1 b2 vss
* bit 0: one unit
xc0p tank_p x0p cap_cmim w=6.56u l=6.56u
xc0n tank_n x0n cap_cmim w=6.56u l=6.56u
xs0 x0p b0 x0n vss sg13_lv_nmos w=20u l=0.13u ng=4
xr0p x0p vss vss rhigh w=0.5u l=7u
xr0n x0n vss vss rhigh w=0.5u l=7u
* bit 1: two units
xc1pa tank_p x1p cap_cmim w=6.56u l=6.56u
xc1pb tank_p x1p cap_cmim w=6.56u l=6.56u
xc1na tank_n x1n cap_cmim w=6.56u l=6.56u
xc1nb tank_n x1n cap_cmim w=6.56u l=6.56u
xs1 x1p b1 x1n vss sg13_lv_nmos w=40u l=0.13u ng=8
xr1p x1p vss vss rhigh w=0.5u l=7u
xr1n x1n vss vss rhigh w=0.5u l=7u
* bit 2: four units
xc2pa tank_p x2p cap_cmim w=6.56u l=6.56u
xc2pb tank_p x2p cap_cmim w=6.56u l=6.56u
xc2pc tank_p x2p cap_cmim w=6.56u l=6.56u
xc2pd tank_p x2p cap_cmim w=6.56u l=6.56u
xc2na tank_n x2n cap_cmim w=6.56u l=6.56u
xc2nb tank_n x2n cap_cmim w=6.56u l=6.56u
xc2nc tank_n x2n cap_cmim w=6.56u l=6.56u
xc2nd tank_n x2n cap_cmim w=6.56u l=6.56u
xs2 x2p b2 x2n vss sg13_lv_nmos w=80u l=0.13u ng=16
xr2p x2p vss vss rhigh w=0.5u l=7u
xr2n x2n vss vss rhigh w=0.5u l=7u
.ends bank
