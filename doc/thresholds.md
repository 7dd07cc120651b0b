# Tias thresholds, presets and hysteresis (version 4)

Tias architecture, section 11, step 2 (design review K1): the tuning limits re-centred on the
span where the widened varactor's gain is flat, and the search preset and the filter's presets
moved to that span's centre. doc/loop_gain.md has the analysis: for the candidate varactor of the
seventh attempt (floating offsets), whose C(vd) step is flat from about 0.20-0.22 to 0.44-0.50 V,
the thresholds belong at about 0.22 / 0.50 V at 27 C (0.28 / 0.58 V, the plan's first guess, is
the wrong span for it). The version-3 levels were 0.19 / 0.61 V with the preset at vd 0.40 V.

## What is built

The bias cell's rppd ladder (240 units of 220 ohm from vdd to vss, each tap a fixed ratio of vdd):

| tap | units from vss | ratio of vdd | at 1.2 V | use |
|---|---|---|---|---|
| vicp | 48 | 0.2000 | 0.240 | the pump's reference (unchanged) |
| thh_n | 50 | 0.2083 | 0.250 | upper threshold, vn side |
| vns | 64 | 0.2667 | 0.320 | preset of vn (differential) |
| thl_n | 72 | 0.3000 | 0.360 | lower threshold, vn side; the filter's fallback preset (vpf) |
| vwl | 96 | 0.4000 | 0.480 | window (unchanged) |
| vwh | 104 | 0.4333 | 0.520 | window (unchanged) |
| thl_p | 116 | 0.4833 | 0.580 | lower threshold, vp side |
| vps | 136 | 0.5667 | 0.680 | preset of vp (differential) |
| thh_p | 150 | 0.6250 | 0.750 | upper threshold, vp side |

- Upper threshold thh_p - thh_n = 100/240 vdd (0.500 V at 1.2 V), lower thl_p - thl_n = 44/240 vdd
  (0.220 V). Each threshold's two taps sit where vp and vn are at that trip with vcm at 0.50 V
  (vp / vn 0.75 / 0.25 V at the upper trip; at the lower trip 0.61 / 0.39 V, the taps 30 mV below
  both so that thl_n is also the fallback preset), so each comparator's follower pairs see nearly
  equal levels in differential mode.
- Presets at vd 0.36 V, the span's centre, vcm 0.50 V: vps 0.68 V and vns 0.32 V in differential
  mode; in fallback the filter takes vp to thl_n, 0.36 V (vd = vp). The filter's switches are
  unchanged; their gate drive grows by 20 mV (vp's preset switch: VGS 0.49 V at 1.14 V).
- The window (cmwin's vwl, vwh) and vicp keep their ratios; the ladder's current is unchanged.
- The search's preset is analog only: rtl/ holds no level (tias_seq's PRESET is a time in cycles).

## Voltage plan at the new span

vn = vcm - vd/2 and vp = vcm + vd/2, vcm 0.48 to 0.52 V x vdd/1.2 (the window):

| | tt 1.2 V | slow 1.14 V |
|---|---|---|
| vn at the lower threshold, vcm at the window's top | 0.52 - 0.11 = 0.41 V | 0.494 - 0.104 = 0.39 V |
| vn at the upper threshold, vcm at the window's bottom | 0.48 - 0.25 = 0.23 V | 0.456 - 0.237 = 0.22 V |
| vp at the upper threshold, window's top | 0.77 V | 0.73 V |
| vp at the lower threshold, window's bottom | 0.59 V | 0.56 V |

Every point lies inside the plan's limits (vn ceiling 0.62 V at tt and 0.46 V at the slow-cold
crossing, vn floor 0.15 V, vp floor 0.40 / 0.50 V, vp ceiling 1.00 / 0.94 V), and inside
ctlbuf_tracking's span (vn 0.15 to 0.46 V). The pump's vn ceiling (a comparator at 0.395 vdd,
0.45 V at 1.14 V) stays 60 mV above vn at the lower threshold at 1.14 V. The usable span (0.12 to
0.66 V) that the pump, window and oscillator rows cover is not changed.

## Hysteresis

