# pfd: unequal edges at the two inputs

**Seen.** With the real refbuf and div15 driving the first PFD (development deck, tt, run
/tmp/pfdh/e0) fb rose in 66 ps (20 to 80 %) against ref's 24 ps, and up was 20.1 ps wider
than dn at zero phase error (ref to up 307.6 ps, fb to dn 328.1 ps); the first loop's
review measured 24.6 ps with fb's 80 ps edge.

**Cause.** div15's output inverter (1.5/1 um) drove the PFD's 11 fF of clock pins, and a
flip-flop's clock inverter takes a slow edge later than a fast one.

**Fix.** Both inputs go through the same two inverters inside the cell (first one
1 um NMOS, 0.3 um PMOS: 2.8 fF of input, a low trip point for the rising edge). fb now
rises in 35 ps (tt). What was left, 9.7 ps at tt (`signoff sim signoff/tias.toml pfd --corner tt`, 22 Dec 17:45,
schematic), 12.9 at slow and 6.7 at fast, was fb's edge still being about twice as slow as
ref's (35 against 19 ps at tt, 48 against 26 at slow): in the same deck with fb sharpened by an
inverter pair of refbuf's output size the width difference was 3.2 ps (/tmp/pfdh/s1). Tried
(tt, dev deck without the pump): the first inverter's PMOS at 0.75, 0.5, 0.3 and 0.15 um against
a 0.5 or 1 um NMOS, a tiny second stage, a four-inverter skewed chain (10.2 to 8.9 ps), and an
equal RC low-pass (7.8 kohm rppd, 6 fF MIM) before each first inverter (10.1 ps): no better.

**Fix in div15.** fb = NOT r now goes through three inverters (0.5/0.75 um, then refbuf's third
and output inverters, 1/1.5 um and 3/4.5 um), so the PFD's two pins see edges from the same
output stage: fb rises in 17.8 ps against ref's 19.1 at tt (24.2 against 25.7 slow, 13.6 against
14.9 fast). Row pfd_width_diff, `signoff sim signoff/tias.toml pfd --corner C` (22 Dec, 18:30 to
18:40, schematic, with the PFD's buf_8 output stage of doc/failures/pfd-output-drive.md):
1.36 ps at tt, 1.70 at slow, 0.90 at fast (limit 5). div15 draws 0.704 mW at tt against 0.697
before (`signoff sim signoff/tias.toml div --corner tt`), and div_ratio stays met.

**Seen again with the logic's loads (design review K5).** The level gave ref and fb 5 fF
each; the logic's real pins are one clock-tree root buffer (sg13g2_buf_8, 8.6 fF) on each of
its two clock inputs, behind the logic's own input route (20.0 fF on ref_clk, 4.2 fF on fb:
the flow's extraction, `signoff sim signoff/tias.toml flow`, 23 Dec 00:40). With those loads
in the level and in the pfd bench, ref carried about 36 fF and fb about 21 fF, and ref rose in
48.6 ps against fb's 33.3 at tt: pfd_width_diff read 3.81 ps at tt, 5.51 at slow (over the 5 ps
row) and 2.39 at fast (design runs `signoff sim signoff/tias.toml pfd --corner tt,slow,fast`,
23 Dec 01:05 to 01:20, schematic).

**Fix.** refbuf's output inverter from 3/4.5 um to 5.2/7.8 um (ng=2) and its third inverter
from 1/1.5 um to 1.7/2.6 um: the load per width of div15's fb inverter, with fan-out 3 as
there. ref then rose in 34.9 ps against fb's 33.3 at tt (47.9 against 46.0 at slow), and
pfd_width_diff read 1.75 ps at tt, 2.32 ps at slow and 1.26 ps at fast (fb 24.6 against ref
25.9 ps) (`signoff sim signoff/tias.toml pfd --corner fast,tt,slow`, 23 Dec 01:51 to 02:25,
schematic). The whole loop at tt with these loads: doc/loop.md, run 16 (pfd_skew_ps -0.18
against 7.86 before).
