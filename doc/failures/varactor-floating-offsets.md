# varactor: staggered offsets riding on the centre tap (attempt 7), the steps and what is left

Design runs, 2026-12-23, schematic: the cell alone (benches/dev/varactor_cell.py: gates driven by
a 6 GHz sine, 0.28 V a side, around vn; large-signal C, loss, and dC/dvcm against dC/dvd at vd
0.40 V, vcm 0.47 / 0.50 / 0.53 V), its C after a 0.08 V vd step (benches/dev/varactor_step.py),
then the osc, cmrr and vco bench scripts with the candidate (doc/vco.md, attempt 7).

1. Seen: the low segment's gates need 0.20 to 0.25 V below the tank's level, 0.05 to 0.10 V at
   vd 0.40 V (vn 0.30 V) and below 0 V past vd 0.5 V, with a 0.21 V swing on them. Cause: no
   current source to a fixed node works there (the sixth attempt's sinks left saturation and
   conducted backwards; dC/dvcm -75 fF/V, 10.6 dB in the cell alone). Fix: the gates take their
   DC through a resistor R_q, with no DC current, from a quiet node vq that a loop holds 0.20 V
   below the sensed tank level (a string from vdd into a pull-down in triode, a PMOS pair on the
   string's tap and the sensed level). With ideal sources for the high segment: 55 to 75 dB.
2. Seen: with the high segment's offset made as before (a PMOS source into its gate through R_g
   from the tank), 36 to 39 dB in the cell alone at tt, 2.4 to 3 fF/V. Cause: the source's drain
   junction sits on the swinging gate and its capacitance follows the tank's level (an ideal source
   there gives 55 to 75 dB; a small cascode on the gate gave the same 36 dB). Fix: the high
   segment also takes its DC from a quiet node vh through R_q.
3. Seen: a second loop for vh (PMOS pull-up) met 50 to 58 dB at tt but 33 to 40 dB at fast: the
   pull-up's gate (vdd - |V_GS|) left the pair's output range (below cts + |V_GS| of the pair) at
   ff, 1.26 V; an NMOS pull-down with a sink on the sense tap read 29 to 37 dB (the sink at 0.13 to
   0.44 V of V_DS does not hold its current). Fix: vh at the top of vq's own string (25 uA into
   vh, R_h 10 kohm, R_s 8 kohm): 49 to 53.5 / 45.5 to 49 / 48 to 55.6 dB (tt / slow / fast).
4. Seen: the string's top is fed by a current, so vh followed a step of the tank's level only
   through R_h and the high segment's gates (about 15 ns). Fix: 3.75 pF from vq to vh.
5. Seen (open): C after a 0.08 V step is -2.7 % at 18 ns and +3 % at 28 ns at slow (125 C),
   within 1.7 % at 19 ns at tt; the osc bench's settle_err is 2.93 MHz at slow (0.52 tt, 0.04 fast).
   Cause: the level loop (pair 40 uA, Miller 0.32 pF with 1 kohm) rings as it follows the tank's
   level, and R_q with C_c and the gate adds 5 ns. Fix to try: more pair current or a smaller
   Miller capacitor with the pull-down's pole checked at slow, and a feed-forward of the sensed
   level into vq (a capacitor from cts), so the loop corrects only what is left. Cell alone at slow, 125 C (design runs 02:36): the pair
   at 80 uA gives -0.2 % at 18 ns, +1.2 % at 20 ns but +2.4 % at 26 ns; a Miller capacitor of
   0.64 pF with 2 kohm, -9.8 % at 18 ns. A slower part of 1 to 2 % remains after 25 ns in every
   variant, not yet traced.