Chosen: about 10 mV and at most about 15 mV in vd, static, at every corner. At least 10 mV: the flags
feed the drift counter, which steps a band only after 256 consecutive cycles of one flag, so the
flag must not chatter on what rides on vd in lock: the reference ripple (the pump bench's vd
component at f_ref, 1.36 mV peak at slow, `signoff sim signoff/tias.toml pump --corner slow`,
schematic, 23 Dec 06:41 UTC) and the ladder's share of supply noise on the thresholds. At most
15 mV: after a drift step the loop moves vd by one band step over the gain, at least about 60 mV
(the candidate's smallest step, 57 MHz, at 960 MHz/V), so the flag always releases; a quarter of
that leaves the release sure at every gain. The hysteresis does not move the asserting edge,
so the span between the thresholds is not narrowed by it.

Built: the sink on each first stage's diode side that the comparator's output switches in,
W = 0.5 um, L = 10 um for lim_hi (0.23 uA at tt) and L = 7.4 um for lim_lo (0.29 uA at tt), mirrored
from the 20 uA input diode: lim_hi's NMOS followers carry less of vd to the pair (body effect), so
its sink is the smaller. The version-3 sinks (W = 0.5 um, L = 8 um, 0.27 uA) gave 10.5 to 14.7 mV
at tt where the cell's comment said 10, and 12.5 to 17.5 mV at slow with the new taps; the
model bench's 19 to 21 mV came from its 5 us ramps (the comparators' delay adds to the static
figure).

