* small level for tests/test_noise.py: instance lines, a continuation, a two-sided varactor
.subckt tias_analog ref_in out_p out_n b0 b1 b2 fallback preset pump_en pfd_en
+ trim0 vdd vss
xbias ib_vco ib_ctl vdd vss bias
xmode diffmode fallback vdd vss sg13g2_inv_1
xctl vn ct diffmode ib_ctl vdd vss ctlbuf
xvco tank_p tank_n ct ib_vco vdd vss vco
xcoil tank_p tank_n ct vss coil
xvar tank_p tank_n vp vss varactor
xbank tank_p tank_n b0 b1 b2 vdd vss bank
.ends tias_analog
