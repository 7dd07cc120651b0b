* varactor: one side of the tank's tuning capacitance (Tias architecture, sections 1, 2, 5).
* PMOS in its own n-well: gate on the tank (g), source, drain and well on node w,
* which vp reaches through R_ct, with C_f from w to vss (a low-pass at about 110 MHz,
* matched to the centre-tap buffer's closed-loop bandwidth, so both control paths
* have their corner well above the loop's 2.6 MHz crossover and the tank's 2f common
* mode stays off the filter node). V_GB = V(g) - V(w) = vn - vp = -vd: the channel
* inverts and the capacitance rises as vd rises, so the frequency falls.
* Two lengths in parallel: the short device (0.26 um) turns on about 40 mV later
* (higher |VT|) than the 0.5 um one, which spreads and centres the C(vd) step;
* the tank swing (about 0.35 V a side) spreads it further, so that the tuning is
* close to linear between the thresholds vd = 0.19 and 0.61 V.
* Lengths kept short for Q: the channel's distributed resistance (not in the
* quasi-static model) gives a hand-estimated Q of about 9 at 0.26 um and 2.5 at
* 0.5 um in inversion at 6 GHz, so most of the width is at 0.26 um.
.subckt varactor g vp vss
* R_ct = 450 ohm (rppd 2 x 3.2 um: 415 ohm of body and the heads); with C_f and the well's
* capacitance, about 3.1 pF, the corner is about 115 MHz
xrct vp w vss rppd w=2u l=3.2u
* C_f = 3.0 pF: two 1.5 pF MIM plates (31.6 x 31.6 um at 1.5 fF/um2); 3 pF against the
* varactor's 0.3-0.5 pF keeps the series loss of tuning range near 10 %
xcf1 w vss cap_cmim w=31.6u l=31.6u
xcf2 w vss cap_cmim w=31.6u l=31.6u
* short varactor: W = 66 um (11 fingers of 6 um), L = 0.26 um: Cmax - Cmin about 125 fF
* (small-signal C-V sweep: 13 to 32 fF per 10 um); sized with xvb for a band span of about
* 1.85 band steps between the thresholds at tt (Kvco about 490 MHz/V at 6 GHz)
xva w g w w sg13_lv_pmos w=66u l=0.26u ng=11
* long varactor: W = 14 um (2 fingers of 7 um), L = 0.5 um: Cmax - Cmin about 60 fF
* (19 to 62 fF per 10 um)
xvb w g w w sg13_lv_pmos w=14u l=0.5u ng=2
.ends varactor
