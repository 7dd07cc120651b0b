* pfd: tri-state phase-frequency detector with lock sampler (Tias architecture,
* sections 2 and 6; design review finding R2).
* Core: two kit flip-flops (D tied high) clocked by ref and fb; NAND of their Q
* outputs through a delay gate, then an AND with en, resets both. en low holds
* both flops in reset (the PFD stays off until the loop closes).
* Outputs: up = NOT Q_N through a transmission gate, upb = Q_N through two
* inverters (dn likewise): both driven, matched delays, the complementary edges
* pulled together by a weak latch.
* Lock sampler: a replica of the in-lock pulse (same flip-flop, NAND, delay gate
* and AND, resetting itself) on ref, and another on fb; its end (replica Q_N
* rising, time T_rep after the clock) delayed by W = 300 ps clocks a flip-flop
* that samples the up (dn) flip-flop's Q_N. Both samples high (up and dn low at
* ref + T_rep + W and fb + T_rep + W) means |phase error| < about W. The AND of
* the two sample bits is registered on ref's falling edge (mid-cycle, far from
* the logic's ref rising edge) into ph_ok. While en is low the replicas, the
* samplers and ph_ok are held in reset too (ph_ok = 0, no sampler activity, and
* every flip-flop has a defined state at the operating point: without it the
* operating point failed at slow process, -40 C, devsim run).
* Kit standard cells take VDD VSS as their last two ports.
.subckt pfd ref fb en up upb dn dnb ph_ok vdd vss

* ---- core
* flip-flops: D tied high; ref (fb) edge sets Q
xfu qu qnu ref vdd rstb vdd vss sg13g2_dfrbp_1
xfd qd qnd fb vdd rstb vdd vss sg13g2_dfrbp_1
* reset path: NAND falls when both Q are high
xna nb qu qd vdd vss sg13g2_nand2_1
* delay gate: stretches the reset loop so the overlap pulse lasts long enough for
* the pump's switches to turn fully on (no dead zone); see the bench's figures
xdl nbd nb vdd vss sg13g2_dlygate4sd1_1
* AND with en: rstb low = reset; en low holds both flops reset
xan rstb nbd en vdd vss sg13g2_and2_1
* outputs to the pump, all from Q_N: Q lags Q_N by one inverter inside the kit
* flip-flop, and by more on reset than on set, so a Q/Q_N pair was skewed
* unequally on the two edges (23 ps at tt, bench run). up = inv_2(TG(Q_N)),
* upb = drv(inv_1(Q_N)); the always-on transmission gate stands in for the
* inv_1's delay. inv_2 drives the pump's 8 um NMOS switch gate (about 20 fF
* with the window's gates) with edges near 30 ps.
* TG: NMOS 0.74 um and PMOS 1.12 um, the inv_1's devices: equal delay
xtun qnu vdd qtu vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xtup qnu vss qtu vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xou up qtu vdd vss sg13g2_inv_2
xiu qbu qnu vdd vss sg13g2_inv_1
* upb driver: the pump's 19.2 um PMOS switch gate (about 40 fF) is twice up's
* load; NMOS 1.48 um as inv_2, PMOS 2.8 um (inv_2 has 2.24 um): with the real
* pump, up/upb skew 5 ps (rise) and 3 ps (fall) at tt, against 2 and 10 ps with
* an inv_2 and 8 and -2 ps with a 3.36 um PMOS (bench runs)
xoubp upb qbu vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
xoubn upb qbu vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xtdn qnd vdd qtd vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xtdp qnd vss qtd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xod dn qtd vdd vss sg13g2_inv_2
xid qbd qnd vdd vss sg13g2_inv_1
xodbp dnb qbd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
xodbn dnb qbd vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
* weak cross-coupled inv_1 pairs pull the complementary edges together
* (without them: 18..22 ps of skew on the falling edge, bench runs)
xlu1 upb up vdd vss sg13g2_inv_1
xlu2 up upb vdd vss sg13g2_inv_1
xld1 dnb dn vdd vss sg13g2_inv_1
xld2 dn dnb vdd vss sg13g2_inv_1
* wire estimates: the reset net spans both flip-flops; each output runs to the
* pump's switches and the window's gates
cwr rstb vss 2f
cwu up vss 2f
cwub upb vss 2f
cwd dn vss 2f
cwdb dnb vss 2f

* ---- lock sampler, ref side: replica of the in-lock pulse
xfru qru qnru ref vdd rstru vdd vss sg13g2_dfrbp_1
* replica NAND: both inputs on the replica Q (the later of the two in lock)
xnru nbru qru qru vdd vss sg13g2_nand2_1
xdru nbdru nbru vdd vss sg13g2_dlygate4sd1_1
* replica AND: en on its second input, as in the real reset path
xaru rstru nbdru en vdd vss sg13g2_and2_1
* W: qnru rises at ref + T_rep; dlygate4sd3_1 then dlygate4sd1_1 add 490 ps
* at tt (355 fast, 700 slow, from a run of the kit cells loaded by 3 fF); less
* the replica's lead on the real in-lock pulse (20-45 ps) and the sample
* flip-flop's setup (about 80 ps at fast), the window is about +-300 ps at tt
* (phase sweeps: doc/failures/pfd-sampler-window.md; with a buf_1 in place of
* the dlygate4sd1_1 the window was only -170..+190 ps at fast)
xwu wu qnru vdd vss sg13g2_dlygate4sd3_1
xwu2 sclku wu vdd vss sg13g2_dlygate4sd1_1
* sample: oku = 1 when up was low (qnu high) at ref + T_rep + W
xsu oku oknu sclku qnu en vdd vss sg13g2_dfrbp_1

* ---- lock sampler, fb side (same cells)
xfrd qrd qnrd fb vdd rstrd vdd vss sg13g2_dfrbp_1
xnrd nbrd qrd qrd vdd vss sg13g2_nand2_1
xdrd nbdrd nbrd vdd vss sg13g2_dlygate4sd1_1
xard rstrd nbdrd en vdd vss sg13g2_and2_1
xwd wd qnrd vdd vss sg13g2_dlygate4sd3_1
xwd2 sclkd wd vdd vss sg13g2_dlygate4sd1_1
xsd okd oknd sclkd qnd en vdd vss sg13g2_dfrbp_1

* ---- registered ph_ok
xok okb oku okd vdd vss sg13g2_and2_1
* ref falling edge: the samples (ref + about 0.8 ns) are settled by ref + 2.5 ns
xrn refn ref vdd vss sg13g2_inv_1
* dummy inverter on fb: equal load on ref and fb, so no static phase offset
xfn fbn fb vdd vss sg13g2_inv_1
xfo ph_ok phnok refn okb en vdd vss sg13g2_dfrbp_1
.ends pfd
