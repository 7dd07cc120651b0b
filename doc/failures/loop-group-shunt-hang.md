# The loop bench's group run at fast waits on ngspice's transient op (core pair, ctlbuf and outbuf together)

Seen: clean-clone CI run of 2026-12-23 15:16 UTC on an integration of three cell changes
(the core's pair at 336 um / 0.13 um with ctlbuf's Ca 0.73 pF and Ra 3.4 kohm, branch
s7-ctlbuf, and outbuf's ib_out of 10 uA constant-gm plus 14 uA V/R, branch s7-outbuf), loop
bench at fast (schematic): the group's op probe (an op alone, ngspice's transient op cut to
1 ns) missed by gmin and source stepping, so the bench ran group0 with the 1 Tohm shunt
(`note: group0: the operating point needs the shunt`); that run's op missed again by Newton,
gmin and source stepping and went into ngspice's own transient op, which was still running
after 47 CPU-minutes, when the CI run was stopped. Every other bench of that run that had
ended met its rows (model at tt, slow and fast; loop at tt and slow).

Each change alone had run the loop bench at fast to its end: the core and ctlbuf pair on
branch s7-ctlbuf (12:35-13:12 UTC; its fallback op needed stopping by hand, since mended: the
fallback ops cut the transient op short), outbuf's bias not at fast (tt only). Which of them
moves the group's op at fast was not run apart.

Cause, as far as run: the group run with the shunt has no bound on ngspice's transient op
(batch() cuts it short only in the probe). Open: the group run needs a way to its op that
ends (the first run's node voltages as .nodeset, or the shunted run's op probed too and a
short transient from the preset's .ic taken when both miss), shown at fast on the integrated
cells before those cells go into main. Until then main keeps its cells (the three changes stay
on their branches; signoff/pending, review-K4).