6. Seen (open): loss 247 to 278 uS a side (tt, 27 C) against 2 to 5 uS for today's cell; the vco
   bench's gm margin 1.88 / 1.48 / 2.27 against 1.92 / 1.49 / 2.33. Cause: R_q from the swinging
   gates to the quiet nodes; for a given time constant the loss grows with C_c (C_c at 3 x the
   gate's largest C already). Fix to try: R_q larger with the segment's own gate C smaller (more,
   narrower segments), weighed against the settling of item 5.
7. Seen (open): the candidate's gain falls above vd 0.50 V at tt and fast (kvco_spread 2.32 / 1.82
   / 2.73 between the circuit's thresholds). Cause: its flat region is about 0.20 to 0.50 V, below
   the thresholds. Fix: thresholds re-centred on it (doc/loop_gain.md: 1.41 to 1.61 there), or the
   high segment's offset raised.
8. Seen (open): cmrr bench on 10 samples 40.80 to 44.02 dB at tt, 39.93 to 42.87 dB at slow
   and 36.54 to 44.61 dB at fast (3 samples under 40), against 45.0 to 55.3 dB with today's cells. Cause: kdm at vd 0.40 V is
   about 20 % lower (the flatter C(vd)), so the core's own common-mode gain weighs more, and the
   cell adds about -1 to -2 MHz/V of its own (its dC/dvcm, 45 to 56 dB in the cell alone). Fix:
   the cell's own dC/dvcm brought below 60 dB of dC/dvd (its paths not yet separated: the level
   loop's tracking, the sensing), or the core's common-mode gain lowered (not this cell's).
9. Open, outside the cell: a vdd port (every deck that places the varactor) and the 44 fF bank unit.

## Attempt 8: the levels' tracking, their matching and their speed

Design runs, 2026-12-23 06:15-07:10 UTC, schematic: the cell alone (benches/dev/varactor_cell.py
--cm, now with --seed N for a mismatch sample drawn from the kit's mismatch sections, and the nodes'
means printed to 0.01 mV), benches/dev/varactor_step.py at slow, 125 C; then the cmrr bench (sign-off
form, by hand) with the cell in cells/ (doc/vco.md, attempt 8).

10. Seen: the cell's own dC/dvcm is all in the levels. With vq and vh taken from ideal sources that
    follow cts (a diagnosis only), dC/dvcm reads 0.00 fF/V at fast, -40 C, nominal and with a
    mismatch sample (seed 3); the segments themselves, their R_q, C_c and the 2f filters on vq and
    vh (a 2 pF xcq and xcqh changed nothing) add none. With the loop: over 60 mV of the tank's level
    vqs moves 59.60 to 59.66 mV (the pair and its mirror have a gain of about 17: x moves 7 mV, the
    pull-down near the edge of triode) and vh 1.2 mV less than vqs (the string's PMOS source, 2 uS
    of output conductance, gives less current as vh rises).
11. Seen: under mismatch (six seeds, fast, -40 C) the offsets spread: vq - cts -0.198 to -0.231 V,
    vh - cts 0.265 to 0.309 V, R_h / R_s from the drops 1.20 to 1.58. Cause: rhigh's local sheet
    variation is 5 % um / sqrt(area): at 0.5 um x 2.3 to 3.1 um each resistor varies by 4 to 5 %.
    Since the offsets set where L's and H's steps sit, the spread moved dC/dvd (192 to 251 fF/V
    across these seeds and the ideal offsets) and with it the loop's tracking share (dC/dvcm 0.13 to
    1.11 fF/V). Fix: R_h and R_s 6 um wide (the ratio within about 1 %); the cmrr bench's kdm at
    fast then spans -477 to -518 MHz/V over 10 samples where it spanned -439 to -535.
12. Tried for the loop's gain: the pair at L 1 um with the mirror at 2 um moved vqs's shortfall from
    0.34 to 0.25 mV per 60 mV but slowed the step at slow (-6.2 % at 18 ns, +4.8 % at 32 ns); a
    cascode under the tail and the pair's wells on their source left it at 0.23 mV. Not taken.
13. Fix taken for the tracking: a cascode on the string's source (vh then follows as vqs does) and
    R_x from vdd into vqs, whose current falls as the level rises, so that vq rises a little more
    than vqs and cancels, in the segments' C, what the loop leaves behind (L carries about twice
    H's share of dC/dvd at vd 0.40 V). Cell alone, dC/dvcm against dC/dvd at vd 0.40 V:
    without R_x +0.66 / +0.91 fF/V (fast / tt) at 25 uA; with the string at 100 uA and the pair
    at 80 uA (item 14) and R_x 70 kohm: -0.01 / -0.87 / -1.51 fF/V (fast / tt / slow) against
    211.9 / 259.6 / 283.6 fF/V (84 / 50 / 45 dB). R_x 450 kohm at 25 uA gave -0.18 / -0.49 / -0.21.
    The cancellation is larger at slow than at fast: the loop's shortfall moves with the corner.
14. Seen (item 5): a rising tank level (a descending vd step) is slew-limited: vq and vh with their
    gate networks (about 3.5 pF, xcff included) rise only on the string's 25 uA, and vh's charge
    from the H gates relaxes through xcff and the string (3.75 pF x 18 kohm, about 65 ns). Fix: the
    string at 100 uA (R_h 2.65 kohm, R_s 1.9 kohm) and the pair's tail at 80 uA. C after a 0.48 to
    0.40 V step at slow, 125 C (the cell as taken, 07:40 UTC): -0.4 % at 18 ns, +0.2 % at 20 ns,
    +1.2 to +1.3 % from 28 to 40 ns; vq within 1 mV of its final value from 12 ns. The seventh
    attempt's cell: -2.7 % at 18 ns, +3.1 % at 28 ns; the 100 uA string with the 40 uA tail: -1.5 %
    at 18 ns, +1.4 % at 32 ns; the same with xcff at 1 pF: +1.7 % at 32 ns. Today's varactor (two
    devices, gates on the tank) shows +0.9 % from 12 to 40 ns against its value at 100 ns, a slow
    part of the MOS device itself, not of the levels.
