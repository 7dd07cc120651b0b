# pfd: in-lock pulses short of the rails on the drawn pump's inputs

**Seen.** The drawn pump presents 32 to 35 fF at each of up, upb, dn and dnb (extraction,
doc/pump_layout.md) against a few fF in the schematic. With 35 fF added on each output
(benches/dev/pfd_load.sp, tt, schematic, 22 Dec 17:56) the PFD's in-lock pulses reached only
0.91 V (up) and 0.84 V (dn), upb and dnb fell only to 0.06 and 0.10 V, and the width
difference at zero phase was 18.6 ps (+52.0 ps at +150 ps phase error, -38.4 at -150: a dead
zone). The pump bench with 35 fF more on each PFD output (`tools/devsim --prepare`, the pfd
cell's four output wire estimates raised from 2 to 37 fF, `python3 benches/pump.py`, tt,
schematic pump) put the trim at its end code 15 and gave a static phase of 51.1 ps (row
static_phase_stretch at most 15), the fallback phase 53.3 ps, the window's pull 5.44 fC.

**Cause.** up was an inv_2 behind an always-on transmission gate, upb a 2.8/1.48 um driver:
into about 45 fF (35 fF and the pump's 8 um of switch gates) their edges took 90 ps or more
(20 to 80 %), longer than half the 150 to 190 ps in-lock pulse.

**Fix.** Each output ends in a kit buf_8 (input 5.6 um of gate, a fan-out of 3 from the inv_1
before it, and 3 into 45 fF): up = buf_8(inv_1(transmission gate(xu))), upb =
buf_8(inv_1(inv_1(xu))); dn and dnb the same. The nand2_2 now drives the gate and one inv_1
(lighter than before). With 35 fF on each output (benches/dev/pfd_load.sp, schematic, 22 Dec
18:10 to 18:22) the pulses reach the rails at every corner:

| figure (35 fF on each output) | tt | slow | fast |
|---|---|---|---|
| up / dn peak in lock (V) | 1.237 / 1.236 | 1.174 / 1.173 | 1.297 / 1.296 |
| up rise / fall, dn rise / fall (ps, 20 to 80 %) | 38.2 / 33.8, 38.5 / 34.0 | 52.9 / 48.2, 53.2 / 48.4 | 27.6 / 25.1, 27.6 / 25.3 |
| upb fall / rise, dnb fall / rise (ps) | 32.0 / 35.9, 32.3 / 36.1 | 45.5 / 49.5, 45.6 / 49.9 | 23.8 / 26.0, 24.1 / 26.1 |
| skew up-upb, dn-dnb, rising / falling (ps) | -1.0 / 3.2, -1.0 / 3.3 | 0.1 / 3.8, 0.0 / 4.0 | -0.9 / 2.0, -0.9 / 2.0 |
| width difference at 0, +150, -150 ps (ps) | 1.39, 2.69, -0.33 | 1.73, 2.91, -0.33 | 0.87, 1.81, -0.36 |
| up / dn width in lock (ps) | 188.6 / 187.2 | 267.3 / 265.5 | 139.6 / 138.7 |

The pump bench with the same 37 fF wire estimates (as above, tt) gives trim code 8, static
phase 4.24 ps, spur -53.55 dBc, window pull 6.73 fC, fallback phase 21.1 ps.

**Cost.** The in-lock overlap grows from 176 to 189 ps at tt (267 slow, 140 fast; pfd bench),
as the lighter xu node falls sooner; the PFD draws 170 uA at tt against 126. On the schematic
pump (`signoff sim signoff/tias.toml pump --corner tt`) the spur rises from -54.47 to -53.21 dBc
(row at most -42) while the static phase falls from 13.2 to 2.45 ps: the window injects for the
union of up and dn, so a longer, sharper overlap injects more a cycle.

**Tried** (tt, dev deck with 35 fF): the old structure scaled twice (transmission gate of inv_2's
devices, inv_4 for up, inv_2 and a 5.6/2.96 um driver for upb): up peaked at 1.12 V, dn 1.07 V,
up rising in 77 ps, offsets 13.0 / 28.3 / -13.9 ps at 0 / +150 / -150 ps. With the buf_8 stage,
nand2_1 output gates (to shorten the overlap): 168 ps wide, but the offset at +-150 ps became
+8.8 / -7.6 ps and the up-upb rising skew 6.2 ps. A weak 0.5 um PMOS in the NOT Q_N inverters
(later pulse start): 156 ps wide, spur -54.17 dBc on the pump bench, but offsets +5.2 / -3.5 ps
at +-150 ps: the short pulse of the later input shrinks when its start nears the reset. Both
reverted: the nand2_2 and inv_1 keep the PFD linear through zero.
