# Pump, window and tuning limits

Cells: `cells/pump.spice`, `cells/cmwin.spice`, `cells/tunelim.spice` (the block that is to be
drawn). Every figure below is from schematic netlists; none is from a layout.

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

Failure notes: doc/failures/pump-*.md (idle charge, enable start, in-lock charge, switch drop,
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
`pump_window`) runs only the window's pull, for the planted fault.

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
- A ceiling on the up source into vn (design review S1): with up held high at the slow-cold
  crossing (`tools/devsim benches/dev/pump_stuck_up.sp --corner slow --temp -40`) vn rises to 0.53 V, where the
  up source's cascode runs out of compliance; the voltage plan's ceiling there is 0.46 V. A
  clamp below 0.46 V would leak into vn at the top of the usable span (0.44 V), so none is added.
- In fallback the trim does not act (it trims the up source into vn, which vn at vss ignores).
