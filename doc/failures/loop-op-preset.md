# Loop: the whole loop started away from its preset at the fast corner

Seen: in the final sign-off runs of the loop bench (doc/loop.md, run 11, work-tree cells
of 05:29, schematic) the whole loop at fast ran 135 MHz above N f_ref in its open phase
at vd 0.418 V, where the oscillator group ran at 5997 MHz; the secant restarts landed at
-111 and -68 MHz. A 40 ns run of the same deck with the control pair saved showed vp
0.33 V and vn 0.14 V from 2 ns on (vd 0.19 V, common mode 0.24 V) instead of the preset
0.709 and 0.291 V.

Cause: at fast the operating point with the .ic preset failed gmin and source stepping
(singular-matrix warnings in the pump's devices); ngspice's last fallback, the transient
op, then "finished successfully" on a state that does not hold the .ic values. The
bench did not check the state it started from. (At tt and slow, and at fast with the
cells of 05:05, the same fallback did take the preset.)

Fix in the bench: it now refuses a run whose vd over 1 to 3 ns is more than 20 mV from the
preset (a BenchError, so the figures are not used); a test holds that case. Not fixed:
why the operating point fails at fast with these cells; the pump's singular nodes are
the first place to look. No loop run was made after this change (the session's end).

Second fix (the same day): `.options rshunt=1e12` (1 Tohm from every node to ground) let
the fast corner's operating point converge on the preset (an op-only deck of the whole
loop at fast, and the clean-clone CI run: fast 24.5 / 1.66 / 0 / 1, slow 33.2 / 1.01 /
0 / 1), but at tt the shunted operating point then stalled in source stepping for over
35 minutes in the same CI run. So the bench starts the whole loop without the shunt,
checks the preset at T_OPEN, and only when the preset was missed starts again with the
shunt (function start_whole in the bench; doc/loop.md, run 13).

Third fix (22 Dec evening): the first retry on a missed preset is gone. The whole loop's
operating point now starts from the group's node voltages, and the shunt is used only where
ngspice finds no operating point at all, with gmin stepping alone
(doc/failures/loop-op-slowcold.md).
