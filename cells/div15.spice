* div15: CML-to-CMOS converter, TSPC divide-by-3 and divide-by-5; fb about 200 MHz to the PFD.
.subckt div15 in_p in_n fb fbs vdd vss
* TSPC flop: stage 1 computes x while clk is low, stage 2 precharges y while clk is low and
* evaluates y = not x at the rising edge, stage 3 gives q = not y.
* --- CML-to-CMOS: NMOS pair DC-coupled to div2's outputs, PMOS mirror load, rppd tail
xcn1 dm in_n cs vss sg13_lv_nmos w=4u l=0.13u ng=1  $ pair: about 0.1 mA a side, fully steered by div2's swing; 5 fF on div2's outputs
xcn2 y1 in_p cs vss sg13_lv_nmos w=4u l=0.13u ng=1
xcp1 dm dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ mirror diode, 4 um: VSG about 0.7 V at 0.2 mA
xcp2 y1 dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ mirror output: y1 swings from the tail node (about 0.25 V) to vdd, slewing at 0.2 mA
xrt cs vss vss rppd w=0.5u l=2.5u  $ tail resistor, about 1.4 kohm: 0.2 mA with the pair's sources a V_GS below div2's outputs
xi2p y2 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ small, so y1 (0.2 mA) stays fast; PMOS wider to centre the trip on y1's swing
xi2n y2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2bp y3 y2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1  $ fan-out 2.7: sharpens the edges at the slow corner
xi2bn y3 y2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi3p ck y3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1  $ drives the /3's 8 clock gates (about 15 fF) with 30 to 50 ps edges
xi3n ck y3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* --- divide-by-3 at up to 3.65 GHz: two TSPC flops; a' = NOR(a, b), b' = a (through ab = not a):
* states (a,b) 00 -> 10 -> 01 -> 00, the illegal 11 goes to 01 (self-correcting); a and b are
* high one clock in three, so no TSPC output glitch. Data PMOS 2 um (three in series in the
* NOR stage), evaluate stacks 1.5 um, precharge 1 um (it has a half period): clock to q about
* 130 ps at the slow corner, under half the 274 ps period at 7.3 GHz input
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
xiabp ab a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ ab = not a: on the critical path a -> ab -> flop b
xiabn ab a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* /5 clock: b buffered twice (high one /3 clock in three); small: 10 fF load
xic1p c5b b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xic1n c5b b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xic2p ck5 c5b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xic2n ck5 c5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- divide-by-5 at up to 1.22 GHz: three TSPC flops, two inverters
* p' = NOR(p, q), q' = NOR(q, r), r' = p AND q (NOR of pb, qb): states (p,q,r) 000 -> 110 ->
* 001 -> 100 -> 010 -> 000; every start state enters this cycle within 3 clocks; each output
* is high one clock at a time, so no TSPC glitch reaches fb. Half the /3's widths: three
* times its time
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
xipbp pb p vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ off the fast path
xipbn pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiqbp qb q vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xiqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* flop s: s' = NOT q AND (p OR r), high in states 100 and 010: from fb's rising edge for two
* /5 clocks, the lock sampler's short copy of fb (fbs). Its input stage is an AOI21 on q, pb
* and fa (= NOT r): x = NOT(q OR (pb AND fa)); the rest as the flops above
xf5sp1 f5sn1 q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 1: q's PMOS, then pb || fa, then the clock PMOS: three in series at most, as the NOR flops
xf5sp1b f5sn1b pb f5sn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5sp1c f5sn1b fa f5sn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5sp2 f5sx ck5 f5sn1b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf5sn1 f5sx q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pull-down: q alone, or pb and fa in series (doubled width for the stack)
xf5sn1b f5sx pb f5sn1c vss sg13_lv_nmos w=1u l=0.13u ng=1
xf5sn1c f5sn1c fa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf5sp3 f5sy ck5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 2: precharge while clk is low
xf5sn2 f5sy f5sx f5sn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ stage 2 evaluate
xf5sn3 f5sn2 ck5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5sp4 s f5sy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ stage 3: q = not y while clk is high, held while low
xf5sn4 s ck5 f5sn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5sn5 f5sn3 f5sy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* fbs = s through two inverters: light on s (a TSPC output), then enough for the PFD's sampler
* input (about 3 fF) and its route
xisap fsa s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xisan fsa s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xisbp fbs fsa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xisbn fbs fsa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* --- output: fb = NOT r, one rising edge every 15 clocks, retimed by the /5 clock edge; three
* inverters, the last two as refbuf's last two, so fb's edges match ref's at the PFD at every corner
xifap fa r vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ light on r (a TSPC output): fan-out 2 to the next
xifan fa r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xifcp fc fa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ refbuf's third inverter
xifcn fc fa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xifbp fb fc vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2  $ refbuf's output inverter: the PFD's fb pin, the logic's clock and the route
xifbn fb fc vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* wire estimate: the /3 clock net, the converter's output, the /5 clock (fb's route is the level's)
cw1 ck vss 2f
cw2 y1 vss 1f
cw3 ck5 vss 1f
.ends div15
