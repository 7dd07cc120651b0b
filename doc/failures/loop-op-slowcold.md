# Loop: no operating point of the whole loop at slow, -40 C; a stall with the shunt at tt

Seen (22 Dec, schematic, design runs of the whole loop's start with tools/devsim --prepare and
the bench's own deck): at the slow-cold crossing (ss, 1.14 V, -40 C) ngspice found no operating
point for the whole loop: direct Newton, dynamic and true gmin stepping, source stepping and
the transient operating point all failed, the last with singular-matrix warnings on refbuf's
self-biased input node (a: only the coupling capacitor, gates and the kit's rhigh feedback
resistor reach it). The same deck with `.options rshunt=1e12` converged in 5.6 s of CPU. At
tt the opposite: without the shunt source stepping converged (20.5 s), with it the operating
point stalled (stopped after 300 s here; over 35 minutes in the clean-clone CI run of run 12,
doc/loop.md). refbuf alone converges at once (a = 0.534 V at slow-cold), so the trouble is the
path that the steppings take through the whole loop, not the cell.

Fix in the bench: the whole loop's operating point starts from the oscillator group's own
(`op` and `print all` in the group's last first-guess run, given as .nodeset on every node the
two share, less the nets of the blocks the group leaves out and the nets that only the kit's
resistors touch: KLU holds no diagonal entry for those and refuses an initial value on them).
When ngspice still finds none (an error before the first time step), the bench starts once
more with the shunt and gmin stepping alone (srcsteps=0, so it can't stall); the check of the
preset at the start (doc/failures/loop-op-preset.md) stays, and a missed preset is an error,
never a retry. Checked on the start alone (3.5 ns of the whole loop, tt, fast, slow-cold) and in
the loop bench runs of doc/loop.md (runs 14 and after): tt, fast and slow (125 C) take the
first way, slow-cold the second.
