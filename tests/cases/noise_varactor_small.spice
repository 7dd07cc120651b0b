* small varactor for tests/test_noise.py: R_ct from vp to the well node w
.subckt varactor g_p g_n vp vss
xrct vp w vss rppd w=2u l=3.2u
xcf1 w vss cap_cmim w=31.6u l=31.6u
xva w g_p w w sg13_lv_pmos w=66u l=0.26u ng=11
xvb w g_n w w sg13_lv_pmos w=66u l=0.26u ng=11
.ends