The model bench's comparators' run (model/characterise.py, measure_comp) now reads the static
trips: its first pass's 5 us ramps find each trip, and a second pass ramps over +-15 mV about it
in 3 us (0.01 mV/ns). Design run at tt (tools/devsim --prepare, schematic, 23 Dec 08:55 UTC): vd_hi
/ vd_lo 0.5006 / 0.2196, 0.5001 / 0.2197, 0.4993 / 0.2202 V and hysteresis 12.2, 12.4, 13.5 mV at
-40, 27 and 125 C (the tunelim deck's 11.2 to 12.2 mV at tt above), 15 to 17 CPU-s a temperature.

## Figures

tunelim deck (`tools/devsim benches/tunelim.sp --corner C`, schematic, 23 Dec 07:26-07:33 UTC;
vd ramped at 1.6 mV/us against the taps' ratios, differential at vcm 0.48 / 0.50 / 0.52 V x vdd/1.2
and fallback), the cell as built (averaging arms of 280 kohm, doc/failures/tunelim-fallback-averaging.md):

| corner | trip_err_max_mv | differential modes, worst | fallback lim_hi / lim_lo | hysteresis (mV) | i_vdd (uA) |
|---|---|---|---|---|---|
| tt | 2.26 | 1.10 | -1.12 / -2.26 | 11.2 to 12.2 | 68.5 |
| slow | 4.51 | 2.78 | -3.47 / -4.51 | 12.9 to 14.1 | 67.3 |
| fast | 1.49 | 0.98 | +0.76 / -1.49 | 10.0 to 11.0 | 71.6 |

tt at -40 C and 125 C (`--temp`, 07:22-07:27): trip_err_max_mv 2.22 and 3.14. The largest error is
fallback's lim_lo asserting early; with the version-3 arms of 140 kohm it was 6.1 / 8.6 / 5.6 mV
(tt / slow / fast) and 9.1 mV at tt, 125 C (the failure note has the cause).

The drawn cell (`make layout`, then `signoff run signoff/pump.toml -j 1`, 23 Dec 07:27-07:31 UTC,
SIGNOFF PASS: DRC, LVS, pump_match 0.89 %, cmwin_trip 4.24 mV, tunelim_trip 5.14 mV, the layout
fault; 245 CPU-s in all), the tunelim deck on the extraction:

| corner | trip_err_max_mv (fallback's lim_lo) | fallback lim_hi | differential lim_lo at vcm 0.52 V | hysteresis (mV) |
|---|---|---|---|---|
| tt | 3.11 | -2.37 | 0.70 | 11.8 to 13.8 |
| slow | 5.14 | -4.68 | 2.30 | 13.8 to 15.6 |
| fast | 1.76 | -0.14 | 0.14 | 10.5 to 12.3 |

Row tunelim_trip (at most 10 mV) is met with 4.9 mV to spare at slow (9.69 mV with the version-3
taps and arms, 23 Dec 00:43). No mode of the extracted runs needed the deck's rerun.

The model bench's own runs (model/characterise.py's measure_dc and measure_comp through
`tools/devsim --prepare`, schematic, 23 Dec 07:34-07:35 UTC):

| corner | ladder: vd_hi / vd_lo (V) | comparators, 5 us ramps: vd_hi / vd_lo (V) | hysteresis (mV, dynamic) | vps / vns / vpf (V) |
|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.5000 / 0.2200 | 0.5044 / 0.2161 | 20.2 | 0.680 / 0.320 / 0.360 |
| slow (1.14 V, 125 C) | 0.4744 / 0.2088 | 0.4783 / 0.2107 | 21.5 | 0.645 / 0.304 / 0.342 |
| fast (1.26 V, -40 C) | 0.5258 / 0.2313 | 0.5304 / 0.2272 | 19.0 | 0.715 / 0.336 / 0.378 |

The window's trips in the same runs: 0.5211 / 0.4797 V (tt), 0.4939 / 0.4551 V (slow), 0.5481 /
0.5046 V (fast). The thresholds follow vdd (the ladder's ratios), not temperature.

Other benches after the change (schematic): filter (`signoff sim signoff/tias.toml filter`, 23 Dec
07:03-07:04 UTC) filter_fb_vns 0.0097 / 0.278 / 0.0074 mV and filter_fb_preset 0.0007 / 0.0018 /
0.0007 mV (tt / slow / fast), vp in fallback preset 0.378 V at fast; cmwin_trip 0.75 / 1.24 / 1.26
mV; ctlbuf_tracking 1.82 / 0.36 / 2.50 mV, ugbw 89.4 / 64.3 / 120.4 MHz, pm 48.5 / 50.5 / 46.7
deg; the bias deck (`tools/devsim benches/bias.sp`, 06:13 tt, 07:07 slow and fast): vicp 0.2000
vdd at each corner, thresholds 0.5000 / 0.2200 V (tt), 0.4743 / 0.2087 V (slow), 0.5258 / 0.2313 V
(fast), start-up met. Pump bench at slow (`signoff sim signoff/tias.toml pump --corner slow`, 23
Dec 06:31-06:41 UTC, its ceiling run from the new preset vp 0.68, vn 0.32 V x vdd/1.2):
pump_vn_ceiling 0.3958 (vn held at 0.4510 V at 125 C, 0.4512 V at -40 C; peaks 0.533 and 0.506 V,
as before the change), ref_spur -52.0 dBc, static phase 6.98 ps at most, dummies 2.95 mV,
fallback phase 49.5 ps; 613 CPU-s.

## The tunelim deck's numerics

With the new taps, trapezoidal steps of up to 0.2 us stopped the deck at some trips ("timestep
too small", trouble at ibias; fallback's lim_lo at tt, vcm 0.48 V at fast), and which trip stopped
moved with every small change of the circuit or the step: the kit's OSDI models have no voltage
limiting, and the comparators' snap at a trip is ns against the ramp's 0.2 us step. A 50 ns step,
gear, rshunt and a steered hysteresis current were tried; none held at all three corners for
every variant of the cell. The deck
now runs trap at reltol 1e-4 and, when a run stops short of 1000 us, reruns that mode with 20 ns
then 5 ns steps at most; a mode still short voids the figure as before. CPU: 13 to 16 s a corner
without a rerun, up to 35 s with one (was about 20 s). Sinks of W = 0.15 um (shorter L)
ran through more often but broke the drawn cell's DRC (contact to gate spacing at the narrow
device), so the drawn W = 0.5 um stays.

## Not done

- Thresholds that follow the varactor (-0.6 mV/K, a replica of its device in tunelim) and the
  band-scaled pump current (Icp x (f0/fb)^1.5 from the band bits in the bias): not built; the
  thresholds here are fixed ratios of vdd at every temperature.
- The loop-gain spread with these thresholds and the varactor of cells/ (attempt 10, doc/vco.md):
  the model bench's runs of 2026-12-23 evening (doc/loop_gain.md, "Version 4 in cells/") give
  loop_gain_spread 1.60 / 1.59 / 1.734 (394: band 7, 125 C, vd 0.523 V / 682: band 0, -40 C, vd 0.345 V) and span_steps_min 2.00 / 1.83 / 2.151 (tt / slow / fast).
- Run with these thresholds in cells/ (2026-12-23 evening, schematic): the model bench at the three
  corners, cmrr on 10 samples and the cheaper benches as listed in doc/loop_gain.md and doc/vco.md;
  not run: @NOTRUN@. Still at the version-3 levels, outside the files changed here:
  benches/osc.py's THR_LO / THR_HI (0.19 / 0.61 V, the grid used by hand when no trips are
  measured; the model bench measures them) and model/characterise.py's VD_GRID_SHORT (the short
  benches' grid, 0.19 / 0.61 V).
