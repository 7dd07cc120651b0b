# Tias oscillator group: design note

Every figure here is from the schematic netlists (no block is drawn) and names its run:
`signoff sim signoff/tias.toml BENCH --corner C` (sign-off runs by hand, 2026-12-22) or a
design run with tools/devsim. The README's table comes from the sign-off run of CI.

Cells: `coil`, `vco`, `varactor` (both sides in one cell), `bank`; `ctlbuf` is another
block's. Benches: `benches/osc.py` (the oscillator sweep: its deck, stepped runs and
figures; since 23 Dec 2026 run once a corner by the sign-off bench `model`, which prints its
figures), `benches/vco.py` (sign-off bench `vco`). Plan: Tias architecture, sections 2, 4, 5, 6; design review L4 to L7, L12, L14,
V1, V2.

## Ports

| cell | ports |
|---|---|
| coil | a b ct vss |
| vco | tank_p tank_n ct ibias vdd vss |
| varactor | g_p g_n vp vdd vss |
| bank | tank_p tank_n b0 b1 b2 vdd vss |

Connection in every deck: `xvco tank_p tank_n ct ib_vco vdd 0 vco`,
`xcoil tank_p tank_n ct 0 coil`, `xvar tank_p tank_n vp vdd 0 varactor`,
`xbank tank_p tank_n b0 b1 b2 vdd 0 bank`, `xctl vn ct en ib_ctl vdd 0 ctlbuf`.

## The core (vco)

- Pair: PMOS 192 um / 0.26 um a side, bulk on the common source (own n-well).
- Regulated tail: the tail (1056 um / 0.5 um) and a replica (16 um / 0.5 um, ratio 66) share
  the gate pg. A folded-cascode amplifier (A2, NMOS inputs so that it works up to 0.05 V
  below vdd) holds the replica's drain at the tail's drain (through a 1 kohm, 1.8 pF
  low-pass) and drives pg; the replica sinks I_ref. The tail may then run in triode: it
  carries 3 mA at 0.06 V of V_DS. A 5 kohm from the replica's drain to the low-passed tail
  node sets the loop gain there: unity gain 29 to 53 MHz, phase margin 58 to 71 deg
  (operating-point .ac with A2's output current shorted and a current injected at pg;
  tt, fast and slow-cold, design runs made before the tail capacitor and the A2 mirror's
  change, not rerun since).
- Reference: V/R inside the cell, vx = vdd / 5 from an rppd divider held across an rppd
  R_ref (about 4.8 kohm) by a PMOS-input amplifier (A1) and an NMOS (40 um / 1 um) under a
  cascode whose drain is the replica's node: I_ref about 47 uA at tt, so the core's current
  follows vdd / R_rppd and not the constant-gm bias (the bias block's 20 uA only biases A1
  and A2). The cascode's gate is A1's tail node (about 0.84 V): A1 has about 25 dB of gain,
  and without the cascode I_ref followed the replica's node, so the centre tap's level, by
  0.04 % over 60 mV.
- Tail capacitor, 4 pF MIM to vss: takes the tank's 2f swing off the tail device, whose
  drain capacitance and conductance move with its V_DS (and so with the centre tap's level).
- A2's mirror output device is 15.2 um against the diode's 16 um: its drain sits about 0.3 V
  above the diode's, and the narrower device evens the currents, so A2's systematic offset
  (the replica's V_DS against the tail's) falls from 6 to 7 mV to 2.4 to 5 mV.
- 84 fF of MIM a side centre the bands on 6.0 GHz at vd 0.40 V (bands 3 and 4).
- The cell draws about 0.45 mA besides the core's current (divider 92 uA, A1 and its bias,
  A2 80 uA plus 2 x 80 uA of folding current).

Failure notes: vco-tail-headroom, vco-core-spread, vco-regulation-loop, vco-start-headroom,
cmrr-centre-tap-level.

## Varactor and bank

- Varactor (since attempt 8 below, its settling from attempt 10): three segments of lv PMOS at L = 0.26 um on one shared
  source/drain/well node w (A 26 um, L 70 um, H 55 um a side); vp reaches w through R_ct
  (rppd, about 1 kohm); C_f = 1 pF MIM at w, a virtual ground at f0, so C_f filters only the
  tank's 2f common mode (varactor-shared-node). A's gates are on the tank; L's and H's are
  AC-coupled through MIM of 3 x their largest C and take their DC through R_q from the quiet
  nodes vq and vh, about 0.20 V below and 0.25 V above the tank's level at 27 C, so the three
  C(vd) steps are staggered and the sum is flatter. vq and vh come from one 100 uA string
  (cascoded source from vdd, R_h, the tap vqs, R_s, a pull-down) whose tap a PMOS pair holds
  on the tank's level sensed through 40 kohm from each side; R_x from vdd into the tap cancels
  in the segments' C what the loop's finite gain leaves behind. The cell draws about 0.2 mA
  from vdd (varactor-floating-offsets, varactor-staggered-offsets).
- Bank: 44 fF MIM units (cut from 65 fF with the staggered varactor, so bands 3 and 4 stay on
  6.0 GHz), 20 um / 0.13 um NMOS switch per unit; the switch nodes' 21 kohm rhigh go to the
  inverted bit (an inverter per bit inside the cell): off switches sit with their nodes at vdd
  and V_GS = -vdd (bank-off-switch).

## The benches

