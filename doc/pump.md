# Pump, window and tuning limits

Cells: `cells/pump.spice`, `cells/cmwin.spice`, `cells/tunelim.spice`, drawn by
tools/layout_pump.py (doc/pump_layout.md). The Tias configuration still simulates the three
schematics (without wire loads): with the drawn block the whole loop's operating point failed at
fast (section "Extracted against schematic"). Each figure below says whether it is from the
schematic or the extraction.

## Pump

Differential charge pump, Icp = vicp / R_ref = 0.24 V / 3.0 kohm = 80 uA (R_ref an rppd of the
filter's width, so Icp x R tracks vdd alone). up sources into vn and sinks from vp; dn sources
into vp and sinks from vn. The four currents run all the time and are steered at the outputs
between the output and a dummy held at the output's voltage (dmn, dmp). Each up device has a
cascode whose gate follows the other node, so it copies the |VDS| of its dn twin. 4-bit trim on
the up PMOS source (a step is about 1 % of the up total; codes 0 to 15 span -7.8 to +6.6 % at tt, benches/dev/pump_trim.sp; code 8 nominal). The window's
offset current (16 uA into or out of both nodes) is in the pump, each device behind its own switch.

Ports: `up upb dn dnb vp vn trim0 trim1 trim2 trim3 en fallback cm_up cm_dn ibias vicp vdd vss`.
`fallback` (high in the single-ended mode, vn held at vss by the filter) was added after `en`:
in fallback the up sink's cascode becomes a switch (its gate pulled to vdd) and dmp follows vp
through a PMOS-input amplifier (vp 0.15 to 0.70 V); in differential mode through an NMOS-input
one (vp 0.40 to 0.94 V). Both dummies are two-stage amplifiers (pair, then a 40 uA
common-source stage, 1 pF Miller capacitor), since each carries the mismatch of the two
currents steered into it.

Ceiling on vn (review S1): a comparator in the pump senses vn on a gate against vcref = 0.395 vdd
(rhigh divider; 0.45 V at 1.14 V, between the pump_match row's 0.44 V and the oscillator's 0.46 V
ceiling at the slow-cold crossing). Above it, ceil turns off the up source's series device xsu and
the window's source into vn (xsccn), so nothing sources into vn; nothing is added from vn to a rail,
so nothing leaks at the top of the span. It has no DC hysteresis (one made vn = 0.44 V bistable at
1.14 V, doc/failures/pump-vn-ceiling.md). About 34 uA more from vdd (20 uA tail, 10 uA second stage,
4 uA divider).

Failure notes: doc/failures/pump-*.md (also vn ceiling, extracted end step) (idle charge, enable start, in-lock charge, switch drop,
VDS mismatch, common-mode tail, fallback up sink, dummy offset, window leak).

## Band-scaled pump current (icpsel)

cells/icpsel.spice, wired in the level (xicp): the pump cell is unchanged; its reference vicp
comes from icpsel, not from the bias ladder's 0.2 vdd tap (which the level leaves unused as
vicp_lad). It was a benches/dev candidate until the integrated cells' model bench at slow and
tt and the loop bench at tt and slow ran with it (runs of 22:37-23:10 UTC on the integration
branch, schematic; doc/loop_gain.md, "Band-scaled pump current"). icpsel is an 84 kohm rppd
string on vdd (14 uA at 1.2 V) with eight taps at (0.27 + b x 0.06/7) vdd and a tree of NMOS pass
devices (b0, then b1, then b2) that puts tap b on vicp, 0.3 pF there. The taps sit at 0.27 to 0.33
vdd, so a pass device has about 0.75 V of overdrive when on; vicp is a MOS gate (the reference
op-amp's xo1), so no DC current flows through the tree. Every tap is a ratio of vdd, so Icp x R
follows vdd as before. The same reference sets up and dn (and the window's I_off, a fifth of Icp),
so balance, trim and static phase keep their form; the filter's zero does not move.

The scaling: band 0 (the highest frequency, least current) to band 7, taps 1.35 to 1.65 times the
0.2 vdd of one Icp, of which the reference op-amp's offset and the lower gain of its output stage
near the top of its range take about 3 %. Band 0's tap is bounded by slow's bandwidth at band 0,
-40 C (6 MHz), band 7's by fast's least bandwidth (doc/loop_gain.md, "Band-scaled pump current";
the first taps, 0.29 + b x 0.04/7, gave 6.02 MHz there).

Design runs of the first taps (benches/dev/icpsel_dc.py, DC, schematic, vd 0.36 V at vcm 0.50 V x
vdd/1.2, 23 Dec 2026 20:35-21:01 UTC; one Icp: the same deck with vicp from a source at 0.2 vdd;
code 7's tap, 0.33 vdd, is the one taken, code 0's is now 0.27 vdd):

| corner | one Icp (mean of up's two sides) | code 0 | code 7 | pump's supply, one Icp / code 7 |
|---|---|---|---|---|
| tt (taps 0.28 to 0.32 vdd, the set before) | 77.7 uA | 106.2 uA (1.37) | 120.1 uA (1.55) | 454 / 698 uA |
| slow | 65.4 uA | 90.6 uA (1.39) | 100.6 uA (1.54) | 391 / 602 uA |
| fast | 92.8 uA | 131.2 uA (1.41) | 148.5 uA (1.60) | 534 / 851 uA |

At slow the reference op-amp's tail (xpt) and its output device (xo2) come to the edge of
saturation at code 7 (their |VDS| - |VDSAT| 5 / -29 mV at code 0, -30 / -52 mV at code 7, against
199 / 46 mV at tt with one Icp), which is where the 3 % goes; the current is measured at every code
by the model (doc/model.md), not taken from the taps. The supply: about 0.32 mW more at code 7, tt
(pump 0.24 mA more, icpsel 14 uA), against the power row's 36 mW (the loop bench's 18.1 mW before).

The model and the pump bench read icpsel where the level has it. The pump bench then drives icpsel's code with the lock point's band (band_lock,
printed pump_code);
TIAS_PUMP_CODE=0..7 sets another code for design runs (the oscillator gain stays band_lock's).
The pfd deck and the model's PFD run use code 3.

## The pump bench (`benches/pump.py`, sign-off bench `pump`)

The PFD (200 MHz clocks from 50 ohm sources with 40 ps edges through kit buffers), pump,
window, tuning limits, filter and bias, with the Tias level's wire estimates; the varactors on
vp (their tank side held at vn's level) and 60 fF for ctlbuf's input on vn. The feedback
edge of each cycle is placed by a PWL source, so one run holds several offsets and trim codes.
It measures the oscillator's gain at the lock point (the osc bench's sweep in bands 3 and 4,
vd 0.30/0.40/0.50 V), the net charge a cycle at +-15 ps, chooses the trim code nearest zero
charge, gives the static phase at vd_lock, 0.12 and 0.66 V with that code, the spur in lock with
the window injecting in every cycle (vcm started 30 mV above the window), the dummies' DC
error, fallback's charge a pulse pair at vp 0.19, 0.30, 0.45 and 0.61 V, and the spur in
fallback (below). When the netlist's pump is an extraction it first prints the drawn load on each
side's inner nodes (load_dmn_ff .. load_vcgp_ff: the pump subcircuit's capacitors on the net,
coupling included), read from the netlist that it simulates; on the schematic (which has no
capacitors) it prints a note instead. It does not read build/signoff/pump/netlists/pump.spice: a
figure must come from the netlist under simulation, not from another configuration's run that may
be stale. The bench's docstring gives every figure; it ends with `cpu_s` (the bench and its ngspice
runs). About 5 minutes of one core a corner on the schematic, 14 minutes on the extracted block
(824 s at tt, below). `--window` (bench
`pump_window`) runs only the window's pull, for the planted fault. `--kit-drive` (development only, through
benches/dev/pump_kitdrive.py on a signoff sim run's netlist) puts kit buffers (sg13g2_buf_4)
between the PFD's four outputs and the pump and window. Each run ends 3.3 ps off the 10 ps step
grid: on the grid the extracted netlist stopped with "timestep too small" at its last point
(doc/failures/pump-extracted-end-step.md).

Ceiling (step 6 of the bench, row pump_vn_ceiling: held level over vdd at most 0.4035, 0.46 V at
1.14 V): up held high and dn low from the search preset for 1.2 us, at the corner's temperature and
at -40 C; vn's held level (mean of the last 200 ns) and its highest value on the way. Schematic,
the bench's function run by hand on `tools/devsim --prepare` netlists (22 Dec, 18:58): slow
(125 C) held 0.4510 V, peak 0.533 V; slow at -40 C (the slow-cold crossing) held 0.4512 V, peak
0.506 V: 0.3958 vdd against 0.4035. The dev deck `tools/devsim benches/dev/pump_stuck_up.sp`
(schematic, 22 Dec, 18:0x; vn through an ideal 63 MHz low-pass as ctlbuf would pass it):

| corner | held vn (V) | peak vn (V) | low-passed peak (V) | vcref (V) | before the ceiling |
|---|---|---|---|---|---|
| slow, -40 C (crossing) | 0.451 | 0.504 | 0.497 | 0.451 | vn 0.53 V |
| tt | 0.466 | 0.572 | 0.541 | 0.477 | |
| slow | 0.441 | 0.536 | 0.515 | 0.453 | |
| fast | 0.491 | 0.600 | 0.556 | 0.500 | |

(the tt, slow and fast rows are from the divider before its segments: vcref 1 to 2 mV higher than
now.) While C1 charges (about 600 ns at the crossing) the comparator toggles and vn peaks up to about
50 mV above the trip for a few ns each time (80 uA through the filter's 4.5 kohm raises vn at
50 mV/ns, and the comparator takes 1 to 2 ns); then vn holds.

Spur: spur_k = 20 log10(Kvco V_k / (2 k f_ref)) from the component V_k of vd at k f_ref
(k = 1..5), over nine cycles in lock, trend removed; vd is taken at the filter nodes, before
the varactors' R_ct-C_f and ctlbuf, which only lower the ripple that reaches the tank.

Spur in fallback (spur_fallback_dbc, printed, no row; for the datasheet's fallback column): the
bench already held fallback's charge at four values of vp with the feedback edge at zero offset;
their equivalent static phases, interpolated at vp = vd_lock, place the feedback edge where the
charge a cycle is near zero. One more run in fallback (vn held at vss by the filter, window off,
trim code 8, which does not act in fallback) holds that offset for 12 cycles from vp = vd_lock;
the last 9 are analysed exactly as the differential spur (vd = vp - vn at the filter nodes,
trend removed, the same Kvco, since the oscillator sees vd in both modes). It costs one run as long
as the differential spur run (about 140 s of one core on the extracted block at tt). The bench
also prints the offset used (fb_offset_lock_ps) and vp's drift over the 9 cycles (vp_fb_drift_mv),
which shows how near the steady state the run is.

Figures, `signoff sim signoff/tias.toml pump --corner C` (schematic; the cells as they stood
at 05:17 to 05:37 on 2026-12-22, other blocks included):

| figure | tt | slow | fast |
|---|---|---|---|---|
| lock point: band, vd_lock (V), Kvco (MHz/V) | 3, 0.428, 669 | 3, 0.316, 780 | 3, 0.428, 621 |
| spur_dbc (row ref_spur, <= -42) | -54.4 | -54.3 | -54.9 |
| trim code | 10 | 12 | 10 |
| static phase at vd_lock / 0.12 / 0.66 V (ps) | +0.7 / +12.9 / -4.0 | +1.7 / +25.5 / -12.2 | +0.6 / +4.8 / -2.0 |
| static_phase_ps (stretch row at slow, <= 15) | 12.9 | 25.5 (missed) | 4.8 |
| dummy_err_max_mv (row pump_dummy_tracking, <= 5) | 1.68 | 2.94 | 1.41 |
| fallback_phase_ps (row pump_fallback_phase, <= 100) | 17.6 | 35.6 | 13.5 |
| window_pull_fc (printed by bench pump; row pump_window_pull on bench pump_window: 6.52, 7.56, 6.15) | 6.63 | 7.56 | 6.21 |
| CPU a corner (s) | 281 | 308 | 320 |

Fallback, charge a pulse pair into vp at vp 0.19 / 0.30 / 0.45 / 0.61 V (equivalent static phase):
tt +1.62 / +0.13 / -1.88 / +1.93 fC (+14.8 / +1.2 / -17.2 / +17.6 ps); fast +1.08 / +0.30 / -1.58 /
+0.73 fC (+9.2 / +2.6 / -13.5 / +6.2 ps); slow +3.01 / -0.39 / -0.07 / +2.32 fC (+35.6 / -4.6 / -0.8 / +27.5 ps).

The same bench at tt after the vn ceiling went in (schematic, `signoff sim signoff/tias.toml pump
--corner tt`, 22 Dec 18:07, before the window's logic was resized): spur -54.5 dBc, trim code 10,
static phase +0.04 / +13.3 / -6.0 ps, dummy_err_max_mv 1.68, fallback_phase_ps 18.3, window_pull_fc
6.64; CPU 331 s.

## Extracted against schematic

With the layout key of pump, cmwin and tunelim in the Tias configuration (a working copy, 22 Dec),
`signoff sim signoff/tias.toml pump|pump_window` simulates their extraction (capacitance only; every
other block is its schematic). The extracted runs below hold the vn ceiling and the resized window logic
(doc/failures/cmwin-drawn-logic.md), 22 Dec 19:33 to 20:03; "kit drive" is the same netlist through
`benches/dev/pump_kitdrive.py` (PFD outputs through sg13g2_buf_4), development only.

| figure | schematic, tt | extracted, tt | extracted, slow | extracted, fast | extracted, tt, kit drive |
|---|---|---|---|---|---|
| window_pull_fc (bench pump_window; row at least 2) | 6.52 (05:27) | -0.15 | not run | not run | 10.36 |
| trim code | 10 | 15 (end of range) | 15 | 15 | 15 (end of range; 5.65 fC a cycle at code 8, schematic 0.52) |
| static phase at vd_lock (ps) | +0.04 | 42.0 | 74.2 | 25.9 | 16.1 (0.12 V: 35.6, 0.66 V: -0.7) |
| spur run | -54.5 dBc, 9 window events | no window event (largest cm_dn 0.021 V): bench stops | no window event (0.228 V) | no window event (0.102 V) | -56.3 dBc, 9 window events |
| CPU a corner (s) | 331 | 574 wall to the failure | 476 wall | 463 wall | 646 |

Kit drive, tt, further: dummy_err_max_mv 1.68 (schematic 1.68), fallback_phase_ps 31.2 (18.3),
window_pull_fc in the spur run 9.97; ceiling with up held high vn held 0.4745 V (peak 0.586) at 27 C
and 0.4746 V (peak 0.570) at -40 C, vn_ceil_ratio 0.3955 (row pump_vn_ceiling at most 0.4035). The
drawn up path gives less charge than the schematic's: at code 8 the net charge a cycle is 5.65 fC
into vp (schematic 0.52), beyond the trim's range, so the static phase at vd_lock is 16 ps and at
vd 0.12 V 36 ps (stretch row 15 ps). The up source's internal nodes carry more drawn capacitance
(yup 46 fF, yun 48 fF against ydn 26 fF) and charge-share at each pulse; that is not yet analysed.

With the PFD as it is, the drawn loads on up, upb, dn and dnb (32 to 35 fF from the pump, 11 to 14 fF
more from cmwin before its logic resize, about 4 fF more since) leave the in-lock pulses at 0.59 V (up) and 0.56 V (dn) at tt (probe of the
pump_window deck): the pump's steering switches barely turn on, the net charge a cycle no longer
follows the trim (code 15 is the range's end, and a static phase of 26 to 74 ps is left), and the
window's logic never fires. The pump bench then stops at its spur run, as a check that can't measure
must; no spur, static phase, dummy, fallback or ceiling figure is printed on the extracted block with
the present PFD. The PFD's output stage is being resized for these loads (another task); the
kit-drive column is what the drawn block gives with full-swing pulses. The lock phase error from
the loop bench on the extracted block was not run.

With the PFD's buf_8 output stage (doc/failures/pfd-output-drive.md) the extracted block meets
every pump row at tt (`signoff sim signoff/tias.toml pump --corner tt` and `pump_window`, 22 Dec
20:25 to 20:40, extracted pump, cmwin and tunelim): window_pull_fc 10.45 (pump_window), trim code
10, static phase 1.88 ps at vd_lock, 8.22 at 0.12 V and 2.00 at 0.66 V (stretch row 15 ps), spur
-53.2 dBc with 9 window events, dummy_err_max_mv 1.68, fallback_phase_ps 30.2, vn_ceil_ratio 0.3955;
slow and fast were started and stopped unfinished. The whole loop did not start on the drawn
block: at fast (`signoff sim signoff/tias.toml loop --corner fast`, 20:34) its operating point hit a
singular matrix at an extracted resistor's internal node (n.xip.xpump.x546.nr1#i1) and came up at
vd 0.25 V instead of the preset 0.44 V; a copy of that deck with rshunt failed its operating point
outright, and the same deck with the schematic cells took the preset. So the layout keys are out of
the Tias configuration again, and the loop bench on the drawn block is open (signoff/pending,
layout-pump).

The pump bench on the drawn block again, with the bench's new figures (loads, fallback spur):
`signoff sim` of a temporary copy of the Tias configuration with the layout keys of pump, cmwin
and tunelim (build/tias_drawn.toml, not kept), 23 Dec; extracted pump, cmwin and tunelim, every
other block its schematic:

| figure | extracted, tt (00:47 to 01:01) | extracted, slow (01:13 to 01:27) | extracted, fast (01:45 to 02:00) |
|---|---|---|---|
| lock point: band, vd_lock (V), Kvco (MHz/V) | 3, 0.441, 724 | 3, 0.312, 743 | 3, 0.428, 679 |
| trim code (exact, where printed) | 10 | 10 | 10 (9.90) |
| static phase at vd_lock / 0.12 / 0.66 V (ps) | +1.88 / +8.22 / +2.00 | +1.36 / +20.71 / +1.66 | +2.66 / +0.55 / +2.58 |
| spur_dbc (row ref_spur, <= -42), window events | -53.2, 9 | -54.4, 9 | -53.6, 9 |
| spur_fallback_dbc (printed, no row) | -60.0 | -55.8 | -65.3 |
| fallback: offset at vd_lock (ps), vp drift over 9 cycles (mV) | -29.0, -0.18 | -18.0, -0.19 | -19.5, -0.01 |
| dummy_err_max_mv (row <= 5) | 1.68 | 2.94 | 1.41 |
| fallback_phase_ps (row <= 100) | 30.2 | 27.1 | 21.9 |
| window_pull_fc (spur run) | 10.69 | 11.81 | 10.17 |
| vn_ceil_ratio (row <= 0.4035) | 0.3955 | 0.3959 | 0.3953 |
| cpu_s | 824 | 793 | 881 |

The same bench on the schematic at tt (`signoff sim signoff/tias.toml pump --corner tt`, 23 Dec
02:09 to 02:15; no loads printed, as the schematic pump has no capacitors): trim code 8 (exact
7.85), static phase -0.40 / +2.26 / -0.63 ps, spur -52.1 dBc (9 window events), spur_fallback_dbc
-62.7 (offset -8.0 ps, vp drift -0.02 mV), dummy_err_max_mv 1.68, fallback_phase_ps 21.8,
window_pull_fc 7.34, vn_ceil_ratio 0.3956, cpu_s 349 (331 s at 22 Dec 18:07, before the fallback
spur run; that figure counted the ngspice runs only). `pump_window` at tt on the schematic (02:08):
window_pull_fc 7.26 fC, cpu_s 58.7.

Every pump row is met at the three corners except the stretch row at slow (20.7 ps against 15;
the schematic gave 25.5 ps). The fast run is the first pump bench run on the extraction at fast
that finished. The runs at tt and slow were made before the bench printed trim_code_exact.

### Side-to-side loads of the drawn pump (design review K8)

Loads printed by the bench (the pump subcircuit's capacitors on each net, coupling included; the
extraction of 23 Dec 00:43): vn side dmn 110.6, yup 48.8, ydn 26.3, vcgn 237.3 fF; vp side dmp
159.8, yun 61.5, ydp 79.9, vcgp 167.5 fF. The largest single parts: dmn to dmp 53.9 fF (their
tracks run side by side; it loads both alike), ydp to yup 13.6 fF (the common-centroid sources'
drains), yun to up and upb 14.0 fF each (the transmission gates' gate and drain stubs).

To see what the difference costs, `benches/dev/pump_load_balance.py` reruns the bench's step 2
(trim run and the three balance runs, the same function) on the same netlist with the difference of
each pair added as a capacitor to vss on the lighter node (dmn +49.1, ydn +53.6, yup +12.7, vcgp
+69.8 fF), at the bench's vd_lock and, for a like comparison, the same trim code (the bench's own
choice at tt; forced to 10 at slow and fast, where the balanced netlist's exact code is 9.50 and
9.94):

| static phase (ps), extracted | vd_lock | vd 0.12 V | vd 0.66 V |
|---|---|---|---|
| tt, as drawn (bench run above) | +1.88 | +8.22 | +2.00 |
| tt, loads balanced (01:03 to 01:07) | +2.61 | +7.12 | +3.76 |
| difference | +0.73 | -1.10 | +1.76 |
| slow, as drawn (bench run above) | +1.36 | +20.71 | +1.66 |
| slow, loads balanced, code 10 (01:33 to 01:38) | +1.79 | +18.53 | +3.53 |
| difference | +0.43 | -2.18 | +1.87 |
| slow, the drain nodes alone balanced (ydn +53.6, yup +12.7 fF), code 10 (01:39 to 01:44) | +1.81 | +18.57 | +3.53 |
| fast, as drawn (bench run above) | +2.66 | +0.55 | +2.58 |
| fast, loads balanced, code 10 (02:01 to 02:07) | +3.68 | +0.26 | +4.41 |
| difference | +1.02 | -0.29 | +1.84 |

The same script with nothing added gave the bench's figures to the last digit (tt, 01:08 to 01:13).
At the lock point, where the trim acts and the loop sits, the difference moves the static phase by
0.4 to 1.0 ps; at the span's ends by up to 1.8 ps at tt and fast and 2.2 ps at slow (vd 0.12 V),
the two ends in opposite directions: balancing helps the 0.12 V end by 0.3 to 2.2 ps and costs the
0.66 V end 1.8 to 1.9 ps. Over the span the worst static phase (the stretch row's figure) goes
from 8.2 to 7.1 ps at tt, 20.7 to 18.5 ps at slow, and 2.7 to 4.4 ps at fast. What the layout can and cannot do about it: doc/pump_layout.md.

## Window (`benches/cmwin.sp`, bench `cmwin` of both configurations)

An NMOS follower on vp and a PMOS one on vn summed by two rhigh resistors; each window reference
through an equal follower pair; comparators with a balanced second stage. Row cmwin_trip: the trip
points in vcm within 5 mV of 0.48 and 0.52 V (x vdd/1.2) over vd 0.12 to 0.66 V (the sensed
against the true common mode where it decides). sense_err_max_mv, also printed, is the sensed
against the true vcm at 0.46, 0.50, 0.54 V: about 6 mV at +-40 mV from the centre, a gain error
of the followers that the reference pairs share. A trip point that the sweep does not find voids
trip_err_max_mv (it is then not printed, and the row fails).

The same deck is bench `cmwin` of the pump configuration, where it runs on the extracted window
(row cmwin_trip there, the same limit). `signoff run signoff/pump.toml`, 23 Dec 00:43 to 00:45:

| corner | trip_err_max_mv, extracted | sense_err_max_mv, extracted |
|---|---|---|
| tt | 3.25 | 7.65 |
| slow | 4.24 | 8.62 |
| fast | 2.76 | 7.29 |

The schematic gives 0.75 mV at tt (`tools/devsim benches/cmwin.sp`, 23 Dec 00:43). The worst trip
is the lower one at vd 0.61 to 0.66 V; on the extraction 0.8 mV of the row's 5 mV is left at
slow.

Row cmwin_polarity (figure cmwin_polarity_ok, Tias configuration): with up held high, at each vd
of the span cm_dn alone fires at vcm 0.54 V (x vdd/1.2), cm_up alone at 0.46 V and neither at
0.50 V (fires: above 0.8 vdd; quiet: under 0.2 vdd). It is the row of the circuit fault
cmwin_injection_swapped (the NOR gates of cm_dn and cm_up on each other's comparator), which
turns it to 0 at tt, slow and fast (doc/ci.md, "Fault rows"); row pump_window_pull reads the
same fault as the window's pull (-7.15 fC at tt in the planted copy, 2026-12-23 18:54 UTC). The
extracted window prints cmwin_polarity_ok = 1 at every corner (`signoff sim signoff/pump.toml
cmwin`, 18:53 to 18:54 UTC; no row in the pump configuration).

## Tuning limits (`benches/tunelim.sp`, bench `tunelim` of the pump configuration)

Two comparators on vd through follower pairs, with 10 to 16 mV of hysteresis (doc/thresholds.md).
The deck ramps vd from 0 to 0.8 V and back at 1.6 mV/us, in differential mode at vcm 0.48, 0.50
and 0.52 V x vdd/1.2 and in fallback (vn at vss, vp = vd), with the thresholds' taps at the bias
ladder's ratios of vdd (thh_p 150/240, thh_n 50/240, thl_p 116/240, thl_n 72/240; until 23 Dec 07:00
UTC 161, 39, 119 and 81/240) through 10 kohm. A mode whose run stops short at a trip (the kit's
models, "timestep too small") is rerun with 20 ns, then 5 ns steps at most.
It prints, for each mode, the asserting edges' error against the taps' difference (lim_hi rising
with vd against 100/240 vdd, lim_lo rising as vd falls against 44/240 vdd) and the hysteresis (the
releasing edge's distance), then trip_err_max_mv (the largest |error|), hyst_min_mv and
hyst_max_mv. A missing edge voids trip_err_max_mv.

Row tunelim_trip (pump configuration): trip_err_max_mv at most 10 mV. Why 10 mV: the thresholds
bound the span that a band covers; the row osc_span_steps (each band at least 1.6 band steps
between the thresholds) is met with 1.92 steps at slow (clean-clone CI run, 22 Dec 21:12), a
margin of 0.32 steps (about 35 MHz of the
110 MHz step). 10 mV at each threshold at the largest gain measured between them (960 MHz/V,
doc/model.md) is 9.6 MHz, 0.09 steps, so both thresholds at once take at most 0.17 steps, about
half that margin. The hysteresis is printed, with no row.

With the version-4 taps, sinks and 280 kohm averaging arms (doc/thresholds.md,
doc/failures/tunelim-fallback-averaging.md; `signoff run signoff/pump.toml -j 1`, 23 Dec 07:27 to
07:31, extracted tunelim): trip_err_max_mv 3.11 / 5.14 / 1.76 (tt / slow / fast, fallback's lim_lo),
hysteresis 11.8 to 13.8 / 13.8 to 15.6 / 10.5 to 12.3 mV. With the version-3 taps,
`signoff run signoff/pump.toml`, 23 Dec 00:43 to 00:45, extracted tunelim:

| corner | trip_err_max_mv (worst: fallback's lim_lo) | differential modes, worst | hysteresis (mV), least to greatest |
|---|---|---|---|
| tt | 7.02 | 2.14 | 12.1 to 15.2 |
| slow | 9.69 | 3.29 | 13.7 to 17.5 |
| fast | 6.24 | 1.15 | 10.8 to 13.5 |

The schematic at tt (`tools/devsim benches/tunelim.sp`, 23 Dec 00:42): 6.39 mV (fallback's lim_lo),
hysteresis 10.5 to 14.7 mV. The largest error is always lim_lo in fallback, asserting early (vd
below the threshold): with vn at vss the two averaging pairs carry unequal currents (the
version-4 arms are twice as long for that, doc/failures/tunelim-fallback-averaging.md). The row is met at slow with 0.3 mV to spare. The model bench measures 19 to 21 mV of
hysteresis with its 5 us ramps (doc/model.md); this deck's slow ramp gives the static figure.

## Not done

- The stretch row: static phase 25.5 ps at slow (vd 0.12 V; 20.7 ps on the extraction), against 15. The up source's
  cascode has little VSD at the bottom of the span (doc/failures/pump-span-static-phase.md);
  wider vn-level switches took it from 44 to 25.5 ps; the trim acts at the lock point only.
- The vn ceiling (design review S1) holds vn at 0.451 V at the slow-cold crossing but peaks at up to
  0.506 V for a few ns at a time while C1 charges (doc/failures/pump-vn-ceiling.md, five attempts);
  no closing run of the whole loop from a 0.9-cycle phase error at the slow-cold crossing exists.
- The extracted block in the Tias benches: the pump bench meets its rows at tt and slow (all but
  the stretch row at slow) on the extraction, but the whole loop's operating point fails on it at
  fast, so the layout keys are not in the Tias configuration. The pump bench was not run on the
  extraction at fast.
- In fallback the trim does not act (it trims the up source into vn, which vn at vss ignores).