15. Headroom (slow, 1.14 V, 125 C, vd 0.12 V, vcm 0.53 V, the highest vh): vh 0.690 V, the
    cascode's source 0.814 V, its gate 0.308 V: 0.33 V across the string's source, 0.12 V across
    the cascode, at the edge of its saturation at this one point.

Status after attempt 8 (the cell in cells/, doc/vco.md): item 8 closed (cmrr bench, 10 samples:
52.1 to 72.0 dB at tt, 46.7 to 55.7 at slow, 45.9 to 69.9 at fast); item 9 closed (the vdd port in
every deck that places the cell, the 44 fF unit in the bank); item 5 narrowed, not closed (the model
bench's settle_err_mhz at slow 1.37 against 2.93: the slow part of item 14 remains); item 6 unchanged
(loss 262 to 279 uS a side; the vco bench's gm margin at slow 1.479 against 1.49 with today's cell);
item 7 unchanged (kvco_spread 1.94 at slow between today's thresholds).

## Attempt 10: the settling at slow

16. Seen: with attempt 8's cell the slow sweep, once it ran whole, read settle_err_mhz 3.20 (design
    runs of 2026-12-23 on a branch not kept): ten ns after a step the varactor's vp port still
    returned about 2 uA as its gates settled, and the filter's 4.5 kohm turned it into a frequency
    tail once the sweep's aid let go. Fix: the level loop's Miller capacitor (0.32 pF with 1 kohm)
    out and the feed-forward capacitor vq to vh 3.75 to 7.3 pF (it now sets the loop's dominant
    pole at vq); with it 0.617 / 1.437 / 0.938 MHz (tt / slow / fast, design runs 13:28-13:33 UTC
    on that branch).
17. Seen: the quarter of a level step that C_c does not carry reaches the gates through R_q, whose
    5 ns time constant left the slow reading 1.0 MHz off at 20 ns. Fix: R_q 5.4 / 6.9 to 3.1 / 3.9
    kohm (L / H), 2.9 ns; the model bench then reads settle_err_mhz 0.44 / 0.31 / 0.20 (tt / slow
    / fast, runs of 2026-12-23 20:27-21:55 UTC, schematic; doc/vco.md, attempt 10).
18. Seen (open): the cost is loss. R_q's loss grows as 1 / R_q, and the vco bench's gm_margin reads
    1.809 / 1.416 / 2.181 (`signoff sim signoff/tias.toml vco --corner tt,slow,fast -j 1`,
    schematic, 2026-12-23 21:58-22:05 UTC) against 1.92 / 1.49 / 2.33 with version 3's varactor
    and 1.479 at slow with attempt 8's cell (no row; design review K4 asks 2).
