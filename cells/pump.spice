* pump: differential charge pump, Icp = vicp / R_ref = 80 uA, current-steered, 4-bit up trim.
.subckt pump up upb dn dnb vp vn trim0 trim1 trim2 trim3 en fallback cm_up cm_dn ibias vicp vdd vss
* up sources into vn and sinks from vp; dn sources into vp and sinks from vn.
* ---- reference op-amp bias from ibias (20 uA in)
* diode for the 20 uA in, VGS about 0.33 V
xnb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* half of xnb: 10 uA into xpbt
xnb2 pbt ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* PMOS diode, 10 uA
xpbt pbt pbt vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* op-amp tail, 10 uA (1:1 with xpbt)
xpt nt pbt vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* ---- reference op-amp: PMOS pair (its 0.24 V input is too low for NMOS)
* 5 uA each; VSG about 0.5 V keeps xo2 saturated with its output at about 0.55 V
xo1 na vicp nt vdd sg13_lv_pmos w=4u l=0.5u ng=1
xo2 no vr nt vdd sg13_lv_pmos w=4u l=0.5u ng=1
* NMOS mirror load, long for output resistance (gain about 40)
xo3 na na vss vss sg13_lv_nmos w=2u l=2u ng=1
xo4 no na vss vss sg13_lv_nmos w=2u l=2u ng=1
* 0.55 pF: dominant pole of the reference loop
xcc no vss cap_cmim w=19u l=19u
* reference NMOS carrying Icp = 80 uA, VGS about 0.3 V, leaves the op-amp output room
xmr vbp no vr vss sg13_lv_nmos w=40u l=0.5u ng=8
* R_ref 3.0 kohm: rppd of the filter's width (2 um), so Icp x R tracks vdd alone
xrr vr vss vss rppd w=2u l=22.95u
* ---- PMOS reference diode, mirrored by every PMOS source (1.2 um fingers, L = 0.5 um)
* 80 uA at VSG about 0.48 V; 4 % narrower than the 60 um dn source, for the op-amp's -3.5 % offset
xp0 vbp vbp sp0 vdd sg13_lv_pmos w=57.6u l=0.5u ng=48
* replica of the sources' series device (always on): copies their 5 mV drop
xsp0 sp0 vss vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
* 3.0 pF vbp to vdd: holds vbp against the sources' gate kicks
xcbp vbp vdd cap_cmim w=45u l=45u
* half of a 60 um source: 40 uA into the NMOS diode, for a fast vbn
xp1 nbn vbp sp1 vdd sg13_lv_pmos w=30u l=0.5u ng=24
* replica series device for xp1, half of a pump one
xsp1 sp1 vss vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4
* NMOS diode at 40 uA, half of the 20 um sinks; VGS about 0.36 V
xnd nbn nbn snr vss sg13_lv_nmos w=10u l=1u ng=4
* replica of the sinks' series device, half of a pump one
xsnr snr vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 3.0 pF vbn to vss
xcbn nbn vss cap_cmim w=45u l=45u
* ---- enable: en opens the two rails of the pump currents and the window; the reference runs always
* enb; drives xenp's gate (about 0.4 pF) in about 1 ns
xie1 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xie2 enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* PMOS rail switch: about 5 ohm, under 1 mV at the 192 uA of sources and window
xenp vdds enb vdd vdd sg13_lv_pmos w=240u l=0.13u ng=40
* NMOS rail switch: about 5 ohm
xenn vsss en vss vss sg13_lv_nmos w=100u l=0.13u ng=20
* ---- fallback: fbb = NOT fallback
xif1 fbb fallback vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xif2 fbb fallback vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* ---- up: PMOS source into vn, NMOS sink from vp (both always on, steered below)
* series device: on (gate at vss, about 60 ohm, the 5 mV that xsp0 copies) until vn reaches its ceiling
xsu spu ceil vdds vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
* up PMOS source, main part: with code 8 (12 um leg) 62.4 um, 4 % above the dn source for its cascode's drop
xpu pcu vbp spu vdd sg13_lv_pmos w=50.4u l=0.5u ng=42
* trim legs: unit 1.5 um, about 1 % of the up total (codes 0 to 15: -7.8 to +6.6 % at tt), each behind its own switch
xts0 st0 trim0b spu vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtl0 pcu vbp st0 vdd sg13_lv_pmos w=1.5u l=0.5u ng=1
xts1 st1 trim1b spu vdd sg13_lv_pmos w=1.25u l=0.13u ng=1
xtl1 pcu vbp st1 vdd sg13_lv_pmos w=3u l=0.5u ng=2
xts2 st2 trim2b spu vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xtl2 pcu vbp st2 vdd sg13_lv_pmos w=6u l=0.5u ng=4
xts3 st3 trim3b spu vdd sg13_lv_pmos w=5u l=0.13u ng=2
xtl3 pcu vbp st3 vdd sg13_lv_pmos w=12u l=0.5u ng=8
* trim inverters (static), minimum size
xit0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xit0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xit1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xit1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xit2p trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xit2n trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xit3p trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xit3n trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* series device held on: about 60 ohm, the 5 mV that xsnr copies
xsnu snu vdd vsss vss sg13_lv_nmos w=8u l=0.13u ng=2
* up NMOS sink from vp: equal to the dn sink (its cascode gives it the dn sink's VDS)
xnu ncu nbn snu vss sg13_lv_nmos w=20u l=1u ng=8
* ---- dn: PMOS source into vp, NMOS sink from vn (series devices held on, as for up)
xsd spd vss vdds vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
* dn PMOS source: 80 uA
xpd ydp vbp spd vdd sg13_lv_pmos w=60u l=0.5u ng=50
xsnd snd vdd vsss vss sg13_lv_nmos w=8u l=0.13u ng=2
* dn NMOS sink from vn: 80 uA, 4 x xnd
xndn ydn nbn snd vss sg13_lv_nmos w=20u l=1u ng=8
* ---- cross-tracking cascodes: each up device copies the |VDS| of its dn twin
* PMOS follower on vn, bulk on source: vcgn = vn + VSG (about 0.39 V, the NMOS cascode's VGS)
xfn vcgn vn fnd vcgn sg13_lv_pmos w=20u l=0.5u ng=4
* on in differential mode; off in fallback, so xfpu can lift vcgn
xfns fnd fbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 5 uA source for xfn: 1/16 of a 60 um source
xfnb vcgn vbp vdd vdd sg13_lv_pmos w=3.75u l=0.5u ng=3
* fallback: vcgn to vdd, the up sink's cascode becomes a switch (vn at vss leaves it no VDS)
xfpu vcgn fbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* NMOS follower on vp: vcgp = vp - VGS (about 0.45 V with body effect, the PMOS cascode's VSG); a
* wider one (lower VGS) took VSD from the up source's main device at vd 0.66 V, slow corner
xfp vdd vp vcgp vss sg13_lv_nmos w=1u l=1u ng=1
* 5 uA sink for xfp: 1/8 of xnd
xfpb vcgp nbn vss vss sg13_lv_nmos w=1.25u l=1u ng=1
* 0.3 pF on each cascode gate: holds it through the cascodes' switching kicks
xcgn vcgn vss cap_cmim w=14u l=14u
xcgp vcgp vss cap_cmim w=14u l=14u
* NMOS cascode of the up sink: VGS about 0.39 V at 80 uA, saturated for vd above about 0.1 V
xncu yun vcgn ncu vss sg13_lv_nmos w=12u l=0.5u ng=2
* PMOS cascode of the up source: VSG about 0.5 V; small, for a small internal node and a fast up edge
xpcu yup vcgp pcu vdd sg13_lv_pmos w=24u l=0.5u ng=10
* ---- window offset current I_off = 16 uA = 0.2 Icp, into or out of both nodes; each device has its
* own switch, so no off switch leaves a path from vp to vn through a shared node
xicu cm_upb cm_up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xicn cm_upb cm_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* switches: 16 uA through about 300 ohm
xscup spcp cm_upb scp vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xscun spcn cm_upb scn vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
* series switches: vn's opens at the ceiling; vp's, held on, keeps the two paths equal
xsccp scp vss vdds vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xsccn scn ceil vdds vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
* 0.2 x 60 um: 16 uA each into vp and vn
xpcp vp vbp spcp vdd sg13_lv_pmos w=12u l=0.5u ng=10
xpcn vn vbp spcn vdd sg13_lv_pmos w=12u l=0.5u ng=10
* switches: 16 uA through about 250 ohm
xscdp sncp cm_dn vsss vss sg13_lv_nmos w=1u l=0.13u ng=1
xscdn sncn cm_dn vsss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.2 x 20 um: 16 uA each out of vp and vn
xncp vp nbn sncp vss sg13_lv_nmos w=4u l=1u ng=2
xncn vn nbn sncn vss sg13_lv_nmos w=4u l=1u ng=2
* ---- steering: each drain node goes to its output while its pulse is high, else to the dummy
* vn level (0.15 to 0.46 V): NMOS, about 35 mV at 80 uA with vn at 0.44 V, so the up source's cascode
* keeps its VSD at vd 0.12 V
xsa1 yup up vn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsb1 yup upb dmn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsa2 ydn dn vn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsb2 ydn dnb dmn vss sg13_lv_nmos w=4u l=0.13u ng=2
* vp level (0.15 V in fallback to 0.94 V): transmission gates, NMOS for the low end, PMOS for the high
xsa3n yun up vp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa3p yun upb vp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb3n yun upb dmp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb3p yun up dmp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsa4n ydp dn vp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa4p ydp dnb vp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb4n ydp dnb dmp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb4p ydp dn dmp vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ---- ceiling on vn: at vn above 0.395 vdd (0.45 V at 1.14 V: above the pump_match row's 0.44 V, under the
* oscillator's 0.46 V at the slow-cold crossing)
* ceil stops every source into vn (the up source at xsu, the window's at xsccn); vn is sensed on a gate
* reference: rhigh divider of ten 20 um segments (the resistor row's height), about 4 uA; 0.3 pF holds
* it against the comparator's kicks
xrc1 vdd rc1 vss rhigh w=1u l=20.2u
xrc2 rc1 rc2 vss rhigh w=1u l=20.2u
xrc3 rc2 rc3 vss rhigh w=1u l=20.2u
xrc4 rc3 rc4 vss rhigh w=1u l=20.2u
xrc5 rc4 rc5 vss rhigh w=1u l=20.2u
xrc6 rc5 vcref vss rhigh w=1u l=20.2u
xrc7 vcref rc6 vss rhigh w=1u l=19.8u
xrc8 rc6 rc7 vss rhigh w=1u l=19.8u
xrc9 rc7 rc8 vss rhigh w=1u l=19.8u
xrc10 rc8 vss vss rhigh w=1u l=19.8u
xccr vcref vss cap_cmim w=14u l=14u
* comparator: PMOS pair (vn and vcref near 0.45 V), 20 uA tail (1/4 of a 60 um source)
xcet cet vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=12
* pair 8 um / 0.5 um at 10 uA a side: near weak inversion, for gain at the trip (no hysteresis)
xce1 ced vn cet vdd sg13_lv_pmos w=8u l=0.5u ng=2
xce2 ceo vcref cet vdd sg13_lv_pmos w=8u l=0.5u ng=2
* NMOS mirror load, small for a fast ceo: ceo rises when vn is above vcref
xce3 ced ced vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xce4 ceo ced vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* second stage: NMOS at the mirror's current density against a 10 uA load; ceb = NOT ceil
xce5 ceb ceo vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xce6 ceb vbp vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=6
* inverter: drives xsu's gate (about 30 fF) in well under 1 ns
xci1 ceil ceb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xci2 ceil ceb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ---- dummy buffers: two-stage unity-gain amplifiers; each dummy carries the mismatch of the two
* currents steered into it (up to about 20 uA), so the output stage, not the pair, must take it
* dmn follows vn (0.15 to 0.46 V). Stage 1: PMOS pair, 16 uA tail (0.2 x 60 um)
xant tdn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=10
* pair: 8 uA each; dmn on the mirror's diode side, so the loop closes through the inverting stage 2
xan1 dan dmn tdn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xan2 xn vn tdn vdd sg13_lv_pmos w=4u l=0.5u ng=1
* NMOS mirror load: VGS about 0.38 V at 8 uA
xan3 dan dan vss vss sg13_lv_nmos w=4u l=1u ng=1
xan4 xn dan vss vss sg13_lv_nmos w=4u l=1u ng=1
* stage 2: 40 uA at xan3's current density, so xn sits at dan's level (no systematic offset)
xan5 dmn xn vss vss sg13_lv_nmos w=20u l=1u ng=4
* its load: 40 uA (half of a 60 um source); sources up to 40 uA into dmn
xan6 dmn vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=24
* 1 pF Miller capacitor: unity gain near 25 MHz, below the second pole (gm of xan5 over 1 pF)
xccn dmn xn cap_cmim w=26u l=26u
* 1.0 pF on dmn: the second pole's load and the store for pulse-width charge
xcdn dmn vss cap_cmim w=26u l=26u
* dmp follows vp: in differential mode (vp 0.40 to 0.94 V) amplifier A, NMOS pair; in fallback
* (vp 0.15 to 0.65 V) amplifier B, PMOS pair; the mode bit turns the other one off
* A, NMOS pair tail: 16 uA (0.4 x xnd), behind its mode switch
xapt tdp nbn tdps vss sg13_lv_nmos w=4u l=1u ng=2
xaps tdps fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* A pair: 8 uA each, weak inversion (VGS about 0.3 V); dmp on the mirror's diode side
xap1 dap dmp tdp vss sg13_lv_nmos w=8u l=0.5u ng=2
xap2 xp vp tdp vss sg13_lv_nmos w=8u l=0.5u ng=2
* A mirror load: VSG about 0.45 V at 8 uA
xap3 dap dap vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xap4 xp dap vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* A stage 2: PMOS at xap3's current density (40 uA), so xp sits at dap's level
xap5 dmp xp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
* its load: 40 uA sink (as xnd), behind its mode switch; sinks up to 40 uA from dmp
xap6 dmp nbn sap6 vss sg13_lv_nmos w=10u l=1u ng=4
xap6s sap6 fbb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* in fallback: xp to vdd, A's stage 2 off
xapo xp fbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1 pF Miller capacitor
xccp dmp xp cap_cmim w=26u l=26u
* B, PMOS pair tail: 16 uA (0.2 x 60 um), behind its mode switch
xaqt tdq vbp tdqs vdd sg13_lv_pmos w=12u l=0.5u ng=10
xaqs tdqs fbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* B pair: 8 uA each, wide for weak inversion (VSG about 0.35 V) to reach vp 0.65 V at 1.14 V
xaq1 daq dmp tdq vdd sg13_lv_pmos w=16u l=0.5u ng=4
xaq2 xq vp tdq vdd sg13_lv_pmos w=16u l=0.5u ng=4
* B mirror load, as xan3/xan4
xaq3 daq daq vss vss sg13_lv_nmos w=4u l=1u ng=1
xaq4 xq daq vss vss sg13_lv_nmos w=4u l=1u ng=1
* B stage 2: NMOS at xaq3's current density (40 uA)
xaq5 dmp xq vss vss sg13_lv_nmos w=20u l=1u ng=4
* its load: 40 uA (half of a 60 um source), behind its mode switch
xaq6 dmp vbp saq6 vdd sg13_lv_pmos w=30u l=0.5u ng=24
xaq6s saq6 fbb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* in differential mode: xq to vss, B's stage 2 off
xaqo xq fbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 1 pF Miller capacitor
xccq dmp xq cap_cmim w=26u l=26u
* 1.0 pF on dmp, as on dmn
xcdp dmp vss cap_cmim w=26u l=26u
.ends pump
