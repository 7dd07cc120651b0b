# The core's wider pair for start-up margin, taken out again and put back

Built 2026-12-23 (design runs, schematic): the cross-coupled pair at 336 um / 0.13 um a side in
the place of the 84 fF fixed MIM a side (gm/Id 12 to 14 at the same current, in place of 7.2
at 192 um / 0.26 um). vco bench (07:15-07:21 UTC): gm_margin 2.92 / 2.33 / 3.43 (tt / slow /
fast; 1.92 / 1.49 / 2.33 before), tail_var 1.13 / 0.23 / 0.10 %, core_ma_max 3.72 mA, tank Q
7.0 to 7.2 (8.0 to 8.3 before); the four crossings 2.59 to 3.12; the model's sweep at slow met
the range, overlap and span rows; the tuning gain about 9 % lower at slow and 18 % at fast.

Seen in the clean-clone CI run of 2026-12-23 09:13 UTC with it:
- ctlbuf_pm 44.82 deg at fast, vn 0.30 V (at least 45; 45.86 slow, 46.09 tt): the centre tap's
  load moved with the pair, and the buffer's margin was already within 2 deg of its row.
- the loop bench at fast: the oscillator group's op missed by gmin and source stepping, and
  ngspice's transient op ran for over 25 CPU-minutes (doc/failures/loop-group-op-fast.md; the
  bench now takes the shunt there).
- osc_gain_min at fast 0.308 (0.332 before; the row is pending at slow).

Taken out of cells/ (its commits are on branch s6-core): the buffer's phase margin needs its
compensation redone for the new load (Ra or Ca, with ctlbuf_ugbw >= 40 MHz and the second review's
S2 in view) before the pair goes back, and the loop bench then rerun at every corner.

Back in cells/ on 23 Dec with ctlbuf's compensation redone (Ca 0.73 pF, Ra 3.4 kohm: its zero
near the loop's unity gain) and the loop bench's group op probed in four ways
(loop-group-shunt-hang.md). `signoff sim` runs of 2026-12-23, schematic: ctlbuf_pm 53.1 / 53.2 /
52.1 deg and ctlbuf_ugbw 118.0 / 84.4 / 145.8 MHz (tt / slow / fast, 20:24-20:25 UTC);
vco_gm_margin 2.92 / 2.33 / 3.42 (20:20-20:25 UTC); the loop bench ran whole at fast (20:20-20:42
UTC), tt (20:44-21:04) and slow (21:04-21:20), every loop row met.
