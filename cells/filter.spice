* filter: Tias loop filter, one identical section per control node (Tias architecture,
* sections 2 and 6; design review R7). Per node: R = 6.8 kohm rppd in series with
* C1 = 36 pF to vss, C2 = 2.4 pF to vss at the node.
* R is rppd w = 2 um, the width of the pump's 3.0 kohm reference resistor, so Icp x R
* tracks vdd alone (review R5). rppd at tt: 34 ohm of heads + 129.2 ohm/um (devsim run);
* l = 52.37 um gives 6.80 kohm. MIM: 1.503 fF/um2 at tt (devsim run).
* Preset: preset high ties vp to vps (0.70 V) and vn to vns (0.30 V) through NMOS
* switches: at vdd 1.14 V the vp switch still has VGS >= 0.44 V with a long-channel VT
* about 0.25 V (L = 0.5 um), enough for a preset that the ladder's own impedance makes slow
* anyway; so no PMOS half and no vdd port. fallback high holds vn at vss.
.subckt filter vp vn preset fallback vps vns vss
* ---- vp section
* R 6.8 kohm: rppd w = 2 um, l = 52.37 um
xrp vp c1p vss rppd w=2u l=52.37u
* C1 36 pF: five MIM of 69.2 x 69.2 um (7.2 pF each, within the 75 um limit)
xc1p1 c1p vss cap_cmim w=69.2u l=69.2u
xc1p2 c1p vss cap_cmim w=69.2u l=69.2u
xc1p3 c1p vss cap_cmim w=69.2u l=69.2u
xc1p4 c1p vss cap_cmim w=69.2u l=69.2u
xc1p5 c1p vss cap_cmim w=69.2u l=69.2u
* C2 2.4 pF: one MIM of 40 x 40 um
xc2p vp vss cap_cmim w=40u l=40u
* preset switch vp-vps: W = 10 um, L = 0.5 um (lower VT than minimum length); on
* resistance about 1-3 kohm at VGS 0.44-0.56 V, small beside the ladder tap's impedance
xswp vp preset vps vss sg13_lv_nmos w=10u l=0.5u ng=2
* ---- vn section
xrn vn c1n vss rppd w=2u l=52.37u
xc1n1 c1n vss cap_cmim w=69.2u l=69.2u
xc1n2 c1n vss cap_cmim w=69.2u l=69.2u
xc1n3 c1n vss cap_cmim w=69.2u l=69.2u
xc1n4 c1n vss cap_cmim w=69.2u l=69.2u
xc1n5 c1n vss cap_cmim w=69.2u l=69.2u
xc2n vn vss cap_cmim w=40u l=40u
* preset switch vn-vns: W = 10 um, L = 0.5 um (VGS >= 0.84 V here)
xswn vn preset vns vss sg13_lv_nmos w=10u l=0.5u ng=2
* fallback switch vn-vss: W = 10 um, L = 0.13 um: about 100 ohm, holds vn at vss against
* the pump's 96 uA worst case (dn + window) with under 10 mV; C1 discharges through R
xswf vn fallback vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* wire estimate: 20 fF on each node (long runs from the pump to the capacitor array)
cwp vp vss 20f
cwn vn vss 20f
.ends filter
