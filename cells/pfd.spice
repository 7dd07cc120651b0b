* pfd: tri-state phase-frequency detector of kit flip-flops, with its lock sampler.
.subckt pfd ref fb fbs en up upb dn dnb ph_ok vdd vss

* ---- input buffers: ref and fb each through the same two inverters (equal edges inside)
* first inverter: 2.8 fF of input; strong NMOS, weak PMOS for a
* low trip point on the rising edge that the PFD uses, where a slow edge is taken early
xir1n rb ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xir1p rb ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xif1n fbb fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xif1p fbb fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* second inverter: the core flip-flop's clock, the sampler's delay gate and AND gate, and the
* ph_ok latch's gate (about 10 fF)
xir2 rck rb vdd vss sg13g2_inv_1
xif2 fck fbb vdd vss sg13g2_inv_1
* fbs (div15's copy of fb, high two of its five /5 clocks from fb's rising edge, and rising
* ahead of fb): the same two inverters
xis1n sbb fbs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xis1p sbb fbs vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xis2 sck sbb vdd vss sg13g2_inv_1

* ---- core: D tied high; the ref (fb) edge sets Q
xfu qu qnu rck vdd rstb vdd vss sg13g2_dfrbp_1
xfd qd qnd fck vdd rstb vdd vss sg13g2_dfrbp_1
* reset: rstb = NOT(qu AND qd) AND en in one gate, the shortest loop of kit cells
xen enb en vdd vss sg13g2_inv_1
xrs rstb qu qd enb vdd vss sg13g2_a21oi_1

* ---- outputs to the pump: each pulse starts on its flip-flop's Q_N and ends on the delayed
* reset net, so both end together and before the flip-flops' slower reset-to-Q_N path:
* xu = NOT up = NAND(NOT Q_N, rsd)
* rsd: the reset net through a buf_1, the in-lock overlap that the pump's switches need
xrd rsd rstb vdd vss sg13g2_buf_1
* NOT Q_N made from Q_N, not the flip-flop's Q (which lags Q_N unequally on set and reset)
xau au qnu vdd vss sg13g2_inv_1
* nand2_2: strong enough that its output settles fully within the shortest in-lock pulse
xgu xu au rsd vdd vss sg13g2_nand2_2
xad ad qnd vdd vss sg13g2_inv_1
xgd xd ad rsd vdd vss sg13g2_nand2_2
* up: an always-on transmission gate (the inv_1's devices, standing in for an inverter's delay),
* an inv_1, then a buf_8 for the drawn pump's switch gates and wires (about 45 fF)
xtun xu vdd qtu vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xtup xu vss qtu vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpu pu qtu vdd vss sg13g2_inv_1
xou up pu vdd vss sg13g2_buf_8
* upb: two inv_1 and the same buf_8 (the pump loads upb as it loads up)
xiu qbu xu vdd vss sg13g2_inv_1
xpbu pbu qbu vdd vss sg13g2_inv_1
xoub upb pbu vdd vss sg13g2_buf_8
* dn, dnb: as up, upb
xtdn xd vdd qtd vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xtdp xd vss qtd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpd pd qtd vdd vss sg13g2_inv_1
xod dn pd vdd vss sg13g2_buf_8
xid qbd xd vdd vss sg13g2_inv_1
xpbd pbd qbd vdd vss sg13g2_inv_1
xodb dnb pbd vdd vss sg13g2_buf_8
* weak cross-coupled inv_1 pairs: pull each complementary pair's edges together
xlu1 upb up vdd vss sg13g2_inv_1
xlu2 up upb vdd vss sg13g2_inv_1
xld1 dnb dn vdd vss sg13g2_inv_1
xld2 dn dnb vdd vss sg13g2_inv_1

* ---- lock sampler: ph_ok when each input's edge comes within W of the other's
* W: one delay gate a side
xwr rw rck vdd vss sg13g2_dlygate4sd3_1
xwf fw fck vdd vss sg13g2_dlygate4sd3_1
* okr = 1 when fb has risen by ref + W and not more than two /5 clocks before: the D input is
* fb AND fbs, which rises with fb (fbs is high first) and falls with fbs, so it is high two of
* the five /5 clocks where fb alone is high four; okf = 1 when ref has risen by fb + W, its D
* input through an equal AND gate, so both sides keep the same delay and the same load on
* rck and fck
xaf sfd fck sck vdd vss sg13g2_and2_1
xar srd rck vdd vdd vss sg13g2_and2_1
* each sampling clock through an equal AND gate (second input tied high): the D inputs' AND
* delay comes off both clocks too, so the window stays W a side
xcr rwa rw vdd vdd vss sg13g2_and2_1
xcf fwa fw vdd vdd vss sg13g2_and2_1
xsr okr rwa sfd en vdd vss sg13g2_dfrbpq_1
xsf okf fwa srd en vdd vss sg13g2_dfrbpq_1
xok okb okr okf vdd vss sg13g2_and2_1
* ph_ok latch: transparent while ref is low, so ph_ok is steady across ref's rising edge
xlt ph_ok okb rck en vdd vss sg13g2_dllrq_1
* dummy of the latch's gate input (its 0.74/0.84 um inverter) on fck: equal input loads
xdmn fdm fck vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xdmp fdm fck vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* ---- wire estimates
cwr rstb vss 2f $ wire estimate: reset net across both flip-flops and both output gates
cwrc rck vss 2f $ wire estimate: buffered ref to four pins
cwfc fck vss 2f $ wire estimate: buffered fb to four pins
cwsc sck vss 1f $ wire estimate: buffered fbs to one pin
cwu up vss 2f $ wire estimate: output to the pump's switches and the window's gates
cwub upb vss 2f $ wire estimate
cwd dn vss 2f $ wire estimate
cwdb dnb vss 2f $ wire estimate
.ends pfd
