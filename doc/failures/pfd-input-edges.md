# pfd: unequal edges at the two inputs

**Seen.** With the real refbuf and div15 driving the first PFD (development deck, tt, run
/tmp/pfdh/e0) fb rose in 66 ps (20 to 80 %) against ref's 24 ps, and up was 20.1 ps wider
than dn at zero phase error (ref to up 307.6 ps, fb to dn 328.1 ps); the first loop's
review measured 24.6 ps with fb's 80 ps edge.

**Cause.** div15's output inverter (1.5/1 um) drove the PFD's 11 fF of clock pins, and a
flip-flop's clock inverter takes a slow edge later than a fast one.

**Fix.** Both inputs go through the same two inverters inside the cell (first one
1 um NMOS, 0.3 um PMOS: 2.8 fF of input, a low trip point for the rising edge). fb now
rises in 35 ps (tt). What is left, 9.6 ps at tt, 12.9 at slow and 6.7 at fast (`signoff sim
signoff/tias.toml pfd --corner C`, row pfd_width_diff, pending), is fb's edge still being
about twice as slow as ref's (35 against 19 ps at tt, 48 against 26 at slow): in the same deck with fb sharpened by an inverter pair of refbuf's output
size the width difference was 3.2 ps (/tmp/pfdh/s1). Tried (tt, dev deck without the pump): the first
inverter's PMOS at 0.75, 0.5, 0.3 and 0.15 um against a 0.5 or 1 um NMOS, a tiny second
stage, a four-inverter skewed chain (10.2 to 8.9 ps), and an equal RC low-pass (7.8 kohm
rppd, 6 fF MIM) before each first inverter (10.1 ps): no better. The rest of the cure is a stronger
output stage in div15 (not this cell).
