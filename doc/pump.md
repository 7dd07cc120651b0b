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

## The pump bench (`benches/pump.py`, sign-off bench `pump`)

The PFD (200 MHz clocks from 50 ohm sources with 40 ps edges through kit buffers), pump,
window, tuning limits, filter and bias, with the Tias level's wire estimates; the varactors on
vp (their tank side held at vn's level) and 60 fF for ctlbuf's input on vn. The feedback
edge of each cycle is placed by a PWL source, so one run holds several offsets and trim codes.
It measures the oscillator's gain at the lock point (the osc bench's sweep in bands 3 and 4,
vd 0.30/0.40/0.50 V), the net charge a cycle at +-15 ps, chooses the trim code nearest zero
charge, gives the static phase at vd_lock, 0.12 and 0.66 V with that code, the spur in lock with
the window injecting in every cycle (vcm started 30 mV above the window), the dummies' DC
error, and fallback's charge a pulse pair at vp 0.19, 0.30, 0.45 and 0.61 V. The bench's
docstring gives every figure. About 5 minutes of one core a corner. `--window` (bench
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

Figures, `signoff sim signoff/tias.toml pump --corner C` (schematic; the cells as they stood
at 05:17 to 05:37 on 2026-12-22, other blocks included):

| figure | tt | slow | fast |
|---|---|---|---|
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

## Window (`benches/cmwin.sp`, sign-off bench `cmwin`)

An NMOS follower on vp and a PMOS one on vn summed by two rhigh resistors; each window reference
through an equal follower pair; comparators with a balanced second stage. Row cmwin_trip: the trip
points in vcm within 5 mV of 0.48 and 0.52 V (x vdd/1.2) over vd 0.12 to 0.66 V (the sensed
against the true common mode where it decides). sense_err_max_mv, also printed, is the sensed
against the true vcm at 0.46, 0.50, 0.54 V: about 6 mV at +-40 mV from the centre, a gain error
of the followers that the reference pairs share.

## Tuning limits (`benches/tunelim.sp`, development deck)

Two comparators on vd through follower pairs, 10 mV of hysteresis; trip errors in both modes.

## Not done

- The stretch row: static phase 25.5 ps at slow (vd 0.12 V), against 15. The up source's
  cascode has little VSD at the bottom of the span (doc/failures/pump-span-static-phase.md);
  wider vn-level switches took it from 44 to 25.5 ps; the trim acts at the lock point only.
- The vn ceiling (design review S1) holds vn at 0.451 V at the slow-cold crossing but peaks at up to
  0.506 V for a few ns at a time while C1 charges (doc/failures/pump-vn-ceiling.md, five attempts);
  no closing run of the whole loop from a 0.9-cycle phase error at the slow-cold crossing exists.
- The extracted block in the Tias benches: the pump benches meet their rows at tt with the PFD's
  new output stage (above), but the whole loop's operating point fails on it at fast. The cmwin bench on the extracted window was not rerun after
  the logic resize (its trip points are DC and do not depend on the logic).
- In fallback the trim does not act (it trims the up source into vn, which vn at vss ignores).
