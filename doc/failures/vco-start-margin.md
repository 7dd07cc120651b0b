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
pair's output conductance (0.93 mS a device at slow against 0.24), which is part of G_tank:
the tank's Q at resonance falls from 7.95 to 7.2 at slow.

**The width from the oscillating tank, not from f0 at the operating point.** The first pick,
360 um / 0.13 um with no fixed MIM, kept the operating point's f0 within 0.3 to 1.1 % of before,
but the oscillating band fell further: the model bench at slow (`signoff sim signoff/tias.toml
model --corner slow`, 06:38 to 07:09 UTC) gave f_high_ghz 6.426 against 6.510, overlap_min 0.797
against 0.920; one sweep of band 0 at fast, -40 C (osc.sweep_full by hand under tools/devsim,
07:10 UTC) 6.272 GHz at vd 0.19 V, against 6.474 before, 2 % above the row's 6.15. The same sweep
(07:11 to 07:15 UTC) with 312 um: 6.569 GHz, with 336 um: 6.415 GHz; band 3 at tt, 27 C, vd 0.40 V
with 336 um 6.013 GHz against 6.030 with the cells before. The margin rises a little as the width
falls (the tank's f0 rises): 2.338 at slow with 336 um against 2.324 with 360 um.

**Fix.** The pair at 336 um / 0.13 um a side (56 fingers of 6 um, as before), the 84 fF fixed
MIM a side removed: gate area 43.7 against 49.9 um^2, the bands where they were (above). The pair's
common source sits lower, |V_GS| about 0.51 V against 0.61 V, so the tail gains about 0.1 V of
V_DS at vn 0.46 V.
gm_margin 2.92 / 2.33 / 3.42 (tt / slow / fast, `signoff sim` of the vco bench, 2026-12-23 20:20-20:25 UTC) and 2.59 to 3.11 at the four crossings (20:38-20:54 UTC); the
crossings' core-current spread over vn is 0.73 to 4.54 % (it was 11.1 % at fast-hot, 8.0 % with
bcs passives and ss devices, doc/failures/vco-crossing-tail-var.md). The tank swings more while
oscillating (band 0, fast, -40 C: 0.85 against 0.79 V) and each band's tuning gain is about a
tenth lower (band 3 at tt, vd 0.32 to 0.48 V: 640 against 718 MHz/V). The model bench at
slow with these cells (07:32 to 08:00 UTC): f_low_ghz 5.406, f_high_ghz 6.573, overlap_min 0.801,
span_steps_min 1.843, every range row met. Runs in doc/vco.md ("The core's start-up margin") and
doc/crossings.md.
