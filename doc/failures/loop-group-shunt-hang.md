# The loop bench's group run at fast waits on ngspice's transient op (core pair, ctlbuf and outbuf together)

Seen: clean-clone CI run of 2026-12-23 15:16 UTC on an integration of three cell changes
(the core's pair at 336 um / 0.13 um with ctlbuf's Ca 0.73 pF and Ra 3.4 kohm, on a
branch not kept, and outbuf's ib_out of 10 uA constant-gm plus 14 uA V/R, on another branch not kept), loop
bench at fast (schematic): the group's op probe (an op alone, ngspice's transient op cut to
1 ns) missed by gmin and source stepping, so the bench ran group0 with the 1 Tohm shunt
(`note: group0: the operating point needs the shunt`); that run's op missed again by Newton,
gmin and source stepping and went into ngspice's own transient op, which was still running
after 47 CPU-minutes, when the CI run was stopped. Every other bench of that run that had
ended met its rows (model at tt, slow and fast; loop at tt and slow).

Each change alone had run the loop bench at fast to its end: the core and ctlbuf pair on
a branch not kept (12:35-13:12 UTC; its fallback op needed stopping by hand, since mended: the
fallback ops cut the transient op short), outbuf's bias not at fast (tt only).

**Which change moves the op.** The group0 deck at fast (band 3, vd from the band run as the
bench takes it), its op alone with ngspice's transient op cut to 1 ns, each way probed
(benches/dev/loop_group_op.py under tools/devsim --prepare at fast, design runs 2026-12-23
18:59-19:05 UTC, schematic; these branches' cells rebuilt on branch s8-int, main's cells
for the rest):

| cells | vd V | as the deck is | with the shunt | first guess (below) | first guess and shunt |
|---|---|---|---|---|---|
| main's | 0.3944 | found (2239 Newton iterations) | found (2358) | missed | found (34) |
| core pair and ctlbuf only | 0.3848 | found (2345) | missed | found (8) | found (7) |
| outbuf's bias only | 0.4118 | missed | missed | found (8) | found (7) |
| both | 0.3841 | missed | missed | found (2506) | missed |

outbuf's new bias moves the op: with it the op as the deck is is missed, with or without the
core change; the shunt does not help at these cells (with main's it is not needed). Each
probe ended in 0.7 to 11.5 CPU-s. Which way finds the op moves from one set of cells to the
next: the group holds latches (div2, div15) and the regulation loops of the core, ctlbuf and
now outbuf's V/R bias, whose op gmin stepping misses or finds by small changes.

**Cause.** The bench had one way past the probe, the shunt, and ran it without a probe: where
the shunted op is missed too, ngspice's transient op runs on the op alone, where no .ic holds
the tank (the .ic values hold only in the transient's own op), so the tank oscillates at
6 GHz through the transient op's 10 us.

**Fix** (benches/loop.py, batch() and initial_point()). The group's op is probed in each of
four ways, each probe with ngspice's transient op cut to 1 ns, and the run takes the first
way whose op Newton, gmin or source stepping ends: as the deck is; with the shunt; from a
first guess (a .nodeset of every node) without the shunt; from it with the shunt. The first
guess is group0's own transient's first point with the tank's both sides held at vn by .ic
(the filter at the lock point, as the runs hold it; ngspice's transient op, where that op
needs it, cut to 1 us, a tenth of its default: the tank held, it cannot oscillate); group1
takes group0's operating point. Where all four are missed the bench fails with the message
`group0: no operating point: ...`, never waiting on the transient op. A run whose probe has
found the op repeats the same op (same deck, same options). The band runs are as before.
tests/test_loop_bench.py checks the order of the ways, the first guess and the failure.

Runs with the final cells (branch s8-int, schematic): the loop bench at fast, `signoff sim
signoff/tias.toml loop --corner fast -j 1 --out build/signoff/int-loop-fast` (2026-12-23
20:20-20:42 UTC), ran whole: group0 and group1 each missed the op as the deck is and with the
shunt and took the first guess without the shunt; fallback's differential op missed once and
took the bench's next try. Every loop row met: lock_phase 22.16 ps, lock_settled 1.09 ps,
lock_count 0, lock_sign 1, model_agreement 2.58 %, loop_open_ferr 0.265 MHz, loop_settle_drift
4.956 ps (at most 5: 45 cycles run, the drift 28.5, 17.9, 10.2 and 5.0 ps at the checks of 30 to
45 cycles), power 23.48 mW (fallback 24.30 mW), cpu_total_s 1140.

The loop bench at tt, `signoff sim signoff/tias.toml loop --corner tt -j 1 --out
build/signoff/int-loop-tt` (2026-12-23 20:44-21:04 UTC, schematic), ran whole: group0's and
group1's ops found as the deck is. Every loop row met: lock_phase 19.89 ps, lock_settled 0.97 ps,
lock_count 0, lock_sign 1, model_agreement 5.33 %, loop_open_ferr 0.188 MHz, loop_settle_drift
1.525 ps, power 19.28 mW (17.78 in the clean-clone CI run of 16:21 UTC with main's cells: outbuf's
tails take a fifth more), cpu_total_s 1057.

The loop bench at slow, `signoff sim signoff/tias.toml loop --corner slow -j 1 --out
build/signoff/int-loop-slow` (2026-12-23 21:04-21:20 UTC, schematic), ran whole: the groups' ops
found as the deck is. Every loop row met: lock_phase 18.58 ps, lock_settled 1.32 ps, lock_count 0,
lock_sign 1, model_agreement 12.14 %, loop_open_ferr -0.015 MHz, loop_settle_drift 4.459 ps,
power 16.42 mW, cpu_total_s 874. So the loop bench ran to its end at fast, tt and slow with the
integrated cells; the clean-clone CI run on them has not been made.
