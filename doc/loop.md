# The transistor loop (loop bench)

`benches/loop.py` is the sign-off bench `loop`: Tias's whole loop with every analog
block as transistors (levels/tias_analog.spice over the cells), at one corner. The
logic's outputs are preset codes through kit buffers (band, mode, preset, trim code
8, pump enable high; the PFD's enable closes the loop); the reference is a 200 MHz
pulse with 60 ps edges through 50 ohm into refbuf; out_p/out_n drive adcload. The
only sources in the deck are the supply, the reference generator and the logic's
register levels ahead of the kit buffers.

## Runs at each corner

1. Band: the oscillator group alone (vco, coil, varactors, bank, ctlbuf, bias, div2,
   div15, outbuf, adcload; the control pair through 6.8 kohm) at vd = 0.40 V in each
   of the 8 bands, 8 ns each: the band nearest 6.0 GHz, and df/dvd from a second
   point 50 mV higher (negative, as the sign chain needs).
2. Settle: the same group for 80 ns at the predicted vd, the frequency of its last
   25 ns (after the control pair and the tail settle from the tank's start); a second
   run and the secant through the two set vd at the lock point.
3. Closed: the whole loop from that vd (the filter's C1 and C2 preset by .ic), the
   PFD held in reset. At 70 ns the run stops; the deck measures the feedback and
   reference edges, moves the reference's delay so that its edge at the PFD leads a
   feedback edge by 100 ps, sets the PFD's enable 1 ns before it, and resumes for
   80 reference cycles. Step: 40 a 6 GHz cycle (4.17 ps), trapezoidal, KLU.

Figures (definitions in the locked limits): phase_err_ps is the magnitude of the mean
t_fb - t_ref over the last ten reference cycles; phase_pp_ps its peak-to-peak;
count_err the output's cycles (zero crossings of out_p - out_n) in those ten cycles
less 300; correction_ok compares the change of the filter's C1 differential voltage
over the first corrected cycle with the cycle before (C1 integrates the pump's net
charge; the control nodes carry the tank's 2f ripple); power_mw the mean supply power
over the last ten cycles.

## CPU time (design review R9)

Recorded from design runs of this bench by hand (tools/devsim --prepare, schematic,
one core each, 8-core machine with other runs beside them):

| corner | band runs | settle | closed (70 ns + 80 cycles) | total |
|---|---|---|---|---|
| tt (band 4 given, one band run) | 13 s | 56 s | 1430 s | 25 min |
| fast (all 8 bands) | 57 s | 57 s | 1461 s | 26 min |

Under 30 minutes a corner, so the whole transistor loop serves and the split runs of
the specification are not needed. The PFD's lock sampler (248 of its 358 transistors,
kit flip-flops) takes close to half the time: a run without it took 23 s against 42 s
for 10 ns.

## Recorded attempts at the lock rows (schematic)

| run | change before it | tt: err / pp / count / sign | slow | fast |
|---|---|---|---|---|
| 1, by hand, band 4 given | first loop; pump enable and loop closing together | 38.7 / 7.2 / 0 / 0 | - | - |
| 2, by hand, band 4 | pump powered from the start; 60 cycles | 80.9 / 9.9 / 0 / 0 | - | - |
| 3, by hand, band 4 | balanced pump (tail capacitors); one run, reference placed mid-run | 54.2 / 8.8 / 0 / 0 | - | - |
| 4, by hand | 70 ns open phase, 80 cycles, 40 steps a cycle | 44.0 / 6.5 / 0 / 0 (band 4) | no fb (div2) | 25.6 / 0.96 / 0 / 0 |
| 5, `signoff run` in the work tree | steering pump, div2 bias | 91.3 / 16.4 / - / 1 (band 3) | 58.2 / 14.7 / 0 / 1 | 21.8 / 3.0 / 0 / 1 |
| 6, CI on a clean clone | VCO tail filter 12 ns | 77.0 / 15.5 / -1 / 1 | 46.4 / 14.8 / 0 / 1 | 14.2 / 1.2 / 0 / 1 |
| 7, CI on a clean clone | secant settle of the lock point | 71.0 / 13.2 / -1 / 1 | 48.2 / 15.1 / 0 / 1 | 18.3 / 2.9 / 0 / 1 |

Figures: phase_err_ps / phase_pp_ps / count_err / correction_ok. Power at tt 13.56 mW
(run 7). CPU in run 7 (one core each, three corners side by side with the other
benches): band 53-56 s, settle 89-92 s, closed 1339-1482 s: 25 to 27 minutes a corner.

What is left: at tt (band 3) the whole loop runs 6 to 9 MHz faster in its open phase
than the oscillator group alone at the same vd (open_ferr_mhz 7.0 in run 7, 9.3 in
run 6), so the loop closes on a frequency step as well as the 100 ps phase step, and
the phase error (undershoot to about -70 ps, then the filter zero's slow tail, about
50 cycles) has not settled in 80 cycles. The difference between the two decks is not
found yet (candidates: the pump's dummy-node followers, cmwin and tunelim on the
control pair, supply coupling from the PFD). Second, vp carries the two varactors'
6 pF of C_f behind 450 ohm, against about 1 pF on vn (design review S2): the pair's
dynamics are lopsided. Both are open in signoff/pending.