`benches/osc.py`: the group with its real loads (ctlbuf, div2, outbuf and adcload; div15 by
10 fF a side in the sweeps), the control nodes from bench sources behind 100 ohm with the
filter's C2 (2.4 pF) at each node, band code and enable from sources behind 1 kohm. In the
sweeps the bias cell is replaced by DC sources of its own output currents into the group
(ib_vco, ib_ctl, ib_div2, ib_out), read from an operating point of the group with the cell
at each temperature (the cell carries no signal; its devices were a quarter of the CPU).
One transient a band and temperature, vd stepped from 0.66 V down to 0.12 V (so the
core's headroom shrinks step by step): the first point settles 20 ns, each next one 19 ns
after a 0.08 V step and 4 ns less per e-fold of a smaller step (15.1 ns after 0.03 V), then
a 1.5 ns window. Trapezoidal steps of at most 6 ps. Grid: 0.12, 0.15, 0.19, 0.25, 0.32,
0.40, 0.48, 0.55, 0.61, 0.66 V. A 60 ns run of the whole group (div15 and the bias cell in
it, same step) at band 3, vd 0.40 V checks the stepped reading (settle_err_mhz). The pump,
vco, cmrr, div and outbuf benches use the same deck.

The sweep moved (23 Dec 2026, design review K7: the tuning was swept twice a corner, by the
bench `osc` and again by the model bench on a coarser grid): the sign-off bench `model`
(benches/model.py, through model.characterise's measure()) now runs `osc.sweep_all` once a
corner on this grid (every band at -40, 27 and 125 C, and the 60 ns check at the corner's
temperature), feeds the model's tuning table from it, prints the figures below with
benches/osc.py's definitions, and writes osc_table.csv into its run folder. The bench `osc`
is no longer in signoff/tias.toml; the rows osc_range_low, osc_range_high, band_overlap and
the own rows osc_* read `model.*`. `python3 benches/osc.py` still runs the same sweep by
hand under signoff's environment.

Why a point needs 19 ns (design runs, `benches/dev/osc_settle.py` with a trace of
frequency, ct and the core's current after each step, band 3, vd 0.32 -> 0.40 -> 0.48 ->
0.40 V, 30 ns a point): a vd step moves vn, so ct, by half the step. ct follows through the
centre-tap buffer's loop, which rings (18 % overshoot, 11 to 14 ns period, 3 to 4 ns decay:
its 87.5 MHz, Q 0.93 at tt). Then a slower tail of 1 to 2 MHz remains for 15 to 20 ns: the
step of the tank's level disturbs the core's V/R reference (its amplifier A1's output
moves about 2 mV and recovers over about 15 ns, through the replica's drain) and the bank's
off switches' nodes (21 kohm to the inverted bit, 0.3 pF: a 26 mV kick recovering with
about 9 ns). Frequency error of the reading against the settled value after a 0.08 V step
(MHz, at 12 / 15 / 18 / 19 ns):

| after the step | tt | slow | fast |
|---|---|---|---|
| plain step (the bench) | 4.6 / 2.3 / -0.1 / -0.3 | -2.1 / 1.4 / 1.0 / 0.6 (descending: 1.3 / -1.8 / -1.1 / -0.7) | 4.9 / -0.8 / -0.7 / -0.3 |

Step size against accuracy (tt, band 3, vd 0.40 V, a 30 ns run from the operating point):
1.5 ps 6.02495 GHz, 3 ps 6.0216, 6 ps 6.00795, 8 ps 5.99413 (bias as DC sources), 10 ps
5.97812; the error goes as the step squared (trapezoidal warping) to 1.5-6 ps, so the
limit is about 6.0261 GHz: the 3 ps readings of the earlier bench sat 4.6 MHz low, the 6 ps
readings sit 18 MHz (0.30 %) low, by the same fraction within 0.02 % over the bands, so
band steps, spans, overlaps and gain ratios move by under 1 %. CPU for the 30 ns: 28.8 s at
1.5 ps, 7.4 s at 6 ps and again 7.4 s at 10 ps (the truncation error then sets the step
near 9.5 ps with more iterations): 6 ps is the cheapest. The settling check compares runs
at the same step.

`benches/vco.py`: the group in band 3, core current (the coil's centre-tap current) at vn
0.15, 0.30, 0.46 V with vd 0.40 V while oscillating, at the corner and at tt, slow and fast
(model lines built from signoff/tias.limits.toml); gm margin = (gm / 2) / G_tank where G_tank
is the group's differential conductance at resonance plus the pair's gm / 2 (operating
point, no oscillation), least over the three vn points; tank Q = (w0 / 2 G_tank) dB/dw;
the loads on vp and vn at 1 MHz.

## Figures

vco bench, `signoff sim signoff/tias.toml vco --corner C` (by hand, 2026-12-22, 19:36 to
19:42 UTC, schematic, the cells with the tail capacitor and the cascoded reference; core
current in mA while oscillating, band 3, vd 0.40 V):

| figure | tt | slow | fast |
|---|---|---|---|
| core_ma at vn 0.15 / 0.30 / 0.46 | 3.145 / 3.198 / 3.209 | 2.708 / 2.716 / 2.660 | 3.745 / 3.731 / 3.724 |
| tail_var_pct (row osc_tail_var, at most 5) | 2.03 | 2.10 | 0.55 |
| core_ma_ratio (row osc_core_ratio, at most 1.5) | 1.408 | 1.408 | 1.408 |
| core_ma_max (row osc_core_max, at most 4.0) | 3.21 | 2.72 | 3.74 |
| gm_margin (least over vn) | 1.92 | 1.49 | 2.33 |
| tank_q | 8.19 | 7.95 | 8.25 |
| vp_load_pf / vn_load_pf at 1 MHz | 1.43 / 0.54 | 1.53 / 0.60 | 1.38 / 0.50 |
| CPU minutes (one core, the run's user time) | 2.8 | 2.7 | 2.6 |

Before these cells (same bench): tail_var_pct 0.49 / 2.99 / 1.13, core_ma_ratio 1.385,
gm_margin 1.92 / 1.50 / 2.33. The crossings (doc/crossings.md, same bench by hand): gm
margin 1.91 at slow-cold.

CPU of the vco bench (see CI cost): 129 s at tt (`signoff sim signoff/tias.toml vco --corner tt
-j 1`, 2026-12-23 00:40 UTC, schematic; cpu_s printed since): three 105 ns core-current
transients at 3 ps, about 42 s each (the corner's own, and slow's and fast's for
core_ma_ratio), and 1.5 s of operating points and .ac. Each of CI's three corners runs all
three transients, so six of its nine are repeats of another corner's own run. Two cuts were
tried at tt and not taken (2026-12-23, schematic, design runs of the same bench):
- a 6 ps step (00:51 and 01:01 UTC): core_ma 3.118 / 3.180 / 3.147 mA against 3.145 / 3.198 /
  3.209 at 3 ps, core_ma_ratio 1.386 against 1.408: a move of 2 % that would ease the row
  (72 s in place of 129 s);
- each vn point its own transient from its operating point (in place of vn stepped upwards):
  at vn 0.46 V the current settles far slower from the operating point (slow corner: 3.56,
  3.50, 3.38, 3.26 mA read at 12, 20, 30 and 40 ns, against 2.66 mA stepped), so the stepped
  run is also the cheaper one.
Computing the other corners' currents at tt alone (core_ma_ratio read at tt, the row then
judged at tt) would take the bench to about 215 s over CI's three corners from 387 s; that
needs the row's corners in signoff/tias.toml.

cmrr bench, `signoff sim signoff/tias.toml cmrr --corner tt,slow,fast -j 2` (by hand,
2026-12-22, 19:13 to 19:29 UTC, schematic, 10 fixed-seed mismatch samples a corner; the
bench's former 28 ns / 8 ns common-mode and 16 ns / 4 ns differential runs at 5 ps; its
differential runs are now 12 ns / 4 ns, below):

| figure (over the 10 samples) | tt | slow | fast |
|---|---|---|---|
| cmrr_db (row cmrr, at least 40) | 45.0 to 48.7 | 49.5 to 55.3 | 44.9 to 50.2 |
| kcm_mhz_per_v | -4.22 to -2.78 | -2.53 to -1.31 | -4.02 to -2.23 |
| kdm_mhz_per_v | -761 to -744 | -779 to -758 | -725 to -707 |
| cmrr_1mhz_db (review R11 asks 40) | 37.4 to 38.1 | 36.0 to 36.5 | 39.1 to 40.1 |
| vp_ripple_mv / vn_ripple_mv | 0.061-0.067 / 0.042-0.044 | 0.010-0.017 / 0.018-0.019 | 0.167-0.183 / 0.075-0.077 |
| cpu_min a sample (sum over the 10; the bench now prints cpu_s) | 0.97 to 1.08 (10.3) | 0.96 to 1.19 (10.6) | 1.01 to 1.16 (10.8) |

The same cells with the bench's former 40 ns runs at 2.5 ps (design runs, nominal): 46.8
(tt), 50.4 (slow), 46.0 (fast) dB, 3.0 to 3.3 CPU-min each. The steps that got there are in
doc/failures/cmrr-centre-tap-level.md. cmrr_stretch (at least 50) is still missed at tt and
fast.

CPU of the cmrr bench (CI runs it 30 times: 10 samples at each of 3 corners; see CI cost).
A sample's run at tt takes 60 s of one core (`signoff sim signoff/tias.toml cmrr --corner tt
--samples 2 -j 1`, 2026-12-23 00:42 UTC, schematic: 60.3 and 60.7 s): the two band-pick
runs 8 s, the two differential points 10 s each, the two common-mode points 16.5 s each,
about 0.6 s of CPU a nanosecond of the group at 5 ps. Design runs with the four points run
28 ns and read over sliding windows (`TIAS_CMRR_WINDOW=24e-9 TIAS_CMRR_WINDOW_DM=24e-9`,
samples 1 to 3 at tt, 2026-12-23 00:47 UTC, read with benches/dev/cmrr_windows.py):

- df/dvd read over 8 to 12 ns is within 0.04 to 0.33 % of its reading over 12 to 16 ns
  (0.03 dB of cmrr_db), over 7 to 10 ns within 0.35 to 0.94 %. The differential points now
  run 12 ns and are read over their last 4 ns.
- df/dvcm is not settled to better than about 0.3 dB of cmrr_db at 28 ns: read over 20 to
  26, 19 to 27 or 22 to 28 ns in place of 20 to 28 ns, cmrr_db moves by -0.20 to +0.31 dB
  (sample 3: 44.93 dB over 20 to 28 ns, 45.61 over 24 to 28), and over 18 to 24 ns by up to
  +0.43 dB. The common-mode points keep 28 ns and 8 ns.
- A 6 ps step in place of 5 ps (all else as now, `TIAS_CMRR_STEP=6e-12`, 00:59 UTC) moves
  cmrr_db by +0.02, +0.98 and +1.61 dB on samples 1 to 3: not taken.
- div15 is half of the run's CPU: with 10 fF a side on div2's outputs in its place (as the
  osc and vco benches have it; a design run with the deck edited in a copy, 01:33 UTC) a
  sample takes 28 to 30 s in place of 58 to 60, f_centre_ghz moves by under 0.3 MHz, but
  cmrr_db moves by -0.40, +1.27 and +0.26 dB (kcm -3.25, -2.93, -4.22 MHz/V): not taken.
- df/dvcm read over 5 ns windows of the 28 ns runs is still moving at their end (sample 1:
  -0.91, -2.75, -3.13, -3.26 MHz/V over 15 to 20, 18 to 23, 20 to 25, 23 to 28 ns; sample 3:
  -2.01, -4.22, -4.54, -4.02): cmrr_db as read carries about 0.5 dB of the common-mode points'
  settling, in either direction. Longer common-mode runs, not shorter, would firm it up.

Before and after, `signoff sim signoff/tias.toml cmrr --corner tt --samples N -j 1`
(schematic; before: 00:42 UTC, 16 ns differential runs; after: 00:56 UTC, 12 ns):

| tt | cmrr_db before / after | kdm_mhz_per_v before / after | kcm_mhz_per_v | cmrr_1mhz_db | cpu_s before / after |
|---|---|---|---|---|---|
| sample 1 | 47.725 / 47.722 | -753.43 / -753.16 | -3.0959 (both) | 37.694 / 37.694 | 60.3 / 58.2 |
| sample 2 | 47.011 / 47.052 | -759.79 / -763.34 | -3.3896 (both) | 37.980 / 37.981 | 60.7 / 58.7 |
| sample 3 | 44.93 (over 20 to 28 ns of the 28 ns design run) / 44.847 | -756.85 (12 to 16 ns) / -759.35 | -4.346 | 37.460 | - / 60.0 |

cmrr_db agrees within 0.05 dB; the common-mode points, unchanged, give the same kcm to the
last digit. The cut is small, 2 s a sample (about 60 s over CI's 30 runs): the common-mode
points, 57 % of the run, set the bench's cost, and their settling sets cmrr_db's accuracy.

osc bench: `signoff sim signoff/tias.toml osc --corner C` at tt, slow and fast (by hand,
22 Dec, started 18:04, 18:36 and 18:53 UTC, one at a time; schematic), the bench as in "The
benches" (6 ps steps, 19 ns after a 0.08 V step). The corner's temperature, with span,
overlap, signs and gains also over -40, 27 and 125 C. Frequencies are trapezoidal readings
at 6 ps, about 0.3 % below the step-size limit (18 MHz at 6 GHz); the earlier 3 ps runs
sat 0.08 % low.

| figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz / f_high_ghz | 5.462 / 6.531 | 5.318 / 6.504 | 5.547 / 6.464 |
| overlap_min / overlap_min_all | 1.092 / 0.947 | 0.875 / 0.875 | 1.358 / 0.977 |
| dfdvd_sign / dfdvd_sign_full | -1 / -1 | -1 / -1 | -1 / -1 |
| gain_min_ratio (row osc_gain_min, at least 0.33) | 0.355 | 0.036 | 0.368 |
| kvco_spread (row osc_kvco_spread, at most 1.9) | 3.21 | 3.11 | 3.63 |
| local gain, least / largest (MHz/V) | 250 / 802 | 288 / 896 | 211 / 768 |
| band mean gain, least / largest (MHz/V) | 531 / 677 | 548 / 680 | 491 / 667 |
| step_min_mhz / step_max_mhz | 95.7 / 128.6 | 109.5 / 145.6 | 79.6 / 111.3 |
| span_steps_min (-40 / 27 / 125 C), row osc_span_steps at least 1.6 | 2.18 / 2.16 / 2.01 | 1.88 / 1.90 / 1.93 | 2.41 / 2.29 / 2.02 |
| swing_min_b0..b7_v | 0.706 0.674 0.640 0.614 0.587 0.575 0.562 0.543 | 0.686 0.642 0.593 0.550 0.499 0.469 0.441 0.410 | 0.744 0.732 0.719 0.714 0.696 0.680 0.660 0.644 |
| settle_err_mhz (row osc_settle, at most 1) | 0.11 | 0.68 | 0.28 |
| f_ref_ghz (60 ns run, band 3, vd 0.40 V) | 6.0083 | 5.9224 | 5.9995 |
| osc_power_mw | 4.56 | 3.86 | 5.48 |
| cpu_min (one core) | 14.9 | 14.1 | 13.9 |

The plot (doc/plots/tuning_tt.png) is drawn with `--table` from the tt run's table.

Since the sweep moved, from the model bench: `signoff sim signoff/tias.toml model --corner C`
(by hand, 23 Dec 2026, schematic, the cells of commit 2a9c0f0; tt 00:59-01:29 UTC, slow
01:06-01:30, fast 01:34-01:56). At tt the bench `osc` ran on the same cells before the
change (`signoff sim signoff/tias.toml osc --corner tt`, 00:41-00:56 UTC): its osc_table.csv
and every figure are identical to the model bench's (the same decks, the same readings).

| figure (model bench) | tt | slow | fast |
|---|---|---|---|
| f_low_ghz / f_high_ghz (rows osc_range_low, osc_range_high) | 5.456 / 6.537 | 5.319 / 6.510 | 5.525 / 6.474 |
| overlap_min (row band_overlap) / overlap_min_all | 1.210 / 1.087 | 0.920 / 0.920 | 1.517 / 1.151 |
| dfdvd_sign / dfdvd_sign_full | -1 / -1 | -1 / -1 | -1 / -1 |
| gain_min_ratio (row osc_gain_min, at least 0.33) | 0.320 | 0.014 | 0.332 |
| kvco_spread (row osc_kvco_spread, at most 1.9) | 3.12 | 3.04 | 3.72 |
| local gain, least / largest (MHz/V) | 251 / 783 | 290 / 882 | 199 / 741 |
| band mean gain, least / largest (MHz/V) | 589 / 677 | 570 / 689 | 553 / 663 |
| step_min_mhz / step_max_mhz | 104.4 / 126.3 | 112.5 / 145.1 | 87.9 / 108.0 |
| span_steps_min (-40 / 27 / 125 C), row osc_span_steps at least 1.6 | 2.23 / 2.22 / 2.14 | 1.92 / 1.94 / 1.96 | 2.53 / 2.46 / 2.17 |
| swing_min_b0..b7_v | 0.705 0.675 0.641 0.612 0.575 0.548 0.518 0.496 | 0.682 0.640 0.595 0.555 0.504 0.464 0.421 0.382 | 0.740 0.719 0.694 0.675 0.647 0.632 0.615 0.603 |
| settle_err_mhz (row osc_settle, at most 1) | 0.82 | 0.34 | 0.09 |
| f_ref_ghz (60 ns run, band 3, vd 0.40 V) | 6.0291 | 5.9345 | 6.0195 |
| osc_power_mw | 4.52 | 3.82 | 5.47 |
| cpu_tuning_s (the sweep, its bias points and the check) | 754 | 782 | 817 |

Rows from these runs: osc_range_low, osc_range_high, band_overlap, osc_dfdvd_negative,
osc_dfdvd_full, osc_span_steps and osc_settle met at every corner; osc_gain_min missed at tt
(0.320) and slow (0.014), met at fast (0.332); osc_kvco_spread missed at every corner (3.04
to 3.72 against 1.9). The causes and attempts are below.

## Rows not met, and the attempts

Every attempt below is a design run (tools/devsim or the same bench with its cells edited
in a copy), band by band as named, with a shorter settle (first point 20 ns, 8 ns a step)
than the sign-off bench's; the figures compare the variants with each other.

osc_gain_min and osc_dfdvd_full (L5). The PMOS varactor's C(V_GB) is U-shaped (inversion
below VT, accumulation above flat band); at ss, 1.14 V, -40 C |VT| is about 0.1 V higher,
so at vd 0.12 to 0.15 V the swing (about 0.29 V a side) reaches neither end and the curve
is flat there. Least gain over 0.12 to 0.15 V, band 7, slow-cold:
1. as built (66 um / 0.26 um and 14 um / 0.5 um a side): -3 to 13 MHz/V (ratio about 0.0);
2. more of the long device (54 um / 0.26 um, 28 um / 0.5 um): 17 MHz/V (0.02), and 860 MHz/V
   band mean at tt, band 0 (too steep);
3. a third device at L = 1 um (54 / 0.26, 14 / 0.5, 10 / 1.0 um): 46 MHz/V (0.05), band
   mean 981 MHz/V at tt, band 0;
4. a wider pair (264 um, no fixed MIM): 34 MHz/V (0.06), bands 4 % lower;
5. the pair at L = 0.4 um: the curve reverses (-285 MHz/V).
The vco's regulation, which fixed the reversal that the review saw at slow (the core
current had fallen with vn), did not move this end. Not met at slow (0.004, band 7, -40 C) and, just,
at fast, 125 C, band 7 (0.323: the high-vd end, 130 MHz/V over 0.61 to 0.66 V).

osc_kvco_spread (V2). The local gain inside the thresholds runs from about 210 to 830
MHz/V: the C(vd) step is S-shaped and moves by about 0.15 V in vd between -40 and 125 C
(at fast the steepest segment is 0.40 to 0.48 V at -40 C and 0.25 to 0.32 V at 125 C).
One band at one temperature keeps 1.7 to 1.9 (attempts 1 to 3 above: 1.73, 1.74, 1.71 at
tt band 0; 1.92, 1.87, 1.80 at slow-cold band 7); over every band and temperature the
sign-off runs give 3.34 (tt) and 3.66 (fast, design run). Mixing devices of different L
moves the curve but does not flatten it over 0.6 V of temperature shift; a varactor with
a flatter C(V) (an accumulation-mode NMOS in n-well, or a switched bank with finer steps)
was the next step.

Attempt 6, both rows: staggered gate offsets (the candidate cells benches/dev/varactor_staggered.spice
and benches/dev/bank_staggered.spice, not in cells/; first sizes in
doc/failures/varactor-staggered-offsets.md). Why: a C(V_GB) sweep of single lv PMOS devices
(benches/dev/varactor_cv.sp) moves the step's midpoint only 0.02 to 0.03 V from L = 0.26 to
1 um (0.396, 0.377, 0.367 V at tt, 27 C), so mixing lengths cannot stagger the steps; a
swing-averaged model of the C(V) sweeps gave at best 3.0 for any mix of lv PMOS and
sg13_hv_pmos without offsets, and 1.6 to 1.9 with three staggered segments. The candidate:
three lv PMOS segments at L = 0.26 um on the shared node w (A, 20 um a side, gates on the
tank; L, 45 um, and H, 34 um, gates AC-coupled through MIM with their DC at vn - 0.25 V and
vn + 0.25 V from 25 uA through rhigh, the current from a reference inside the cell, so the
cell gains a vdd port), and the bank's unit cut from 65 to 44 fF to keep bands 3 and 4 on
6.0 GHz. Osc bench design runs (benches/dev/varactor_sweep.py --bench osc in a copy with the
candidate cells, 2026-12-22 18:52 to 20:05, schematic): kvco_spread 1.737 tt, 2.058 slow,
1.815 fast; gain_min_ratio 0.381 tt, 0.299 slow (band 0, -40 C, vd 0.12 to 0.15 V), 0.529
fast; f_low / f_high 5.615 / 6.353 GHz at tt, 5.463 / 6.286 slow, 5.694 / 6.323 fast;
span_steps at least 2.23; band step 56 to 94 MHz. Not taken into the cells, because it
breaks two other rows: cmrr at tt 13.6 dB (cmrr bench, design run 20:00, one sample: kdm
-512.5, kcm +107.0 MHz/V) and osc_settle 5.47 MHz tt, 5.77 slow (the AC-coupled gates settle
with 8 to 12 ns). Cause of both cmrr and the slow corner's least gain: at vd 0.40 V the low
segment's gate sits near 0.05 V with a 0.28 V swing, so its NMOS sink leaves saturation and
conducts backwards on each trough, and the gate's DC follows the tank's level (the cell alone
driven by a 6 GHz sine, tt: dC/dvcm -50 fF/V against dC/dvd 254 fF/V; 42.5 dB with the
sinks cut to 1 uA). Next: the low segment's offset from a source that the swing cannot reach
(the sink behind an RC, or a floating current on the well side), and a smaller R_g for the
settling.

Attempt 7, both rows: staggered segments whose offsets ride on the centre tap (the candidate cell
benches/dev/varactor_floating.spice with the sixth attempt's bank, benches/dev/bank_staggered.spice;
not in cells/; the steps that led to it in doc/failures/varactor-floating-offsets.md). Why: the
sixth attempt's low segment needs its gates 0.20 to 0.25 V below the tank's level, and at vd 0.40 V
(vn 0.30 V) that is 0.05 to 0.10 V with a 0.21 V swing on it, so no current sink can hold it there.
The candidate: three lv PMOS segments on the shared node w (A, 26 um a side, gates on the tank;
L, 70 um, and H, 55 um, gates AC-coupled through MIM of 3 x their largest C), whose gates take their
DC through R_q (5.4 and 6.9 kohm, no DC current) from two quiet nodes, vq = centre tap - 0.20 V and
vh = centre tap + 0.25 V. Both come from one 25 uA string (vdd, vh, R_h, vqs, R_s, vq, a pull-down in
triode); a PMOS pair holds vqs at the tank's DC level (sensed through 40 kohm from each side) by
driving the pull-down, and 3.75 pF from vq to vh makes vh follow vq. The cell gains a vdd port
(`xvar tank_p tank_n vp vdd 0 varactor`) and draws about 75 uA.

Design runs (2026-12-23, schematic, benches/dev/varactor_sweep.py --bench osc|cmrr|vco in a copy of
the project with the candidate cells; one cmrr sample, nominal; times UTC):

| figure | tt | slow | fast | today's cells (sign-off runs above) |
|---|---|---|---|---|
| run (osc / cmrr / vco) | 01:33-01:50 / 01:33 / 01:36 | 01:50-02:07 / 01:34 / 01:39 | 01:52-02:08 / 01:35 / 01:42 | |
| kvco_spread (row at most 1.9) | 2.32 | 1.82 | 2.73 | 3.21 / 3.11 / 3.63 |
| gain_min_ratio (row at least 0.33) | 0.470 | 0.520 | 0.488 | 0.355 / 0.036 / 0.368 |
| local gain least / largest, MHz/V | 299 / 695 | 436 / 795 | 210 / 572 | |
| f_low_ghz / f_high_ghz | 5.605 / 6.344 | 5.470 / 6.307 | 5.664 / 6.294 | |
| overlap_min / overlap_min_all | 1.98 / 1.83 | 1.77 / 1.77 | 2.01 / 1.79 | |
| step_min / step_max, MHz | 66.6 / 77.1 | 74.9 / 90.0 | 57.0 / 65.5 | |
| span_steps_min | 2.95 | 2.91 | 2.88 | |
| settle_err_mhz (row at most 1) | 0.52 | 2.93 | 0.04 | 0.11 / 0.68 / 0.28 |
| swing_min_v | 0.539 | 0.454 | 0.619 | |
| cmrr_db, one sample, nominal (row at least 40 on 10 samples, below) | 42.6 | 41.3 | 43.0 | 10 samples: 45.0-48.7 / 49.5-55.3 / 44.9-50.2 |
| kdm / kcm, MHz/V | -594.2 / -4.42 | -651.7 / -5.60 | -502.4 / -3.55 | |
| cmrr_1mhz_db | 37.2 | 35.9 | 38.8 | |
| vp_ripple_mv / vn_ripple_mv (2f) | 0.097 / 0.033 | 0.042 / 0.015 | 0.161 / 0.056 | |
| gm_margin (vco bench) | 1.881 | 1.478 | 2.267 | 1.92 / 1.49 / 2.33 |
| tank_q / vp_load_pf | 8.04 / 1.68 | 7.91 / 1.76 | 8.04 / 1.63 | |
| osc cpu_min | 16.2 | 16.4 | 16.2 | 14.9 / 14.1 / 13.9 |

cmrr bench on 10 fixed-seed mismatch samples (`signoff sim signoff/tias.toml cmrr --corner C -j 1`
in the same copy, its cmrr.py's varactor line given the vdd port; schematic, not a sign-off; tt and
slow 02:09-02:21, fast 02:21-02:33): cmrr_db 40.80 to 44.02 at tt (met, 0.8 dB of margin), 39.93 to
42.87 at slow (missed at sample 5), 36.54 to 44.61 at fast (missed on 3 samples); kdm -620.6 to -534.1 / -676.5 to -603.0 /
-530.0 to -434.3 MHz/V and kcm -4.93 to -3.91 / -6.34 to -4.86 / -6.47 to -3.12 MHz/V (tt / slow / fast), against
kdm -761 to -744 / -779 to -758 / -725 to -707 and kcm -4.22 to -2.78 / -2.53 to -1.31 / -4.02 to
-2.23 with today's cells. About half of the loss is the ratio's denominator: the flatter
C(vd) has 20 % less gain at vd 0.40 V, where today's varactor is steepest, so the core's own
common-mode gain weighs more; the rest is the cell's own dC/dvcm.

The cell alone (benches/dev/varactor_cell.py, gates driven by 6 GHz, 0.28 V a side, design runs
01:25 to 02:17): dC/dvcm against dC/dvd at vd 0.40 V, 49 to 53.5 dB at tt, 45.5 to 49 dB at slow
(125 C), 48 to 55.6 dB at fast (-40 C); loss 247 to 278 uS a side at tt, 27 C (today's cell 2 to
5 uS; the tank's own is about 7 mS a side), which costs the 2 % of gm margin above. C after a vd step
of 0.08 V (benches/dev/varactor_step.py, band-free): within 1.7 % at 19 ns at tt, but -2.7 % at
18 ns and +3 % at 28 ns at slow (the level loop overshoots), which is the slow corner's 2.93 MHz.

Not taken into cells/: cmrr misses 40 dB on 10 samples at slow (39.93) and fast (36.54, three
samples under 40) and keeps 0.8 dB of margin at tt, osc_settle fails at slow (2.93 MHz), kvco_spread is still over 1.9 at
tt and fast between the circuit's thresholds (the candidate's flat region lies at about 0.20 to
0.50 V; with thresholds there the loop-gain analysis gives 1.41 to 1.61, doc/loop_gain.md), and the
cell needs a vdd port and the 44 fF bank unit, which change every deck that places them.

Attempt 8, cmrr and the settling of attempt 7 (the cell now in cells/varactor.spice, the 44 fF bank
unit in cells/bank.spice, every deck's instance `xvar tank_p tank_n vp vdd 0 varactor`; attempt 7's
cell stays in benches/dev/varactor_floating.spice; the steps in doc/failures/varactor-floating-offsets.md,
items 10 to 15). Why: the cell alone showed that all of its own dC/dvcm comes from the levels vq and vh
(with ideal levels it reads 0.00 fF/V, with mismatch too), and that their offsets spread by about
+-8 % under mismatch through the small rhigh of the string, so kdm and the cell's share of kcm moved
from sample to sample. Changes: R_h and R_s 6 um wide (their ratio within about 1 %); a cascode on the
string's source; R_x 70 kohm from vdd into the string's tap, which cancels in the segments' C what the
loop's finite gain (about 17) leaves behind; the string at 100 uA and the pair's tail at 80 uA (a rising
tank level was slew-limited by 25 uA on about 3.5 pF). The segments, their C_c and R_q, and the offsets
at fast are attempt 7's (vq - cts -0.216 V, vh - cts +0.282 V at fast, -0.194 / +0.251 V at tt,
-0.174 / +0.219 V at slow, cell alone).

Cell alone (benches/dev/varactor_cell.py --cm, design runs 2026-12-23 06:55-07:08 UTC, schematic,
gates driven by 6 GHz, 0.28 V a side, vd 0.40 V): dC/dvcm -0.01 / -0.87 / -1.51 fF/V against dC/dvd
211.9 / 259.6 / 283.6 fF/V (fast -40 C / tt 27 C / slow 125 C), where attempt 7's cell gave +0.59 (fast)
and +1.28 (slow); loss 279 / 262 / 277 uS a side, as attempt 7's. Its C after a 0.48 to 0.40 V step
(benches/dev/varactor_step.py, slow, 125 C, 07:40): -0.4 % at 18 ns, +0.2 % at 20 ns, +1.3 % from 30
to 40 ns (attempt 7: -2.7 % at 18 ns, +3.1 % at 28 ns).

| figure | tt | slow | fast |
|---|---|---|---|
| cmrr_db, 10 fixed-seed samples (row at least 40) | 52.08 to 71.99 | 46.73 to 55.67 | 45.94 to 69.93 |
| kdm_mhz_per_v | -595.5 to -560.0 | -632.1 to -599.1 | -518.4 to -477.3 |
| kcm_mhz_per_v | -0.32 to +1.48 | +0.99 to +2.91 | -2.41 to +0.16 |
| cmrr_1mhz_db | 37.43 to 37.83 | 35.37 to 35.78 | 39.27 to 40.29 |
| cmrr bench CPU, 10 samples | 1112 s | 1193 s | 793 s |
| attempt 7's cell (10 samples, above) | 40.80 to 44.02 | 39.93 to 42.87 | 36.54 to 44.61 |

cmrr bench: `signoff sim signoff/tias.toml cmrr --corner C -j 2` in the work tree with the cells as
committed (schematic, not a sign-off; fast 07:09-07:16, slow 07:16-07:28, tt 07:29-07:40 UTC). The
sign of kcm now differs by corner: the cell's cancellation is larger at slow than at fast (the loop's
shortfall moves with the corner), and the rest of kcm (the core and ctlbuf's ct, which rises about
0.3 % less than vn, -1.4 MHz/V at fast) is negative at every corner.

Model bench at slow (benches/model.py run by hand through tools/devsim --prepare at slow with
TIAS_MODEL_JOBS=2 and TIAS_MODEL_RAMP=0, the work tree's cells, 2026-12-23 07:40-08:00 UTC,
schematic; the ramp runner not run; cpu_s 1852, cpu_tuning_s 1433): f_low_ghz 5.473, f_high_ghz 6.308,
overlap_min 1.744, span_steps_min 2.876, step 75.0 to 90.0 MHz, gain_min_ratio 0.509 (today's cells
0.014 at slow), kvco_spread 1.942 between today's thresholds (411 to 799 MHz/V; 1.82 for attempt 7's
cell in its osc design run), settle_err_mhz 1.372 (row at most 1; attempt 7 2.93, today's cells 0.68),
swing_min_v 0.454, bw_mhz 2.115 (least over the span: band 7, vd 0.582 V, 125 C, 418 MHz/V; today's
0.63 MHz) and pm_deg 60.39 at that point; at the lock points 3.14 to 3.63 MHz and 63.5 deg.
The same at fast (08:03-08:28 UTC, cpu_s 2162, cpu_tuning_s 1595): f_low_ghz 5.665, f_high_ghz 6.294,
overlap_min 2.009, span_steps_min 2.823, gain_min_ratio 0.504, kvco_spread 2.680 (214 to 574 MHz/V: the
gain falls above vd 0.50 V), settle_err_mhz 0.392, swing_min_v 0.619, bw_mhz 1.380 and pm_deg 42.19 over
the span. vco bench at slow (`signoff sim signoff/tias.toml vco --corner slow`, 08:00 UTC, schematic): gm_margin 1.479
(today's cells 1.49, attempt 7 1.478), tank_q 7.91, vp_load_pf 1.756, tail_var_pct 1.40, cpu_s 98.

Left open: osc_settle at slow (1.37 MHz: the C's slow part after 20 ns, +1.3 % of a step against
+0.9 % for today's varactor, adds over the sweep's descending steps); kvco_spread over 1.9 until the
thresholds move onto the cell's flat region (about 0.22 / 0.50 V, doc/loop_gain.md); the loss of
about 270 uS a side (item 6 of the failure note, unchanged); the model bench at tt was not run with
this cell (attempt 7's design runs above give the range rows there with the same segments).

Attempt 10, osc_settle (the cell now in cells/varactor.spice; the sweep's ladder taps in
benches/osc.py). Why: with attempt 8's cell the model bench at slow read settle_err_mhz 1.37,
and 3.20 MHz once the slow sweep ran whole (design runs of 2026-12-23 on a branch not kept):
ten ns after a step the varactor's vp port still returned about 2 uA as its gates settled,
which the filter's 4.5 kohm turns into a frequency tail once the sweep's aid lets go. Changes:
the level loop's Miller capacitor (0.32 pF with 1 kohm across the pull-down) out; the
feed-forward capacitor from vq to vh 3.75 to 7.3 pF, now also the load that sets the level
loop's dominant pole at vq; then R_q 5.4 / 6.9 to 3.1 / 3.9 kohm (L / H), a 2.9 ns time constant
with C_c and the gate where it was 5 ns (the quarter of a level step that C_c does not carry
reaches the gates through R_q). In the sweep the ladder's taps on the filter's switches sit
behind 10 kohm (ideal sources there stopped the slow sweep, time step too small, with the
filter's switches off). Before the R_q cut the settling check read 0.617 / 1.437 / 0.938 MHz
(tt / slow / fast; design runs 13:28-13:33 UTC on a branch not kept); after it the stepped
reading at slow came within 0.4 MHz at 19 ns (benches/dev/osc_nodes.py, design run).

Model bench with the cells of commit 1cead18 and the thresholds at vd 0.22 / 0.50 V
(`signoff sim signoff/tias.toml model --corner C -j 2`, fast with `-j 1`, schematic, 2026-12-23:
slow 20:27-20:54, tt 20:54-21:27, fast 21:27-21:55 UTC; parameter sets and logs in
build/signoff/v4-model-C/spec/model/C/):

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| tunelim's trips at -40 / 27 / 125 C (V) | 0.2196 / 0.5006, 0.2197 / 0.5001, 0.2202 / 0.4993 | 0.2130 / 0.4753, 0.2141 / 0.4749, 0.2138 / 0.4744 | 0.2307 / 0.5261, 0.2307 / 0.5254, 0.2312 / 0.5241 | |
| settle_err_mhz | 0.442 | 0.311 | 0.203 | osc_settle, at most 1 |
| kvco_spread (local gain least / largest, MHz/V) | 1.465 (462 / 676) | 1.516 (524 / 795) | 1.561 (373 / 582) | osc_kvco_spread, at most 1.9 |
| gain_min_ratio | 0.604 | 0.558 | 0.582 | osc_gain_min, at least 0.33 |
| f_low_ghz / f_high_ghz | 5.657 / 6.338 | 5.532 / 6.297 | 5.697 / 6.287 | at most 5.85 / at least 6.15 |
| overlap_min (all temperatures) | 1.031 (0.920) | 0.740 (0.740) | 1.254 (1.073) | at least 0.333 |
| span_steps_min | 2.002 | 1.825 | 2.151 | at least 1.6 |
| step_min / step_max (MHz) | 68.0 / 78.9 | 76.0 / 92.9 | 57.8 / 66.5 | |
| swing_min_v | 0.511 | 0.423 | 0.590 | |

The model's own figures from the same runs are in doc/loop_gain.md (version 4's table) and
doc/model.md.

osc_settle (L4). The stepped reading of band 3, vd 0.40 V against a 60 ns run of the whole
group: first bench settings (first point 14 ns, 5 ns a step): 3.7 MHz off (tt, design run);
after the regulation loop's fix (vco-regulation-loop) a step settles within 0.5 MHz in
15 ns (tt and slow, design runs, ascending step); sign-off settings (25 ns, 15 ns a step,
descending, 3 ps): 2.43 MHz at tt, 0.23 at fast (design run), 1.87 at slow, and 2.53 /
1.79 / 0.51 in the clean-clone CI run. Four ways of driving the step faster (feed-forward
into ct, derivative damping of ct through vn, a two-part vn step, both) are recorded in
doc/failures/osc-bench-settling.md: none beat the plain step at the 1 MHz level, because
the last 1 to 2 MHz is the core's V/R reference and the bank's off-switch nodes, not the
buffer. Now 19 ns after a 0.08 V step (4 ns less per e-fold of a smaller step): 0.11 MHz
at tt, 0.68 at slow, 0.28 at fast (sign-off runs above). Met.

gm margin (V1, recorded run, no row): 1.91 at slow-cold (doc/crossings.md; 1.94 before the
tail capacitor and the reference's cascode), 1.49 at slow, 1.92 at tt, 2.33 at fast. The
core's current is capped by the 4.0 mA at fast and its V/R spread (1.408) leaves 2.7 mA at
slow; a wider pair adds capacitance that the band plan cannot spare (attempt 4 above moved
the bands down 4 %). A further attempt (design run of the vco bench at slow-cold, ss, 1.14 V,
wcs, -40 C, TIAS_VCO_OWN_ONLY=1): I_ref 6 % higher (R_ref 36.2 um long against 38.4) gave
gm_margin 1.938 against 1.915 and 2.83 to 2.90 mA: the margin grows by a fifth of the
current's step, so 2 would need about 25 % more current, past the 4.0 mA at fast. Not met.

CPU (cpu_min, one core, the 22 Dec sign-off runs above): 14.9 at tt, 14.1 at slow, 13.9 at fast,
against 30 to 34 before and the 10 minutes asked. Where it goes: 24 transients of 179 ns
(20 ns and nine settled points) at about 0.17 s of CPU a nanosecond, plus the 60 ns check.
Cut: the step 3 -> 6 ps (x 0.57 a nanosecond), the bias cell's devices out of the sweeps
(x 0.76), 15 ns -> 19 ns a 0.08 V step but 4 ns less per e-fold of a smaller one, first
point 25 -> 20 ns. What is left: the settling of the group itself (above) and the real
loads, div2 and outbuf, about 45 % of a nanosecond's CPU (design runs: a 30 fF stand-in for
div2 moved band 3 by +15 MHz, for outbuf by -9 MHz, so neither is a stand-in). A faster
V/R reference in the core (A1's 0.2 pF) and a smaller time constant at the bank's off
nodes would shorten the step; both are other cells' owners' to weigh. Since the sweep moved into the model bench it is
its cpu_tuning_s (the 24 sweeps, the bias operating points and the 60 ns check): 754 s at
tt (23 Dec 00:59 run), against 788 s for the bench `osc` and 509 s for the model's own
coarser sweep before (00:41 runs, same cells); doc/model.md, "Cost", has the bench's whole.

## How to run

```
signoff sim signoff/tias.toml model --corner tt   # the oscillator sweep and the model: about 25 min of one core at tt
signoff sim signoff/tias.toml vco --corner tt     # about 3 min
signoff sim signoff/tias.toml cmrr --corner tt -j 2  # 10 samples, about 10 min of one core
python3 benches/osc.py --table build/signoff/tias.sim.model/spec/model/tt/osc_table.csv \
    --plot doc/plots/tuning_tt.png --corner tt --corner-temp 27     # redraws the plot
make osc      # the model bench at tt into build/signoff/tias.sim.model, then the plot as above
```
