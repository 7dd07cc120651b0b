* pump: Tias differential charge pump (Tias architecture, sections 1, 2, 4 and 6; design
* review R1, R5). Icp = vicp / R_ref = 0.24 V / 3.0 kohm = 80 uA, R_ref an rppd of the
* filter's kind and width (w = 2 um), so Icp x R_filter tracks vdd alone.
* Sign chain: up sources into vn and sinks from vp; dn sources into vp and sinks from vn.
* Switching scheme: current steering. The four pump currents run all the time; up and dn only
* steer each one, at the output side, between its output (vp or vn) and a dummy node (dmp,
* dmn) held at that output's voltage by a unity-gain buffer. No internal node of a pump path
* moves while it is steered away, so each pulse's charge does not depend on how long the pump
* was idle before it. The first cut switched each source's far side (source terminal) instead:
* the switched nodes and the up path's cascode nodes drifted for as long as the switch was
* off, and the first pulse pair after the loop's 60 ns start-up idle carried +15..17 fC (net
* dn) more than a periodic pair (pump_idle bench; doc/failures/pump-idle-charge.md).
* The up-P and dn-N currents both steer at vn's level and share dmn, the up-N and dn-P currents
* share dmp: while up and dn are both low (or both high) their currents into a dummy cancel,
* so each buffer carries only the up/dn mismatch and the pulse-width difference.
* pump_idle bench (real PFD reset 60 ns, then enabled 1 ns before a ref edge): the first pair
* is within 0.65 fC of the periodic pair at +100 ps and within 0.3 fC of 0 at 0 ps; periodic
* balance at zero offset +0.15 (tt), -0.17 (slow), +0.27 fC (fast) a cycle.
* Steering switches at the vn level 2 um wide: 6 um ones improved the DC match at the
* compliance corner (slow: 9.5 -> 6.1 %) but moved the periodic balance by about +1 fC
* (tt +1.06, slow +1.26 fC), outside 0.8 fC; left at 2 um (pump_dev: up/dn mismatch 3.7 % (tt),
* 4.5 % (slow), 2.7 % (fast) over the usable span, 9.5 % at slow's vn 0.15 / vp 0.94 point).
* up and dn each use one PMOS source and one NMOS sink, so the up total (P into vn + N from
* vp) and the dn total (P into vp + N from vn) have the same make-up.
* Cross-tracking cascodes on the two up devices make each up device copy the |VDS| of its
* dn twin (see the section below; doc/failures/pump-vds-mismatch.md).
* Trim: four binary PMOS legs (1.5, 3, 6, 12 um against the 62.4 um up PMOS source at code 8)
* in parallel with the up PMOS source; code 8 = nominal; a step is about 1 % of the up total,
* so codes 0..15 span about -8 .. +7 % around code 8 (pump_trim bench).
* en gates the two rails that feed the four pump currents and the window: the reference runs
* while en is low, so the currents are right as soon as en rises and no bias line slews; the
* currents start steered into the dummies (up and dn are low while the PFD is reset).
* Sizes: from sweeps of ID against VDS run with tools/devsim at tt, slow, fast (the gm/ID
* tables in tools/tables give the same VGS): this kit's NMOS output conductance is poor
* (about 0.25 /V even at L = 4 um), PMOS about 0.03 /V at L = 1..2 um.
.subckt pump up upb dn dnb vp vn trim0 trim1 trim2 trim3 en cm_up cm_dn ibias vicp vdd vss

* ---- bias from ibias (20 uA in) for the reference op-amp tail
* W = 4 um, L = 1 um: diode for the 20 uA from the bias block, VGS about 0.33 V
xnb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
* W = 2 um, L = 1 um: half of the diode, 10 uA into the PMOS tail diode
xnb2 pbt ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* W = 4 um, L = 1 um: PMOS diode for the op-amp tail, 10 uA
xpbt pbt pbt vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* W = 4 um, L = 1 um: op-amp tail, 10 uA (1:1 with xpbt)
xpt nt pbt vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* ---- reference op-amp: PMOS pair (input 0.24 V is too low for an NMOS pair)
* W = 4 um, L = 0.5 um: 5 uA each, moderate inversion so VSG about 0.5 V keeps the
* output device xo2 in saturation while the output sits at vr + VGS(xmr), about 0.55 V
xo1 na vicp nt vdd sg13_lv_pmos w=4u l=0.5u ng=1
xo2 no vr nt vdd sg13_lv_pmos w=4u l=0.5u ng=1
* W = 2 um, L = 2 um: NMOS mirror load, long for output resistance (gain about 40)
xo3 na na vss vss sg13_lv_nmos w=2u l=2u ng=1
xo4 no na vss vss sg13_lv_nmos w=2u l=2u ng=1
* 0.55 pF (19 x 19 um MIM): dominant pole of the reference loop at the op-amp output
xcc no vss cap_cmim w=19u l=19u
* W = 40 um, L = 0.5 um: reference NMOS carrying Icp = 80 uA, weak-moderate inversion
* (VGS about 0.3 V) to leave the op-amp output room
xmr vbp no vr vss sg13_lv_nmos w=40u l=0.5u ng=8
* R_ref = 3.0 kohm: rppd w = 2 um (the filter's width), l = 22.95 um
* (34 ohm of heads + 129.2 ohm/um at tt, from a devsim run)
xrr vr vss vss rppd w=2u l=22.95u

* ---- PMOS reference diode: every PMOS source mirrors it (1.2 um fingers, L = 0.5 um; L = 1 um
* sources had 1 pF of Cgs each and their switching kicked vbp by 37 mV, devsim run)
* W = 57.6 um (48 x 1.2 um), L = 0.5 um: 80 uA at VSG about 0.48 V (gm/ID about 14); 4 %
* narrower than the 60 um dn source to make up the reference op-amp's -3.5 % offset (vr 0.232 V)
xp0 vbp vbp sp0 vdd sg13_lv_pmos w=57.6u l=0.5u ng=48
* replica of the PMOS series device (always on): at gm/ID 14 an unmatched 5 mV drop
* would cost 7 % of the current (seen in a devsim run)
xsp0 sp0 vss vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
* 3.0 pF (45 x 45 um MIM) vbp to vdd: holds vbp against the sources' gate kicks
xcbp vbp vdd cap_cmim w=45u l=45u
* W = 30 um (1/2 of the 60 um sources): 40 uA into the NMOS bias diode, for a faster vbn
* (the sinks' source steps kick vbn by about 5 mV at en's rise with a switch held on)
xp1 nbn vbp sp1 vdd sg13_lv_pmos w=30u l=0.5u ng=24
* replica series device for xp1, 1/2 of a pump one
xsp1 sp1 vss vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4
* W = 10 um, L = 1 um: NMOS diode at 40 uA (1/2 of the 20 um sinks), VGS = VDS about 0.36 V
xnd nbn nbn snr vss sg13_lv_nmos w=10u l=1u ng=4
* replica of the NMOS series device, always on, 1/2 of a pump one (W = 4 um)
xsnr snr vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 3.0 pF (45 x 45 um MIM) vbn to vss
xcbn nbn vss cap_cmim w=45u l=45u

* ---- enable: en gates the pump rails, not the reference. The reference op-amp, the diodes
* and their 3 pF holding capacitors run whatever en is, so when en rises the currents are
* already right (the first cut pulled vbp to vdd and vbn to vss while en was low, and at en's
* rise the 10 uA op-amp took about 40 ns to slew its output and the bias lines to recover,
* dumping charge into vp/vn: doc/failures/pump-enable-start.md). en low opens the two rails
* that every source's series device hangs on, so no source can conduct: no current into vp/vn.
* inverter for enb: W = 4/2 um, drives the 240 um rail switch's gate (about 0.4 pF) in about 1 ns
xie1 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xie2 enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* PMOS rail switch vdd -> vdds: W = 240 um (40 x 6 um), L = 0.13 um: about 5 ohm, under 1 mV at
* the 192 uA of the sources and window together; its drain junctions decouple the rail
xenp vdds enb vdd vdd sg13_lv_pmos w=240u l=0.13u ng=40
* NMOS rail switch vsss -> vss: W = 100 um (20 x 5 um): about 5 ohm
xenn vsss en vss vss sg13_lv_nmos w=100u l=0.13u ng=20

* ---- up: PMOS source into vn, NMOS sink from vp (both always on, steered below)
* series device W = 19.2 um (8 x 2.4 um), L = 0.13 um, held on (gate at vss): about 60 ohm,
* 5 mV at 80 uA; kept so the source sees the drop its reference diode's replica (xsp0) copies
xsu spu vss vdds vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
* up PMOS source, main part: 50.4 um (42 x 1.2 um), L = 0.5 um; with code 8 (the 12 um leg)
* 62.4 um, 4 % above the dn source: its cascode costs it a little VDS
xpu pcu vbp spu vdd sg13_lv_pmos w=50.4u l=0.5u ng=42
* trim legs: unit 1.5 um (2 uA, about 1 % of the up total), each behind its own static series
* switch sized with its leg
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
* series device W = 8 um (2 x 4 um), L = 0.13 um, held on (gate at vdd): about 60 ohm, 5 mV at
* 80 uA, copied by the replica xsnr in the NMOS reference diode
xsnu snu vdd vsss vss sg13_lv_nmos w=8u l=0.13u ng=2
* up NMOS sink from vp: W = 20 um (8 x 2.5 um), L = 1 um, equal to the dn sink (its cascode
* gives it the dn sink's VDS)
xnu ncu nbn snu vss sg13_lv_nmos w=20u l=1u ng=8

* ---- dn: PMOS source into vp, NMOS sink from vn (series devices held on, as for up)
xsd spd vss vdds vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
* dn PMOS source: 60 um (50 x 1.2 um), L = 0.5 um: 80 uA, drain ydp steered below
xpd ydp vbp spd vdd sg13_lv_pmos w=60u l=0.5u ng=50
xsnd snd vdd vsss vss sg13_lv_nmos w=8u l=0.13u ng=2
* dn NMOS sink from vn: W = 20 um (8 x 2.5 um), L = 1 um: 4 x xnd, 80 uA; at vn = 0.15 V it
* keeps about 88 % at tt (weak-moderate inversion, VGS about 0.36 V)
xndn ydn nbn snd vss sg13_lv_nmos w=20u l=1u ng=8

* ---- cross-tracking cascodes (the up/dn match over vd)
* This kit's NMOS output conductance (about 0.25 /V) would let the up total (N from vp, P into
* vn, both at the larger |VDS|) run 12 % away from the dn total across vd 0.12..0.66 V (devsim
* run, see doc/failures/pump-vds-mismatch.md). Each up device therefore gets a cascode whose
* gate follows the OTHER node, so its main device sees the |VDS| of its dn twin:
*   NMOS cascodes' gate vcgn = vn + VSG(PMOS follower): the up sink's main drain sits near vn,
*   as the dn sink's does; PMOS cascodes' gate vcgp = vp - VGS(NMOS follower): the up source's
*   main drain sits near vp, as the dn source's does.
* The dn devices have no cascode: a dummy cascode on the same gate sits in triode and cost
* the dn sink 35 mV of its 0.15 V compliance (devsim run), so it was removed.
* PMOS follower on vn, bulk on its source (own n-well, no body effect): W = 20 um,
* L = 0.5 um, 5 uA, VSG about 0.39 V, equal to the NMOS cascode's VGS, so the up sink's main
* drain lands within about 10 mV of vn
xfn vcgn vn vss vcgn sg13_lv_pmos w=20u l=0.5u ng=4
* 5 uA source for it: 1/16 of the 60 um sources (W = 3.75 um, L = 0.5 um)
xfnb vcgn vbp vdd vdd sg13_lv_pmos w=3.75u l=0.5u ng=3
* NMOS follower on vp: W = 1 um, L = 1 um, 5 uA: VGS about 0.45 V (with body effect), near the
* PMOS cascode's VSG, so the up source's main drain lands near vp
xfp vdd vp vcgp vss sg13_lv_nmos w=1u l=1u ng=1
* 5 uA sink for it: 1/8 of xnd (W = 1.25 um, L = 1 um)
xfpb vcgp nbn vss vss sg13_lv_nmos w=1.25u l=1u ng=1
* 0.3 pF (14 x 14 um MIM) on each cascode gate: holds it through the cascodes' switching kicks
* (tau about 3 ns with the followers' 1/gm, far above the loop's 4 MHz)
xcgn vcgn vss cap_cmim w=14u l=14u
xcgp vcgp vss cap_cmim w=14u l=14u
* NMOS cascode of the up sink (drain yun, steered below): W = 12 um, L = 0.5 um (VGS about 0.39 V at 80 uA); VDS = vd,
* so it saturates for vd above about 0.1 V
xncu yun vcgn ncu vss sg13_lv_nmos w=12u l=0.5u ng=2
* PMOS cascode of the up source (drain yup, steered below): W = 24 um, L = 0.5 um (VSG about 0.5 V at 80 uA); small, for a
* small internal node (96 um gave a slow up edge and a long charge tail into vn)
xpcu yup vcgp pcu vdd sg13_lv_pmos w=24u l=0.5u ng=10

* ---- window offset current I_off = 16 uA = 0.2 Icp, into or out of both nodes
xicu cm_upb cm_up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xicn cm_upb cm_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* switch W = 4.8 um: 32 uA through about 300 ohm
xscu spc cm_upb vdds vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
* W = 12 um (10 x 1.2 um) = 0.2 x 60 um: 16 uA each into vp and vn
xpcp vp vbp spc vdd sg13_lv_pmos w=12u l=0.5u ng=10
xpcn vn vbp spc vdd sg13_lv_pmos w=12u l=0.5u ng=10
* switch W = 2 um: 32 uA through about 250 ohm
xscd snc cm_dn vsss vss sg13_lv_nmos w=2u l=0.13u ng=1
* W = 4 um (2 x 2 um), L = 1 um = 0.2 x 20 um: 16 uA each out of vp and vn
xncp vp nbn snc vss sg13_lv_nmos w=4u l=1u ng=2
xncn vn nbn snc vss sg13_lv_nmos w=4u l=1u ng=2
* ---- steering: each path's drain node goes to its output while its pulse is high and to the
* dummy at the output's voltage while low, so the drain node never floats
* vn level (0.15..0.46 V): NMOS switches, W = 2 um, L = 0.13 um: VGS >= 0.74 V, about 0.5 kohm,
* 40 mV at 80 uA (the up cascode keeps over 0.2 V of VDS); small, for small gate feed-through
xsa1 yup up vn vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb1 yup upb dmn vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa2 ydn dn vn vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb2 ydn dnb dmn vss sg13_lv_nmos w=2u l=0.13u ng=1
* vp level (0.40..0.94 V): transmission gates (NMOS 2 um for the low end, PMOS 2 um for the high)
xsa3n yun up vp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa3p yun upb vp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb3n yun upb dmp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb3p yun up dmp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsa4n ydp dn vp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa4p ydp dnb vp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb4n ydp dnb dmp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb4p ydp dn dmp vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ---- dummy buffers: 5-transistor unity-gain followers; each carries only the difference of
* the two currents steered into its dummy (a few uA of mismatch, 80 uA for the pulse-width
* difference while one pulse is high alone, taken by the 1 pF on the dummy)
* dmn follows vn (0.15..0.46 V): PMOS pair. Tail W = 12 um, L = 0.5 um (0.2 x 60 um): 16 uA
xant tdn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=10
* pair W = 4 um, L = 0.5 um (8 uA each, as the reference op-amp's pair); vn on the diode side
xan1 dan vn tdn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xan2 dmn dmn tdn vdd sg13_lv_pmos w=4u l=0.5u ng=1
* NMOS mirror W = 4 um, L = 1 um: VGS about 0.38 V at 8 uA, so dmn down to about 0.15 V
xan3 dan dan vss vss sg13_lv_nmos w=4u l=1u ng=1
xan4 dmn dan vss vss sg13_lv_nmos w=4u l=1u ng=1
* 1.0 pF (26 x 26 um MIM): dominant pole (about 20 MHz) and the store for pulse-width charge
xcdn dmn vss cap_cmim w=26u l=26u
* dmp follows vp (0.40..0.94 V): NMOS pair. Tail W = 4 um, L = 1 um (0.4 x xnd): 16 uA
xapt tdp nbn vss vss sg13_lv_nmos w=4u l=1u ng=2
* pair W = 8 um, L = 0.5 um: weak inversion (VGS about 0.3 V) for the low end of vp
xap1 dap vp tdp vss sg13_lv_nmos w=8u l=0.5u ng=2
xap2 dmp dmp tdp vss sg13_lv_nmos w=8u l=0.5u ng=2
* PMOS mirror W = 4 um, L = 1 um: VSG about 0.45 V at 8 uA
xap3 dap dap vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xap4 dmp dap vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* 1.0 pF (26 x 26 um MIM), as on dmn
xcdp dmp vss cap_cmim w=26u l=26u
.ends pump
