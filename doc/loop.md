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
2. Settle: the same group for 100 ns at the predicted vd; the frequency of its last
   30 ns (after the control pair and the tail settle from the tank's start) sets vd
   at the lock point.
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

## What the runs showed (design runs by hand, schematic)

| corner | phase_err_ps | phase_pp_ps | count_err | correction_ok | power_mw |
|---|---|---|---|---|---|
| tt | 44.0 | 6.5 | 0 | 0 | 12.77 |
| fast | 25.6 | 0.96 | 0 | 0 | 14.01 |

The loop locks from +97.6 ps; the phase error undershoots to about -70 ps at tt after
35 cycles and relaxes with the filter zero's time constant (about 50 cycles), so the
last ten cycles still carry the tail. The first correction has the wrong sign: the
pump's first pulse pair after a long idle (the PFD held in reset while the oscillator
settles) moves vd up although up dominates; from the second cycle on, the pump moves
vd the right way. The cause is the far-side switched sources, whose internal nodes
leak while idle (doc/failures/loop-first-pulse.md). The sign-off run's figures are in
the README.
