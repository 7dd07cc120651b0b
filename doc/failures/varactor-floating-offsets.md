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
