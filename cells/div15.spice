* div15: CML-to-CMOS converter, TSPC divide-by-3, TSPC divide-by-5 (Tias architecture,
* section 2). Input: div2's CML outputs, 2.75..3.45 GHz. Output fb: about 200 MHz CMOS
* into the PFD. Sizes from quick ngspice sweeps of the kit devices (tools/tables/ not yet
* available): NMOS 0.13 um gives about 17 uA/um at VGS 0.6 V and 140 uA/um at 0.9 V (tt),
* PMOS about 0.6 of that. TSPC flop (true single-phase clock, positive edge):
* stage 1 computes x = f(inputs) while clk is low, stage 2 precharges y while clk is low and
* evaluates y = not x at the rising edge, stage 3 gives q = not y = f(inputs).
.subckt div15 in_p in_n fb vdd vss
* --- CML-to-CMOS: an NMOS pair, DC-coupled to div2's outputs (common mode about vdd - 0.25 V),
* with a PMOS mirror load (differential to single-ended) and an rppd tail resistor: the pair's
* sources sit about one VGS below div2's output common mode, so the resistor sets about
* 0.2 mA without a bias port; each gate adds only about 5 fF to div2's outputs.
xcn1 dm in_n cs vss sg13_lv_nmos w=4u l=0.13u ng=1  $ pair 4 um: about 0.1 mA a side, fully steered by div2's 0.4..0.6 V swing
xcn2 y1 in_p cs vss sg13_lv_nmos w=4u l=0.13u ng=1
xcp1 dm dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ mirror diode, 4 um: VSG about 0.7 V at 0.2 mA
xcp2 y1 dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ mirror output: y1 swings from the tail node (about 0.25 V) to vdd, slewing at 0.2 mA
xrt cs vss vss rppd w=0.5u l=2.5u  $ tail resistor, about 1.4 kohm: 0.2 mA; 1.7 kohm lost the /3 at 7.3 GHz at the slow-cold crossing
xi2p y2 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 1 um / 2 um: small, so that y1 (0.2 mA) stays fast; PMOS wider to centre its trip on y1's swing
xi2n y2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2bp y3 y2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1  $ 2 um / 3.5 um, fanout 2.7: sharpens the edges at the slow corner
xi2bn y3 y2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi3p ck y3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1  $ 4 um / 6 um: drives the 8 clock gates of the /3 (about 12 um, 15 fF) with 30..50 ps edges
xi3n ck y3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* --- divide-by-3 at up to 3.45 GHz: two TSPC flops (each q = f(inputs) at the rising edge)
* a' = NOR(a, b), b' = NOT(ab) = a, ab = NOT(a): states (a,b) 00 -> 10 -> 01 -> 00;
* the illegal state 11 goes to 01, so the counter corrects itself. a and b are high
* for one clock in three (no TSPC output glitch, which needs a 1 held over an edge).
* /3 flops: data NMOS 1 um, data and clock PMOS 2 um (three in series in the NOR stage),
* evaluate stacks 1.5 um, precharge PMOS 1 um (it has a half period): clock to q about
* 130 ps at the slow corner against the 290 ps period at 6.9 GHz input
* flop a (stage 1 NOR)
xf3ap1 f3an1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ stage 1 NOR: two data PMOS and the clock PMOS in series
xf3ap1b f3an1b b f3an1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf3ap2 f3ax ck f3an1b vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf3an1 f3ax a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf3an1b f3ax b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf3ap3 f3ay ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 2: precharge while clk is low
xf3an2 f3ay f3ax f3an2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ stage 2 evaluate
xf3an3 f3an2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf3ap4 a f3ay vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ stage 3: q = not y while clk is high, held while low
xf3an4 a ck f3an3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf3an5 f3an3 f3ay vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* flop b
xf3bp1 f3bn1 ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ stage 1 pull-up, transparent while clk is low
xf3bp2 f3bx ck f3bn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xf3bn1 f3bx ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf3bp3 f3by ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 2: precharge while clk is low
xf3bn2 f3by f3bx f3bn2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ stage 2 evaluate
xf3bn3 f3bn2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf3bp4 b f3by vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ stage 3: q = not y while clk is high, held while low
xf3bn4 b ck f3bn3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xf3bn5 f3bn3 f3by vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xiabp ab a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ ab = not a, 1 um / 1.5 um: on the critical path a -> ab -> flop b
xiabn ab a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* /5 clock: b buffered twice (high one /3 clock in three), 0.5 um / 0.75 um: 10 fF load
xic1p c5b b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xic1n c5b b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xic2p ck5 c5b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xic2n ck5 c5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- divide-by-5 at 1.15 GHz: three TSPC flops, two inverters
* p' = NOR(p, q), q' = NOR(q, r), r' = NOR(pb, qb) = p AND q; pb = NOT p, qb = NOT q.
* States (p,q,r): 000 -> 110 -> 001 -> 100 -> 010 -> 000; each of the 8 start states
* enters this cycle within 3 clocks (checked by enumeration). Every flop output is
* high at most one clock at a time, so no TSPC output glitch can reach fb.
* /5 flops: 0.5 um NMOS, 1 um PMOS: at 1.15 GHz they have three times the time of the /3
* flop p
xf5pp1 f5pn1 p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 1 NOR: two data PMOS and the clock PMOS in series
xf5pp1b f5pn1b q f5pn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5pp2 f5px ck5 f5pn1b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5pn1 f5px p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5pn1b f5px q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5pp3 f5py ck5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 2: precharge while clk is low
xf5pn2 f5py f5px f5pn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ stage 2 evaluate
xf5pn3 f5pn2 ck5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5pp4 p f5py vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 3: q = not y while clk is high, held while low
xf5pn4 p ck5 f5pn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5pn5 f5pn3 f5py vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* flop q
xf5qp1 f5qn1 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 1 NOR: two data PMOS and the clock PMOS in series
xf5qp1b f5qn1b r f5qn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5qp2 f5qx ck5 f5qn1b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5qn1 f5qx q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5qn1b f5qx r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5qp3 f5qy ck5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 2: precharge while clk is low
xf5qn2 f5qy f5qx f5qn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ stage 2 evaluate
xf5qn3 f5qn2 ck5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5qp4 q f5qy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 3: q = not y while clk is high, held while low
xf5qn4 q ck5 f5qn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5qn5 f5qn3 f5qy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* flop r: high one /5 clock in five
xf5rp1 f5rn1 pb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 1 NOR: two data PMOS and the clock PMOS in series
xf5rp1b f5rn1b qb f5rn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5rp2 f5rx ck5 f5rn1b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5rn1 f5rx pb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5rn1b f5rx qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5rp3 f5ry ck5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 2: precharge while clk is low
xf5rn2 f5ry f5rx f5rn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ stage 2 evaluate
xf5rn3 f5rn2 ck5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5rp4 r f5ry vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 3: q = not y while clk is high, held while low
xf5rn4 r ck5 f5rn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5rn5 f5rn3 f5ry vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xipbp pb p vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ 0.5 um / 0.75 um: off the fast path
xipbn pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiqbp qb q vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xiqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- output: fb = NOT r, one rising edge every 15 clocks, retimed by the /5 clock edge
xifbp fb r vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ drives the PFD's flip-flop clock and lock sampler, about 15 fF
xifbn fb r vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* cw1..cw2: wire estimate, 2 fF on the /3 clock net and 2 fF on fb
cw1 ck vss 2f
cw2 fb vss 2f
.ends div15
