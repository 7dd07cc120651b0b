# The whole loop's operating point at fast with the logic's clock-root buffers

Seen: clean-clone CI run of 2026-12-23 (03:44 UTC), loop bench at fast (schematic): with the
level carrying the logic's pin loads on ref and fb (a clock-root sg13g2_buf_8 each and the
route's capacitance) and div15's sixth flop (the lock sampler's fbs), the closed deck's
operating point failed on KLU both without and with the 1 Tohm shunt ("Transient op failed,
timestep too small", trouble at xip.xbias.nb), so the loop bench stopped and the fast corner's
lock rows had no figure. The same deck's transient operating point, run alone, converged on
ngspice's own sparse solver (op test of that run's closed0 deck, 2026-12-23 04:30 UTC).

First fix, not enough: the loop bench's start (and the fallback operating points) try a third
way after KLU without and with the shunt, the sparse solver without the shunt. In the
clean-clone CI run of 2026-12-23 04:35 UTC that operating point converged, but to vd 0.245 V
instead of the preset 0.436 V (the .ic values not taken), the symptom that the drawn pump's
extraction showed at fast (doc/failures/loop-extracted-pump-op.md), and the bench stopped.

## Cause

Op-only decks (the transient operating point and the first 20 ps) made from the closed0 deck of
the loop bench at fast (band 3, vd 0.4358 V, schematic), 2026-12-23 06:20 to 06:45 UTC, each with
the group's first guess unless said:

| deck | way ngspice took | vd at t = 0 |
|---|---|---|
| as the bench wrote it | Newton, dynamic and true gmin, source stepping all fail; transient op: timestep too small | none |
| the same on the sparse solver | all fail but the transient op | 0.2455 V (the .ic values not taken) |
| without the buf_8 on ref | all fail but the transient op | 0.2455 V |
| without the buf_8 on fb | all fail | none |
| without both buf_8 | source stepping | 0.4358 V |
| without div15's flop s and its inverters (the PFD's fbs pin at vdd) | dynamic gmin | 0.4358 V |
| without the sampler's four AND gates (clocks and D inputs direct) | dynamic gmin | 0.4358 V |
| with no first guess at all (no .nodeset) | dynamic gmin | 0.4358 V |
| the group's first guess less its div15, buf_8 or tank-side nets (four variants) | all fail | none |
| the group's first guess and, on every other net, that of the converged whole-loop op | Newton, 3 s | 0.4358 V |
| the same, the added nets only on the PFD and reference path, or only on the pump, window and limits | all fail | none |
| the same, the added nets on all of these blocks | Newton, 4 s | 0.4358 V |

So no one cell is at fault: taking out any one of the four changes lets the operating point
converge, and so does dropping the first guess. The first guess covered only the oscillator
group's nets (the group leaves out the reference buffer, PFD, pump, window and limits); the new
cells added nets without one on those blocks (the sampler's gates, fbs, the buffers on ref and
fb), and with the group's guess on every other net the steppings no longer found their way
through the front's logic and comparators. The guess is fine as soon as those blocks' own nets
have one too.

## Fix (in the bench)

A second first-guess run: the front (front_level(): the level without the oscillator's own
blocks, div2's outputs and the output buffer's held by sources at the group's operating point,
the control pair held as in the group) is solved by `op` once, after the group's first guess,
and its node voltages fill the whole loop's .nodeset on every net that the group's leaves out
(start_state()). The sparse-solver try stays as the last way, and the check that the run
starts at the preset stays.

The fallback operating points (preset high) at fast then failed in differential mode on KLU
(transient op: timestep too small; it converged with the shunt), while fallback mode converged,
and the sparse try ran over 20 minutes of CPU in its transient op. Each mode's operating point
is now a run of its own with the same three tries, so differential mode takes the shunt and
fallback mode KLU alone. Run alone from the group's and front's operating points of the runs
below (2026-12-23 07:33 to 07:50 UTC): fallback_delta_mw 0.782 at fast (the same in the fast
run below) (0.818 in the last fast
run before the level's change, doc/loop.md), and at tt and slow 0.391 and 0.125, equal to the
same runs' figures with both modes in one run.

## Runs after the fix (loop bench, schematic, `signoff sim signoff/tias.toml loop --corner C`)

| corner | UTC, 2026-12-23 | start | phase_err_ps | phase_pp_ps | count_err | correction_ok | step_err_pct | open_ferr_mhz | settle_drift_ps | cpu_front_s | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | 07:33 to 08:04 | Newton from the first guess, vd 0.4358 V | 19.978 | 1.805 | 0 | 1 | 3.76 | 0.223 | 1.562 | 16.5 | 1763.6 |
| tt | 06:48 to 07:16 | Newton from the first guess, vd 0.4490 V | 17.037 | 0.622 | 0 | 1 | 6.10 | 0.096 | 2.529 | 21.4 | 1558.7 |
| slow | 07:18 to 07:45 | Newton from the first guess, vd 0.5110 V | 21.133 | 1.412 | 0 | 1 | 12.39 | 0.114 | 4.401 | 11.0 | 1625.8 |

The tt and slow runs had both fallback modes in one run (the split came after them); their
fallback figures are those above. The CPU figures are on a machine shared with other runs (the
closed run 1145 s at tt against 811 s in run 17 of doc/loop.md). The group and front decks that
the bench writes now were compared with the fast run's own (the same lines: the two level
helpers were joined into one after it). Not run: the slow-cold
crossing's start with the front's first guess (doc/failures/loop-op-slowcold.md).
