* vco: the oscillator core (Tias architecture, sections 2, 4, 5). PMOS cross-coupled pair
* on a PMOS tail; the tank (coil, varactors, bank) is outside this cell. The core's current
* flows vdd -> tail -> pair -> coil -> ct -> the centre-tap buffer's output NMOS -> vss.
* Bias: the 20 uA entering ibias is sunk by the NMOS diode mnd, mirrored x5 by mnm into
* the PMOS reference diode mpr (100 uA), which the tail mirrors x36: 3.6 mA at the DC operating
* point, about 3.9 mA while oscillating at tt (the tail's V_DS swings at 2f). 4.0 mA would put
* the tank deeper into the voltage limit (0.78 V differential peak at 3.9 mA; the ideal
* current-limited swing at 4 mA, 0.96 V, would take the tank nodes 0.2 V below vss at vn = 0.15 V).
.subckt vco tank_p tank_n ct ibias vdd vss
* NMOS diode for the 20 uA of ibias: W = 4 um, L = 1 um (long for matching; about 5 uA/um)
xmnd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* mirror x5: 100 uA into the PMOS reference
xmnm pr ibias vss vss sg13_lv_nmos w=20u l=1u ng=5
* PMOS reference diode: W = 20 um, L = 0.5 um, 100 uA (5 uA/um, |V_GS| about 0.62 V)
xmpr pr pr vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
* low-pass from the reference to the tail's gate pg: rhigh about 2 kohm (1 x 1.4 um) and 1 pF
* MIM to vdd (with the tail's own 4.8 pF of gate capacitance, a corner near 14 MHz, a time
* constant near 12 ns). The tank's 2f at the tail couples to the gate through C_gd; without
* the resistor the reference diode rectified that ripple and the tail current crept down
* 3 % over 15 ns (doc failures, vco-tail-ripple). The first cut's 10 kohm (58 ns) left the
* tail, and so the frequency, drifting 9 MHz for 100 ns after the tank started, longer than
* the loop bench's open-loop settle (doc failures, vco-tail-settling).
xrf pr pg vss rhigh w=1u l=1.4u
xcf pg vdd cap_cmim w=25.8u l=25.8u
* tail: x36 of the reference; L = 0.5 um for output resistance; W = 720 um keeps the density
* at 5 uA/um so V_DSsat is about 0.2 V, within the 0.27-0.5 V that the tail gets at tt
* (vdd - centre tap - pair V_GS, vn 0.46..0.15 V)
xmt tail pg vdd vdd sg13_lv_pmos w=720u l=0.5u ng=72
* cross-coupled pair: W = 192 um (32 fingers of 6 um), L = 0.26 um; 1.8 mA each at balance,
* about 9 uA/um, gm 13.2 mS each at tt (operating point; gm/ID 7.4), 2.5x the 5.3 mS that the
* tank's 377 ohm needs; wider would add tank capacitance (about 2.5 fF/um a side). Bulk on the tail (own n-well): no body effect, |VT| lower by about 60 mV,
* which keeps the tail's headroom at the slow-cold crossing (architecture section 4).
xm1 tank_p tank_n tail tail sg13_lv_pmos w=192u l=0.26u ng=32
xm2 tank_n tank_p tail tail sg13_lv_pmos w=192u l=0.26u ng=32
* decoupling at ct: 2 pF (two 1 pF MIM, 25.8 x 25.8 um) shorts the tank's 2f common mode;
* it is also the load capacitance of the centre-tap buffer's output stage
xcd1 ct vss cap_cmim w=25.8u l=25.8u
xcd2 ct vss cap_cmim w=25.8u l=25.8u
* fixed tank capacitance, 66 fF a side (MIM 6.63 x 6.63 um): centres the band plan on 6.0 GHz at
* vd = 0.40 V between bands 3 and 4 at tt with the real div2 and outbuf loads (a small share
* of the tank, so its +-10 % moves the frequency by only +-0.2 %)
xcfp tank_p vss cap_cmim w=6.63u l=6.63u
xcfn tank_n vss cap_cmim w=6.63u l=6.63u
* wire estimate: tank nodes to the pair and bank, 5 fF each
cwp tank_p vss 5f
cwn tank_n vss 5f
.ends vco
