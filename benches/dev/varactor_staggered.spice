* Candidate varactor (not in cells/): three segments with staggered C(vd) steps; its sinks cost cmrr
.subckt varactor g_p g_n vp vdd vss
* R_ct: rppd, about 1 kohm; with C_f and the varactors at w, a corner near 90 MHz
xrct vp w vss rppd w=1u l=3.6u
* C_f: 1 pF MIM; w is a virtual ground at f0, so C_f carries only the tank's 2f common mode
xcf w vss cap_cmim w=25.8u l=25.8u
* each segment: PMOS in its own n-well, S, D and well on w; V_GB = gate - vp, C rises as vd rises
* segment A: gates on the tank (gate DC = vn), step near vd = |VT|
xvap w g_p w w sg13_lv_pmos w=20u l=0.26u ng=4
xvan w g_n w w sg13_lv_pmos w=20u l=0.26u ng=4
* segments L and H: gates AC-coupled from the tank, gate DC = vn -/+ 0.25 V (I x R_g), steps
* 0.25 V lower / higher in vd; the offsets are ratios of rhigh and (vdd - V_GS) at the
* diode's zero-temperature-coefficient density, so they hold from -40 to 125 C
* (a larger positive offset is not used: above V_GB = +0.35 V the PMOS accumulates and C rises again)
xvlp w gl_p w w sg13_lv_pmos w=45u l=0.26u ng=9
xvln w gl_n w w sg13_lv_pmos w=45u l=0.26u ng=9
* C_c about 6 x the segment's largest C (0.89 pF), so the gate keeps most of the swing
xclp g_p gl_p cap_cmim w=24.4u l=24.4u
xcln g_n gl_n cap_cmim w=24.4u l=24.4u
* R_g 13 kohm (H: 10 kohm): the gate's DC follows vd with a 12 ns (8 ns) time constant
xrlp g_p gl_p vss rhigh w=0.5u l=4.3u
xrln g_n gl_n vss rhigh w=0.5u l=4.3u
xvhp w gh_p w w sg13_lv_pmos w=34u l=0.26u ng=7
xvhn w gh_n w w sg13_lv_pmos w=34u l=0.26u ng=7
* C_c 0.67 pF
xchp g_p gh_p cap_cmim w=21.2u l=21.2u
xchn g_n gh_n cap_cmim w=21.2u l=21.2u
xrhp g_p gh_p vss rhigh w=0.5u l=3.3u
xrhn g_n gh_n vss rhigh w=0.5u l=3.3u
* reference: rhigh R_ref about 152 kohm into an NMOS diode, 5 uA (1 uA a 0.5 um / 4 um finger,
* the NMOS's zero-temperature-coefficient density)
xrref vdd nr vss rhigh w=0.5u l=51.4u
xmnr nr nr vss vss sg13_lv_nmos w=2.5u l=4u ng=5
* L's sinks, x5: 25 uA through R_g
xmlp gl_p nr vss vss sg13_lv_nmos w=12.5u l=4u ng=25
xmln gl_n nr vss vss sg13_lv_nmos w=12.5u l=4u ng=25
* H's sources, x5 from a PMOS diode fed by one x1 leg; L = 2 um, 0.4 V of headroom at the slow corner
xmnd pd nr vss vss sg13_lv_nmos w=2.5u l=4u ng=5
xmpd pd pd vdd vdd sg13_lv_pmos w=5u l=2u ng=1
xmhp gh_p pd vdd vdd sg13_lv_pmos w=25u l=2u ng=5
xmhn gh_n pd vdd vdd sg13_lv_pmos w=25u l=2u ng=5
* the mirror gates are quiet nodes
xcnr nr vss cap_cmim w=8u l=8u
xcpd pd vdd cap_cmim w=8u l=8u
cww w vss 10f $ wire estimate
cwlp gl_p vss 3f $ wire estimate
cwln gl_n vss 3f $ wire estimate
cwhp gh_p vss 3f $ wire estimate
cwhn gh_n vss 3f $ wire estimate
.ends varactor
