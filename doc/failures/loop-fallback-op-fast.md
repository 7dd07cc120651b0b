# The loop bench's fallback operating point at fast with the integrated cells

Seen: `signoff sim signoff/tias.toml loop --corner fast` on the integration of s8-int, s8-v4 and
s9-bscale (run of 21:40-22:00 UTC, schematic): the loop locked (mean of the last ten -20.99 ps,
drift -1.23 ps), but fallback_power()'s first operating point, the whole deck with the preset
high in differential mode, was missed on all three tries (KLU, KLU with the shunt, sparse):
Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice's transient op
(cut to 1 ns) ended at i(vdd) = -54.4 mA, an unsettled value. So the bench failed.

## Cause

Op-only decks made from that run's fallback_differential deck (fast, band 3, vd 0.3750 V,
schematic), 22:09-22:23 UTC. A block "left out" is its subcircuit replaced by 1 Gohm from each
port to ground.

| deck | way ngspice took | i(vdd) |
|---|---|---|
| as the bench wrote it (first guess: the group's and front's ops, preset low) | all fail, transient op | -54.4 mA |
| first guess: the closed run's first point (tank at the centre tap) | all fail | -54.4 mA |
| the same, s8-int's varactor in place of version 4's | all fail | |
| the same, icpsel an ideal 0.2957 vdd source | all fail | |
| the same, the pump, the window, the PFD or the reference buffer left out (one at a time) | all fail | |
| the same, tunelim left out | dynamic gmin | -17.48 mA |
| the same, div15 left out | dynamic gmin | -17.18 mA |
| the same, the oscillator core left out | source stepping | -13.45 mA |
| the same, every block ahead of the group left out | dynamic gmin | -16.09 mA |
| first guess: the op of the deck without tunelim | Newton, 2 s | -17.555 mA |
| the group's op at the preset low, the front's at the preset high | all fail | -54.4 mA |
| the group's and the front's ops both at the preset high | Newton | -17.555 mA |

So the deck has an operating point (Newton finds it from a close guess) and no one cell is at
fault: leaving out any one of tunelim, div15 or the core lets it converge, the varactor and
icpsel of this integration do not. The first guess was the trouble: the group's and the front's
ops are taken with the preset low, so the preset's buffer, the filter's switch drivers and the
window's logic sat at the other rail, and vp, vn 27 and 24 mV off the preset point (0.7146 and
0.3360 V at the preset high: the pump and the window pull on the switches). Why s8-int alone
converged from the same kind of guess was not run.

## Fix

fallback_power() takes each mode's first guess from the group's op and then the front's (held by
it), both with the preset high in that mode (preset_state(); each an op alone with the transient
op cut to 1 ns); the group's op there is tried once more from the group's op at the preset low;
where either is missed, the preset-low guess as before. No check eased: a try that only the
transient op ends still fails. benches/dev/fallback_op_guess.py runs fallback_power() alone on a
finished run's folder.

- By hand at vd 0.3750 V (22:22 UTC, the group's op at the preset high found at once): both modes'
  ops found at the first try, differential -17.555 mA, fallback -18.210 mA, fallback less
  differential 0.825 mW, 45 CPU-s.
- `signoff sim signoff/tias.toml loop --corner fast` with the first form (no second group op),
  22:23-22:46 UTC: locked (45 cycles, mean of the last ten -20.99 ps, drift -1.23 ps), but at the
  bench's vd 0.37502 V the group's op at the preset high was missed, so differential mode started
  from the preset-low guess and failed as before.
- By hand on that run's folder at vd 0.37502 V with the second group op (22:47-22:49 UTC):
  differential's group op found from the preset-low group op, its whole op at the first try
  (-17.555 mA); fallback mode's group op missed both ways, its whole op from the preset-low guess
  missed on KLU with and without the shunt and found on the sparse solver (-18.210 mA); 0.825 mW,
  115 CPU-s. The same command at tt (22:24-22:46 UTC, the first form) ran whole: every row met,
  19.761 mW, fallback 20.161 mW (delta 0.40 mW), lock phase 18.683 ps, drift 4.89 ps.
- The whole run at fast with the second form was started at 22:48 UTC
  (build/signoff/lop-loop-fast2) and had not ended at this note's commit.

The guess is still fragile (a 20 uV change of vd moved the group's op at the preset high from
found to missed): fallback mode's op is found only by its third try.
