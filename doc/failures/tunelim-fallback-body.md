# tunelim: lim_hi 27 mV early in fallback

Seen: tunelim bench at tt, fallback (vn = 0, vd = vp): lim_hi rose at vd 0.583 V instead of
0.61 V; in differential mode it was within 1 mV.

Cause: in fallback the NMOS follower on vp (0.61 V) and its twin on thh_p (0.805 V) sit at
different source voltages, so their body effects differ.

Fix: the lim_hi PMOS followers (on vn = 0 and thh_n = 0.195 V) got their bulks on vdd, whose
body effect cancels the NMOS pair's, as in cmwin. Afterwards lim_hi in fallback is within
2.2 mV at every corner.
