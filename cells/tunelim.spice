* tunelim: tuning-limit comparators on vd = vp - vn, 10 to 16 mV of hysteresis each.
.subckt tunelim vp vn lim_hi lim_lo ibias thh_p thh_n thl_p thl_n vdd vss
* lim_hi when vd > thh_p - thh_n (0.50 V), lim_lo when vd < thl_p - thl_n (0.22 V). Each input goes
* through a follower of its threshold's follower's type: X = (F(vp) + F(th_n))/2, Y = (F(vn) + F(th_p))/2,
* so X - Y = (vd - th_p + th_n)/2. Hysteresis: a sink of about 0.25 uA on the mirror's diode side
* while the output is high, 10 to 16 mV in vd over the corners (static, schematic and drawn): above
* the reference ripple on vd in lock (about 1.4 mV) and the ladder's share of supply noise, at most a
* quarter of the distance that a drift step moves vd (a band step at the largest gain, 60 mV or
* more), so a step always releases it.
* ---- bias: 20 uA diode (W = 8 um, L = 1 um); 5 uA legs W = 2 um; PMOS diode at 5 uA
xnb ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
xnb1 pb ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* ======== lim_hi
* NMOS followers W = 4 um, L = 0.5 um at 5 uA (sinks W = 2 um, L = 1 um)
xa1 vdd vp a1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xa1b a1 ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xa2 vdd thh_p a2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xa2b a2 ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* PMOS followers W = 8 um, L = 0.5 um, 5 uA (sources W = 4 um, L = 1 um); bulk on vdd: in fallback
* (vn at vss) their body effect cancels the NMOS followers' (vp 0.50 against thh_p 0.75 V)
xa3 vss vn a3 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xa3b a3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xa4 vss thh_n a4 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xa4b a4 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* X = (F(vp) + F(thh_n))/2, Y = (F(vn) + F(thh_p))/2: each arm two rhigh w = 1 um, l = 100 um in
* series (~280 kohm): in fallback the two pairs carry unequal voltages (vn at vss), and the current
* each pair draws through its followers shifts their VGS; long arms keep that current near 1 uA
xra1 a1 xa1 vss rhigh w=1u l=100u
xra1s xa1 xa vss rhigh w=1u l=100u
xra4 a4 xa4 vss rhigh w=1u l=100u
xra4s xa4 xa vss rhigh w=1u l=100u
xra3 a3 ya3 vss rhigh w=1u l=100u
xra3s ya3 ya vss rhigh w=1u l=100u
xra2 a2 ya2 vss rhigh w=1u l=100u
xra2s ya2 ya vss rhigh w=1u l=100u
* comparator: + xa, - ya; tail 4 uA (W = 1.6 um); pair W = 4 um, L = 0.5 um; loads 2 um/0.5 um
xat at ibias vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xac1 ad xa at vss sg13_lv_nmos w=4u l=0.5u ng=1
xac2 ao ya at vss sg13_lv_nmos w=4u l=0.5u ng=1
xac3 ad ad vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xac4 ao ad vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* second stage, balanced at zero input: 2 uA PMOS (= load) into a 2 uA sink; ao2 = NOT comp
xac5 ao2 ao vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xac6 ao2 ibias vss vss sg13_lv_nmos w=0.8u l=1u ng=1
* inverter (L = 0.26 um, low crossover current): ah = comp_hi
xai1 ah ao2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
xai2 ah ao2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
* hysteresis: W = 0.5 um, L = 10 um on the 20 uA diode (0.23 uA at tt), switched by ah; lim_hi's NMOS
* followers pass less of vd (body effect), so its sink is smaller than lim_lo's
xah1 ahs ibias vss vss sg13_lv_nmos w=0.5u l=10u ng=1
xah2 ad ah ahs vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* output buffer
xao1 ahb ah vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xao2 ahb ah vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xao3 lim_hi ahb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xao4 lim_hi ahb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* ======== lim_lo: all PMOS followers, bulk on source, W = 8 um, L = 0.5 um, 5 uA (an NMOS follower
* on vp = 0.22 V in fallback would be cut off)
xb1 vss vp b1 b1 sg13_lv_pmos w=8u l=0.5u ng=2
xb1b b1 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xb2 vss thl_p b2 b2 sg13_lv_pmos w=8u l=0.5u ng=2
xb2b b2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xb3 vss vn b3 b3 sg13_lv_pmos w=8u l=0.5u ng=2
xb3b b3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xb4 vss thl_n b4 b4 sg13_lv_pmos w=8u l=0.5u ng=2
xb4b b4 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* averaging arms as lim_hi's: two rhigh w = 1 um, l = 100 um in series each
xrb1 b1 xb1 vss rhigh w=1u l=100u
xrb1s xb1 xb vss rhigh w=1u l=100u
xrb4 b4 xb4 vss rhigh w=1u l=100u
xrb4s xb4 xb vss rhigh w=1u l=100u
xrb3 b3 yb3 vss rhigh w=1u l=100u
xrb3s yb3 yb vss rhigh w=1u l=100u
xrb2 b2 yb2 vss rhigh w=1u l=100u
xrb2s yb2 yb vss rhigh w=1u l=100u
* comparator: + yb, - xb (high when vd < threshold)
xbt bt ibias vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xbc1 bd yb bt vss sg13_lv_nmos w=4u l=0.5u ng=1
xbc2 bo xb bt vss sg13_lv_nmos w=4u l=0.5u ng=1
xbc3 bd bd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xbc4 bo bd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xbc5 bo2 bo vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xbc6 bo2 ibias vss vss sg13_lv_nmos w=0.8u l=1u ng=1
xbi1 bh bo2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
xbi2 bh bo2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
* hysteresis: W = 0.5 um, L = 7.4 um (0.29 uA at tt), switched by bh
xbh1 bhs ibias vss vss sg13_lv_nmos w=0.5u l=7.4u ng=1
xbh2 bd bh bhs vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbo1 bhb bh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbo2 bhb bh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbo3 lim_lo bhb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbo4 lim_lo bhb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tunelim
