# vco: the core's start-up margin was under 2 at tt and slow

**Seen.** Bench vco (`signoff sim signoff/tias.toml vco --corner C`, 2026-12-22 19:36 to 19:42 UTC,
schematic): gm_margin, the pair's gm / 2 over the tank's loss at resonance, 1.92 at tt, 1.49 at
slow, 2.33 at fast; at the crossings (doc/crossings.md, same bench by hand) 1.91 at slow-cold,
1.74 at fast-hot with 1.14 V, 1.65 with bcs passives and ss devices. Design review K4 asks 2 at
every corner and crossing.

**Cause.** The pair (192 um / 0.26 um a side) ran in strong inversion: at slow, 1.36 mA a side
gave gm 9.7 mS, gm/Id 7.2 at |V_GS| 0.61 V. The current cannot grow (the centre-tap buffer's
4.0 mA at fast, the V/R reference's corner spread of 1.41 leaves 2.7 mA at slow; 6 % more I_ref
gave a fifth of that in margin, doc/vco.md). A wider pair at the same length adds more
capacitance than gm: the tank's f0 falls, and with the coil's series loss its parallel loss
rises as 1/f0^2, so the margin falls.

**Attempts** (design runs, benches/dev/vco_gm.py: the vco bench's operating point and .ac at
band 3, vd 0.40 V, slow corner, 2026-12-23 06:11 to 06:14 UTC, schematic; vn 0.46 V, the least
of the three points; f0 the group's resonance there, 5.843 GHz as built):

| pair a side (fixed MIM a side) | gm/Id | f0 GHz | G_tank mS | margin |
|---|---|---|---|---|
| 192 um / 0.26 um, 84 fF (as built) | 7.18 | 5.843 | 3.250 | 1.486 |
| 288 / 0.26, 84 fF | 8.40 | 5.212 | 3.871 | 1.486 |
| 384 / 0.26, 84 fF | 9.39 | 4.760 | 4.490 | 1.428 |
| 576 / 0.26, 84 fF | 10.88 | 4.139 | 5.711 | 1.296 |
| 288 / 0.18, none | 9.74 | 5.831 | 3.369 | 1.974 |
| 312 / 0.15, none | 10.89 | 5.911 | 3.408 | 2.181 |
| 336 / 0.15, none | 11.17 | 5.784 | 3.513 | 2.168 |
| 312 / 0.13, 84 fF | 11.79 | 5.863 | 3.573 | 2.250 |
| 336 / 0.13, none | 12.08 | 5.943 | 3.520 | 2.338 |
| 360 / 0.13, none | 12.34 | 5.823 | 3.618 | 2.324 |
| 384 / 0.13, none | 12.59 | 5.711 | 3.717 | 2.307 |

A shorter pair has less gate capacitance a um and runs nearer weak inversion at the same
current; at equal f0 the fixed MIM's place is better spent on pair width. Its cost is the
pair's output conductance (0.94 mS a device at slow against 0.24), which is part of G_tank:
the tank's Q at resonance falls from 7.95 to 7.17 at slow.

**Fix.** The pair at 360 um / 0.13 um a side (60 fingers of 6 um, as before), the 84 fF fixed
MIM a side removed: the same gate area (46.8 against 49.9 um^2), f0 within 0.3 to 1.1 % of
before at the corners (lower). The tail sits higher, |V_GS| 0.50 to 0.51 V against 0.61, so it also
gains about 0.1 V of V_DS at vn 0.46 V. gm_margin 2.90 / 2.32 / 3.41 (tt / slow / fast) and
2.56 to 3.11 at the four crossings; the crossings' core-current spread over vn falls to 0.45
to 2.10 % (it was 11.1 % at fast-hot, 8.0 % with bcs passives and ss devices,
doc/failures/vco-crossing-tail-var.md). Runs in doc/vco.md ("The core's start-up margin") and
doc/crossings.md.
