# The loop model (model bench)

`model/` is Tias's sampled loop model in Python (Tias architecture, section 8), and
`benches/model.py` its sign-off bench `model` (and, with `--lock`, the short bench
`model_lock`). Every figure here is from the model, fed by schematic simulations that the
bench itself makes at the corner through sign-off's header and netlist; the jitter figure,
where given, is an estimate.

## Inputs and the runs that make them (model/characterise.py)

`measure(header, netlist, workdir, corner)` runs ngspice on the transistor cells. The blocks
are wired by the level's own lines (levels/tias_analog.spice, inlined at each deck's top so
its inner nodes can be driven and probed); no circuit value is typed in the model.

| key | run | what |
|---|---|---|
| tuning | benches/osc.py `sweep_all()` (the oscillator group with its real loads, the control pair through the filter cell; the corner's one oscillator sweep, review K7), every band at -40, 27 and 125 C, each temperature on its own grid: 0.12, 0.15, 0.25, 0.32, 0.40, 0.48, 0.55, 0.66 V with tunelim's trip points measured at that temperature in place of the base points within 25 mV of them (at tt 0.1858 / 0.6144 V at -40 C), at vcm the centre of cmwin's trip points at the corner's temperature; and the 60 ns check of the whole group at band 3, vd 0.40 V | f(vd, T) of each band, with each point's swing, centre tap and group current; the osc figures |
| tuning_fallback | the osc deck with ctlbuf off and the filter's fallback switch on (vn at vss), vp 0.15 to 0.70 V, the lock bands and the next band up at the corner's temperature; the first point 20 ns from the operating point, each next one 14.7 ns after its step (the aid, its edge, the window and 3 ns: vn and ct do not move) | f(vp) in fallback |
| cm_gain_hz_per_v | the osc deck at vd 0.40 V, vcm 20 mV either side of the sweep's, the 6 GHz band | df/dvcm |
| pump | m_dc: bias, icpsel and pump, .op with vp and vn held, up or dn held high, over vd -0.1 to 1.0 V at vcm 0.50 V, and in fallback over vp 0 to 0.85 V with vn at vss; cm_up / cm_dn for I_off; at band codes 3, 0 and 7 (icpsel's b0..b2 driven); trim codes 0, 8, 15 at code 3; the reference vicp at every code (one .op each) | each side's up and dn current, I_off and the fallback tables at codes 0, 3 and 7 (pump.by_band; code 3's also at the top level), each other code's interpolated linearly in its own measured vicp between its two measured neighbours (by_band[b].from says which); the trim step |
| network.g_fallback | m_dc: the filter's fallback switch carrying 100 uA | its conductance |
| levels | m_dc: the ladder's taps; m_comp_tm40, m_comp_t27, m_comp_t125: tunelim and cmwin as the level wires them at -40, 27 and 125 C (the corner's supply), an operating point for the ladder's taps, then vd ramped 0.05-0.75-0.05 V (3 us ramps) and vcm 0.40-0.60-0.40 V (13 us, 5 ns steps) to find each trip, and a second run over +-15 mV about each (3 us a trip) | thresholds and hysteresis as the comparators trip, the window's levels, the taps and presets, at each temperature (levels.by_temp; the corner temperature's also at the top) |
| pfd | m_pfd_probe, m_pfd: the level's refbuf, PFD and div15 with their loads (route estimates, the logic's pins), the real pump on the PFD's outputs; a probe run (13 ns) for fb's edges and refbuf's delay, then each reference edge placed for its error: the whole reference period: zero error, 50 ps a cycle over 0.10 to 0.55 ns of error on either side (where the window's edges lie; an edge between errors further apart fails the run) and 500 ps outside +-0.6 ns (two lead cycles, a closing edge; largest step 20 ps); the loop bench's short form (measure_pfd(..., whole=False), in measure_loop_inputs) sweeps +-0.6 ns at 150 ps only and has no sampler table (its "form" says so) | the reset overlap t_overlap (up's width less the phase error); the lock sampler's ph_ok and okf at each error (pfd.sampler) and its window; fb's and fbs's high time over the period (their levels when the oscillator stops) |
| network | m_ac: .ac of the control network as the level wires it (pump with up and dn low, filter, varactor, ctlbuf with the oscillator core, cmwin, tunelim; the pair's DC through 10 Mohm), 1 A into vp, then into vn | v(vp), v(w), v(vn), v(ct), fitted 5 kHz to 50 MHz |

The oscillator's figures come from the same sweep (23 Dec 2026, design review K7: before,
the bench `osc` swept the tuning a second time): the bench prints benches/osc.py's figures
with that file's definitions (f_low_ghz, f_high_ghz, overlap_min, dfdvd_sign,
dfdvd_sign_full, gain_min_ratio, kvco_spread, span_steps_min and its per-temperature forms,
kvco_*, step_*, swing_min_*, settle_err_mhz, osc_power_mw) and writes osc_table.csv into
its run folder, from which `benches/osc.py --table` draws the tuning plot. The rows
osc_range_low, osc_range_high, band_overlap and the own rows osc_* read them (`model.*`);
their figures are in doc/vco.md. The tuning table (p["tuning"]) is on those grids (its vd_v
a table by temperature); the short benches (model_lock's measure_lock_inputs, the loop
bench's measure_loop_inputs) keep the six-point grid 0.12, 0.19, 0.30, 0.45, 0.61, 0.66 V
(VD_GRID_SHORT) at vcm 0.50 V.

### Thresholds, window and the sweep's control pair (design review K5)

Since 23 Dec 2026 the sweep's figures take the span between the thresholds that tunelim trips
at, measured at each temperature at the corner's supply, not 0.19 / 0.61 V at every supply
and temperature: f_low_ghz, f_high_ghz, overlap_min and kvco_* at the corner's temperature,
kvco_spread, dfdvd_sign, span_steps_min (and its per-temperature forms) and the model's span
(bw and pm over the span, model.linear's Loop.span) at each of -40, 27 and 125 C between that
temperature's trip points (vd_lo_v falling, vd_hi_v rising: the span where neither flag is
set). gain_min_ratio and dfdvd_sign_full keep their fixed span 0.12 to 0.66 V (the grid's
ends). The grid is chosen per corner and temperature from the measured trip points
(benches/osc.py's grid(): the trip points, to 0.1 mV, are points of the grid), so every
figure reads the tuning at the thresholds themselves, not interpolated. The sweep runs at
the centre of cmwin's measured trip points at the corner's temperature (the loop's common
mode is free inside the window); the window moves by less than 4 mV from -40 to 125 C at
tt, and one common mode a corner keeps one vcm_v for the plant's K_cm term. The bench prints
each temperature's trips, hysteresis, window and ladder taps as notes and the trips as
vd_lo_*_v and vd_hi_*_v.

The control pair is driven through the real filter cell as the level wires it: its devices
inlined into the deck (so the kit gives its R, C2, switches and their parasitics at the
corner), the bench's sources on the two C1 nodes (C1, 50 pF, is the filter's memory at these
time scales), preset low, the switches' taps at the ladder's levels from the same operating
point that gives the bias currents, and in fallback the filter's own fallback switch holds vn
at vss. Before, each node was a source behind 100 ohm with 2.4 pF (version 2's filter). The
filter's R with C2 and the varactors on the node settles in about 10 ns, so a bench aid (a
conductance of 1/50 ohm from each node to a copy of its source, on for 5 ns from each step's
edge, exactly zero from there on and in every reading window) brings each node to its level;
with it the stepped readings at the bench's schedule lie within 0.5 MHz of a run with 35 ns
points (band 3, 27 C, tt, design runs of 23 Dec 06:20-06:30 UTC), against up to 10 MHz without it.

The fit is the circuit that the plant uses: per node R in series with C1, C2 at the node
(the loads of every block on it included), R_ct from vp to the varactors' node w with C_f
there, and ctlbuf as a second-order response ct/vn = 1/(1 + s/(w0 Q) + s^2/w0^2). The bench
prints the fit's worst error over 0.1 to 30 MHz.

## The plant (model/plant.py): one step a reference period

- PFD: the reference edge sets up, a feedback edge sets dn, both reset t_overlap after the
  later one. The PFD leaves reset just after the reference edge of the first step with
  pump_en high.
- Charge: up puts I_up_vn into vn and takes I_up_vp out of vp; dn puts I_dn_vp into vp and
  takes I_dn_vn out of vn (the measured currents at the pair's vd; the trim scales up);
  the window adds I_off into both nodes (cm_lo) or out of both (cm_hi) while up or dn is
  high.
- Control network: x = [vp, c1p, w, vn, c1n, ct, ct'], dx/dt = A x + B i. On each piece of
  constant current the state is advanced exactly in A's modes:
  z(h) = e^{lam h} z + h phi1(lam h) g, with g = V^-1 B i, phi1(x) = (e^x - 1)/x.
- Frequency: f = F_band(vd, T) + K_cm (vcm - 0.50) + f_trim, vd = w - ct and vcm = (w + ct)/2
  (what the varactors see); F from the tables (monotone cubic in vd, quadratic in T).
- Phase: the oscillator's cycles on each piece are f0 h + grad . (integral of z - h z0)
  (exact for f linear in the state on the piece, phi2(x) = (e^x - 1 - x)/x^2 in the
  integral); a feedback edge falls every N = 30 cycles, found by Newton's method inside
  the piece.
- Flags: lim_hi and lim_lo from vp - vn against the measured trip points, with the
  measured hysteresis; cm_hi and cm_lo from (vp + vn)/2 against the window's trip points
  (off in fallback); ph_ok from the feedback edge paired with this period's reference edge:
  the lock sampler's measured ph_ok at that error (nearest point of its table over the whole
  period), and its okf, which the sampler keeps; with no feedback edge (the oscillator
  stopped or far off) ph_ok is the kept okf and the level of div15's fbs copy. An oscillator
  stopped by Plant.stop_at holds fb and fbs at the measured levels for the divider's phase.
- Fallback: vn held at vss through g_fallback, the centre tap at vss, the window off, the
  fallback tuning table and pump currents. Preset: vp = vps, vn = vns (fallback: vp at
  vps - vns, vn at vss).

## The linear loop (model/linear.py)

    G(s) = |K| (I_p H_wp(s) + I_n H_ctn(s)) / (N s) * (1 - e^{-s T_ref}) / (s T_ref)

K is df/dvd at the point, I_p and I_n the mean of up's and dn's current on each side (the
pump's tables at the point's band code, model.params.pump_at, where the set holds them), H_wp
the current into vp to w, H_ctn the current into vn to ct (both from the plant's fitted
network, so both control paths' lags are in it; in fallback H_ctn = 0); the last factor is
the PFD's sampling. bw is the closed-loop -3 dB frequency of G/(1+G); pm is 180 deg plus
G's phase where |G| = 1.

The bench takes the worst over the lock points of 196, 200 and 204 MHz (the band whose
centre is nearest, at the corner's temperature) and over 22 points across the span between
the thresholds measured at each temperature in every band at -40, 27 and 125 C (design
review S3, K5): pm_deg the
least, bw_mhz the one nearest its limits (the smaller of bw_min/2.5 MHz and 6 MHz/bw_max),
with bw_min_mhz and bw_max_mhz beside it. At other temperatures than the corner's the
pump's currents and the network are the corner temperature's (they are measured there
only). Fallback is printed under its own names and binds nothing.

fallback_locked: the plant in fallback mode at each reference, from the fallback preset,
closed at the worst phase (half a period), must hold ph_ok for the last 64 of 8000 cycles.

## The loop gain's spread (row loop_gain_spread, model/loop_gain.py)

loop_gain_spread is the largest over the least loop gain Icp x |K| wherever the loop can sit
(Tias architecture, section 11; design review K1): every band at -40, 27 and 125 C, vd on a
2 mV grid between the thresholds that tunelim trips at, measured at that temperature
(levels.by_temp),
|K| from the tuning tables (model.params.Tuning, monotone cubic through the measured
points), Icp the mean of the pump's four measured currents at that vd, from the band's own
tables where the set holds each code's (pump.by_band: the band-scaled reference, icpsel), else
one Icp for every band. It is `model.loop_gain.spread`, the same computation that tools/loop_gain.py runs by
hand (doc/loop_gain.md: the tool imports model.loop_gain). The bench prints where the least
and the largest gain sit. The row asks at most 1.9 at tt, slow and fast.

### The pump's current by band (icpsel)

Where the level gives the pump its reference from icpsel, a ratio of vdd chosen by the band code
(cells/icpsel.spice; doc/pump.md, "Band-scaled pump current"), the model measures it (model/characterise.py's measure_dc finds xicp in the
level; without it the set is as before, one Icp). The pump's current is then
measured, not assumed, at three codes whole (0 and 7, the ends, and 3, the base of the top-level
tables): every table the model reads (the four currents over vd, I_off, the fallback tables).
The reference vicp is measured at every code, and the five codes between take tables
interpolated linearly in their own measured vicp between the two measured codes either side.
In two design runs of m_dc by hand (tt, schematic, 23 Dec 2026 between 20:40 and 20:50 UTC) the
interpolated tables of codes 1, 2, 4, 5 and 6 lay within 0.1 uA of the same codes measured whole;
the whole form (eight codes) cost 222 CPU-s against 61 for three codes. The plant (the band it sits in),
the linear loop (each point's band) and model.loop_gain (each band) take the band's tables
(model.params.pump_at); a set without by_band (before icpsel) reads as before.

## Figures

### Runs of 23 Dec 2026 evening: version 4 in cells/

`signoff sim signoff/tias.toml model --corner C -j 2` (fast `-j 1`), schematic, the cells of
commit 1cead18 with main merged (varactor attempt 10, thresholds at vd 0.22 / 0.50 V, presets at
0.36 V): slow 20:27-20:54, tt 20:54-21:27, fast 21:27-21:55 UTC. Every figure is in doc/loop_gain.md
(version 4's table) and doc/vco.md (attempt 10). Rows: at tt every model row is met but
loop_bandwidth (2.441 MHz least over the span, band 7, 125 C, vd 0.499 V, at least 2.5); at slow
every row is met (bw 2.622 MHz, pm 62.38 deg least over the span, loop_gain_spread 1.594,
osc_settle 0.311 MHz, ramp_steps 2); at fast loop_bandwidth (2.235 MHz) and phase_margin (53.39 deg; band 7, 125 C, vd 0.524 V, at least 55) are missed and every other row is met (loop_gain_spread 1.734, osc_settle 0.203 MHz, ramp_steps 1); jitter_fs is printed at tt only (311.0 fs,
estimate), so the slow and fast runs report the row jitter as not measured.

### Runs of 23 Dec 2026: thresholds at each temperature, the filter cell, loop_gain_spread

`signoff sim signoff/tias.toml model --corner C` by hand, schematic, the cells of this branch
(the oscillator and threshold cells as merged before 06:00 UTC): tt 07:15-08:01 UTC (the
settling aid on for 5 ns; commit 1e62183), slow 07:57-08:33 UTC (the aid on for 10 ns,
commit efa59fe); fast not run whole (below). Before: the same cells at tt with the bench of commit a8eea8f (06:13-06:37
UTC; its characterisation, the run stopped before its noise estimate and ramp; the model's
figures below computed from its parameter set with this commit's model.linear and
model.loop_gain, which give the old definitions on a set without levels.by_temp).

| figure | tt before | tt | slow | fast |
|---|---|---|---|---|
| tunelim's trips, falling / rising, at -40 / 27 / 125 C (V) | 0.1860 / 0.6133 at 27 C only | 0.1858 / 0.6147, 0.1865 / 0.6133, 0.1865 / 0.6119 | 0.1781 / 0.5846, 0.1788 / 0.5832, 0.1782 / 0.5818 | - |
| hysteresis at -40 / 27 / 125 C (mV) | 19.0 (27 C) | 19.8 / 18.4 / 18.7 | 22.2 / 20.8 / 20.1 | - |
| cmwin's trips at the corner's temperature; the sweep's vcm (V) | 0.4796 / 0.5210; 0.50 | 0.4797 / 0.5211; 0.5004 | 0.4551 / 0.4939; 0.4745 | - |
| f_low_ghz / f_high_ghz | 5.4560 / 6.5366 | 5.4546 / 6.5376 | 5.3271 / 6.5143 | - |
| overlap_min | 1.210 | 1.239 | 0.860 | - |
| kvco_spread (row at most 1.9) | 3.12 | 3.18 | 3.25 | - |
| gain_min_ratio (row at least 0.33) | 0.3205 | 0.3256 | 0.0268 | - |
| span_steps_min | 2.14 | 2.16 | 1.81 | - |
| settle_err_mhz (row at most 1) | 0.82 | 0.24 | 0.12 | - |
| loop_gain_spread (row at most 1.9) | 4.23 | 4.17 (least 183 MHz/V: band 7, 125 C, vd 0.610 V; most 763: band 0, -40 C, vd 0.446 V) | 9.05 (least 82 MHz/V: band 7, -40 C, vd 0.178 V; most 739: band 6, -40 C, vd 0.428 V) | - |
| bw over lock points and span, least / most (MHz); pm least (deg) | 1.293 / 4.375; 46.69 | 1.307 / 4.371; 46.96 (band 7, 125 C, vd 0.612 V) | 0.773 / 4.827; 38.89 (band 7, -40 C, vd 0.178 V, 98 MHz/V) | - |
| lock points 196 / 200 / 204 MHz: vd (V), bw (MHz), pm (deg) | 0.436 / 0.441 / 0.440 | 0.435 / 0.440 / 0.439; 3.98-4.09; 63.4-63.6 | 0.474 / 0.312 / 0.338; 3.45-3.86; 64.1-64.3 | - |
| fallback at the lock points: bw (MHz) / pm (deg); fallback_locked, diff_locked | - | 2.10-2.16 / 57.0-57.6; 1, 1 | 1.86-1.99 / 58.9-59.9; 1, 1 | - |
| jitter_fs / jitter_fallback_fs (estimates) | - | 341.9 / 329.5 | - | - |
| ramp_steps_min / ramp_searches / ramp_relock_us | - | 1 / 0 / 0.571 | 0 / 0 / 0.621 | - |
| cpu_s (whole bench) | - (characterisation 1737) | 2468 (characterisation 1862, noise 453, ramp 133) | 1994 (characterisation 1904: tuning 1576; ramp 77) | - |

At tt and slow the rows met before are met in these runs, and the rows missed before are
missed (loop_bandwidth, phase_margin, osc_gain_min, osc_kvco_spread, ramp_steps at slow), with
loop_gain_spread added and missed (signoff/pending). Fast was not run whole with this bench: a
run with the aid on for 10 ns (08:01-08:26 UTC) stopped at its -40 C sweeps, where tunelim's
upper trip (0.6448 V; 0.6441 at 27 C, 0.6420 at 125 C; the lower 0.1962 to 0.1963 V, cmwin
0.5047 / 0.5481 V at -40 C) lies 15 mV below the grid's end and the point was shorter than the
aid and its reading window; since commit 28590da no point is shorter than 14.7 ns (no point of
the tt and slow grids changes), and the -40 C sweep of band 7 at fast runs (design run, 08:30
UTC, 5.5143 GHz at 0.6448 V, 5.5104 at 0.66 V); the whole fast run is still to be made.
The short bench on the same code: `signoff sim signoff/tias.toml model_lock --corner tt`
(08:28-08:32 UTC, schematic): pm_deg 63.28, bw 3.786 to 3.868 MHz (row model_lock_pm met),
162 CPU-s.
A first slow run with the aid on for 5 ns (07:15-07:50 UTC) read settle_err_mhz 1.33 (row
osc_settle at most 1; 0.68 in the last runs through 100 ohm): its stepped readings sat 0.5 to
2.6 MHz below those with the aid on for 10 ns (design run, band 3, 125 C, slow, 07:53 UTC;
0.40 V: 5.93316 against 5.93429 GHz, the 60 ns check 5.93449 GHz), so the aid is on for 10 ns
since; the tt run above had the 5 ns aid (at tt the 5 ns aid read within 0.5 MHz of 35 ns
points, band 3, 27 C). The other figures of that first slow run: loop_gain_spread 8.72,
kvco_spread 3.23, gain_min_ratio 0.024, bw 0.791 MHz and pm 39.5 deg least (band 7, -40 C,
vd 0.178 V, 101 MHz/V), trips 0.1781 / 0.5846, 0.1788 / 0.5832, 0.1782 / 0.5818 V.

### Runs of 22 Dec 2026

<!-- figures:begin -->
Model figures, fed by schematic runs of this bench at each corner (`signoff sim
signoff/tias.toml model --corner C`, 22 Dec; the cells as they stood at each run's start;
tt 04:36-05:19 (stopped in its noise stage to free a core for fast: its figures below are
the bench's printed notes, and the ramp at tt is the logic's runner with this run's
parameter set, tests/cases/model_params_tt.json), slow 04:47-05:46 (1923 s of CPU: characterisation 1525, ramp 386, plant 11, linear 2), fast 05:31-06:02 with
the ramp left out for time, 1635 s of CPU).

| figure (model) | tt | slow | fast |
|---|---|---|---|
| bw at the lock points 196/200/204 MHz (MHz) | 3.84 / 3.95 / 4.02 | 4.07 / 4.00 / 4.23 | 3.29 / 3.71 / 4.25 |
| pm at the lock points (deg) | 63.3 / 63.5 / 63.6 | 64.2 / 64.2 / 64.2 | 59.9 / 61.1 / 62.1 |
| Kvco at the lock points (MHz/V) | 700 / 722 / 735 | 767 / 759 / 802 | 551 / 626 / 718 |
| bw over the span, least (MHz) | 1.28 (band 7, 125 C, vd 0.61 V, 191 MHz/V) | 0.81 (band 7, -40 C, vd 0.18 V, 105 MHz/V) | 1.08 (band 7, 125 C, vd 0.65 V, 123 MHz/V) |
| bw over the span, most (MHz) | 4.59 (band 2, -40 C, vd 0.39 V, 831 MHz/V) | 5.16 (band 4, -40 C, vd 0.37 V, 961 MHz/V) | 4.81 (band 0, -40 C, vd 0.39 V, 814 MHz/V) |
| pm over the span, least (deg) | 46.5 (as bw least) | 40.2 (as bw least) | 36.1 (as bw least) |
| fallback: bw / pm at the lock points | 2.06-2.16 MHz / 56.7-57.6 deg | 1.95-2.00 MHz / 59.6-60.0 deg | 2.12-2.30 MHz / 52.5-54.2 deg |
| fallback_locked (196, 200, 204 MHz) | 1 (ph_ok held from 0.25-0.64 us) | 1 (0.64-0.72 us) | 1 (0.59-0.65 us) |
| ramp_searches / ramp_relock_us | 0 / 0.58 (the runner by hand, this run's parameters) | 0 / 0.60 | not run (time) |
| CPU of the characterisation (s): tuning, fallback and cm, PFD, comparators, dc, .ac | 1246, 204, 86, 21, 13, 3 | 1213, 168, 94, 31, 14, 3 | 1250, 222, 99, 27, 16, 5 |

Inputs measured (same runs): the pump at vd 0.40 V, up into vn / up out of vp / dn into vp
/ dn out of vn: 78.1 / 76.4 / 76.3 / 77.3 uA (tt), 66.7 / 63.8 / 64.6 / 65.6 uA (slow);
I_off 15.1 / 12.8 uA; trim step 0.96 / 0.97 % a code; PFD overlap 178 / 253 ps, lock
window +-275 / +-375 ps; tunelim trips 0.614 and 0.186 V (tt), 0.582 and 0.178 V (slow),
hysteresis 19 / 21 mV; window trips 0.521 and 0.480 V (tt), 0.494 and 0.455 V (slow);
network R 4.51 / 5.06 kohm, C1 50.0 / 55.1 pF, C2 0.63 (vp) and 1.66 pF (vn) at tt, R_ct
1.0 kohm, C_f 1.40 pF, ctlbuf 87.5 MHz, Q 0.93 (tt) / 67.7 MHz (slow); fit within 0.04 dB
and 0.4 deg (tt), 0.07 dB and 0.7 deg (slow) from 0.1 to 30 MHz.

What misses the rows: the lock points are well inside them (bw 3.8 to 4.2 MHz, pm 63 to 64
deg), but across the span between the thresholds the oscillator's gain falls to 191 MHz/V
(tt, band 7 at 125 C at the upper threshold), 105 MHz/V (slow, band 7 at -40 C at the
lower threshold) and 123 MHz/V (fast, band 7 at 125 C at the upper threshold), against 550
to 960 MHz/V elsewhere: a gain spread of 4 to 9 to 1 where
the loop, centred near 700 MHz/V, tolerates about 1.9 to 1 (design review V2; the osc
bench's kvco_spread). The filter can't hold both rows over such a spread; the fix is in the
varactor's C(vd) at the band ends (an oscillator finding, not the model's).
<!-- figures:end -->

## The temperature ramp (rows ramp_no_search, ramp_relock, ramp_steps)

The bench runs the logic's ramp runner (`python3 -m benches.logic.run --case ramp`, doc/logic.md,
"The ramp runner") with the corner's parameter set: eight starts, the lock points of 196,
200 and 204 MHz searched at -40 C and at 125 C, and one start near each threshold (a band
register write that puts the lock vd 40 mV inside it, the ramp carrying it across), each
followed by the specification's ramp, -40 to 125 C and back (or 125 to -40 and back) in 2 ms.
It prints the runner's `note:` lines and ramp_steps_min (the fewest drift steps of any start:
row ramp_steps, at least 1, so that ramp_relock measures steps, design review K3),
ramp_searches (all starts: row ramp_no_search) and ramp_relock_us (the longest relock of any
step: row ramp_relock). Without any step it prints no ramp_relock_us, and ramp_relock has no
figure; a runner failure or a line of its output that the bench does not understand fails the
bench.

Runs (model; the RTL verilated, the plant's step compiled and checked against
model.plant.Plant in each run): tt with tests/cases/model_params_tt.json (the runner by hand,
23 Dec 01:31 UTC) and with the model_params.json of a later tt run of the model bench
(copied 23 Dec 01:06 UTC; the runner by hand, 01:30 UTC); slow and fast in model bench runs
by hand (`TIAS_MODEL_NOISE=0 signoff sim signoff/tias.toml model --corner C`, schematic,
23 Dec, slow 00:58-01:12, fast 01:12-01:29 UTC).
Each cell: drift steps (band from>to at the time into the ramp, relock).

| start | tt (tests/cases) | tt (newer run) | slow | fast |
|---|---|---|---|---|
| 196 MHz from -40 C | 5>4 at 640 us, 0.551 us | 5>4 at 741 us, 0.556 us | 5>4 at 545 us, 0.612 us | none (band 4, vd 0.447 V) |
| 196 MHz from 125 C | 3>4 at 494 us, 0.602 us | 3>4 at 495 us, 0.582 us | 3>4 at 392 us, 0.602 us | none (band 3, vd 0.422 V) |
| 200 MHz from -40 C | 4>3 at 598 us, 0.560 us | 4>3 at 686 us, 0.560 us | 4>3 at 641 us, 0.620 us | none (band 3, vd 0.424 V) |
| 200 MHz from 125 C | 2>3 at 526 us, 0.580 us | 2>3 at 549 us, 0.560 us | none (band 3, vd 0.313 V) | none (band 2, vd 0.376 V) |
| 204 MHz from -40 C | 3>2 at 657 us, 0.549 us | 3>2 at 692 us, 0.554 us | 3>2 at 794 us, 0.603 us | 2>1 at 967 us, 0.520 us |
| 204 MHz from 125 C | 1>2 at 475 us, 0.574 us | 1>2 at 536 us, 0.554 us | none (band 2, vd 0.339 V) | none (band 1, vd 0.353 V) |
| near the upper threshold | 198.195 MHz, band 2 from 125 C: 2>3 at 97 us, 0.611 us | 198.099 MHz: 2>3 at 113 us, 0.586 us | 199.142 MHz: 2>3 at 132 us, 0.593 us | 199.816 MHz, band 1: 1>2 at 88 us, 0.561 us |
| near the lower threshold | 201.917 MHz, band 4 from -40 C: 4>3 at 170 us, 0.565 us | 198.528 MHz, band 5: 5>4 at 166 us, 0.559 us; 4>3 at 952 us, 0.559 us | 197.99 MHz, band 5: 5>4 at 90 us, 4>3 at 999 us, 3>4 at 1808 us (0.621, 0.611, 0.586 us) | 200.692 MHz, band 4: 4>3 at 237 us, 3>2 at 958 us (0.523, 0.523 us) |
| ramp_steps_min / ramp_searches / ramp_relock_us | 1 / 0 / 0.611 | 1 / 0 / 0.586 | 0 / 0 / 0.621 | 0 / 0 / 0.561 |

Every step relocked, in 0.52 to 0.62 us, and no ramp started a search. ramp_steps is met at
tt and missed at slow and fast (signoff/pending): at those lock points the band's drift over
the range keeps vd inside the thresholds, so the lock-point starts alone would leave
ramp_relock measuring nothing at fast, as before (the design review's K3); the threshold
starts step at every corner.

How far the lock points' drift carries vd: the runner prints each ramp's vd range against the
thresholds (the lean runner by hand on the parameter sets of the clean-clone CI run of 23 Dec
10:04 UTC, slow and fast, 12:36-12:41 UTC). Over the 165 C of the ramp the vd of a lock point
without a step moves 0.20 to 0.22 V, and the search left it 0.23 to 0.29 V from the threshold
it drifts towards:

| corner | thresholds (V) | lock-point starts without a step: vd over the ramp (V) |
|---|---|---|
| slow | 0.181 / 0.579 | 200 MHz from 125 C: 0.311 to 0.534; 204 MHz from 125 C: 0.338 to 0.563 |
| fast | 0.199 / 0.642 | 196 MHz: 0.251 to 0.450 (from -40 C), 0.415 to 0.633 (from 125 C); 200 MHz: 0.218 to 0.428, 0.377 to 0.585; 204 MHz from 125 C: 0.353 to 0.558 |

So these starts end 9 to 84 mV inside a threshold: the band's drift is smaller than the half
span that the search leaves on the side it drifts to, which is what keeps the loop from
re-banding in use. A lock-point start steps at slow and fast only where the preset's lock
point lies off the span's centre; ramp_steps stays unmet there (signoff/pending).

With version 4's thresholds (vd 0.22 / 0.50 V at 1.2 V, 0.214 / 0.474 V at slow; the model
bench runs of 2026-12-23 evening named in "Figures") every start steps at tt, slow and fast.
For each start: the band and vd where the search (or the band write) leaves it, the distance to
the threshold it drifts to (the lower one when the ramp starts at -40 C: vd falls as the part
warms; the upper one from 125 C), and the drift steps. The drift of one band's lock vd over the
ramp's 165 C, from the parameter sets' tuning tables (benches/dev/ramp_drift.py, linear between
the tuning points), is 0.239 to 0.255 V at tt, 0.247 to 0.271 V at slow, 0.235 to 0.239 V at fast, and every
distance below is under it but one, about equal to it: fast's 204 MHz start from 125 C, band 0,
0.235 V from the upper threshold (band 1's drift 0.235 V; band 0's lock vd at -40 C lies outside
the table), whose first step comes at 965 us, 35 us before the ramp reaches -40 C. The
span between the thresholds (0.28 V at tt, 0.26 V at slow, 0.30 V at fast) is now near the band's
drift, where version 3's was 0.43 V against 0.20 to 0.22 V; a start's margin to make its step is
the drift less its distance: about 0 for that start, 64 mV for the next (fast, 204 MHz from -40 C).

| start | tt: band, vd (V), distance (V); steps | slow | fast |
|---|---|---|---|
| 196 MHz from -40 C | 5, 0.451, 0.231; 2 | 6, 0.274, 0.060; 3 | 5, 0.373, 0.142; 1 |
| 196 MHz from 125 C | 4, 0.295, 0.205; 2 | 4, 0.282, 0.192; 2 | 3, 0.404, 0.122; 1 |
| 200 MHz from -40 C | 4, 0.348, 0.128; 1 | 4, 0.363, 0.149; 2 | 3, 0.385, 0.154; 1 |
| 200 MHz from 125 C | 2, 0.347, 0.153; 1 | 2, 0.382, 0.092; 3 | 1, 0.407, 0.119; 1 |
| 204 MHz from -40 C | 2, 0.399, 0.179; 2 | 3, 0.336, 0.122; 3 | 1, 0.402, 0.171; 2 |
| 204 MHz from 125 C | 0, 0.435, 0.065; 3 | 1, 0.336, 0.138; 2 | 0, 0.291, 0.235; 2 |
| near the upper threshold, from 125 C | 1, 0.460, 0.040; 3 | 2, 0.434, 0.040; 3 | 0, 0.486, 0.040; 3 |
| near the lower threshold, from -40 C | 5, 0.260, 0.040; 3 | 5, 0.254, 0.040; 3 | 4, 0.271, 0.040; 2 |
| ramp_steps_min / ramp_relock_us | 1 / 0.531 | 2 / 0.543 | 1 / 0.541 |

Every step relocked in 0.48 to 0.54 us and no ramp started a search. The tt
starts at 200 MHz make one step each (4>3 at 536 us, 2>3 at 522 us), 0.128 and 0.153 V from their
thresholds; at fast four lock-point starts make one step each.

Cost of the ramp (CPU of one core): before, the cocotb runner (RTL in Icarus, Python a
reference cycle, model.plant.Plant) took 255 s at tt for its two starts (200 MHz from each
end; `python3 -m benches.logic.run --case ramp`, tt, 23 Dec 00:40 UTC, the commit before this
change); after, the lean runner took 69 s at tt for the eight starts (Verilator build about
9 s, the plant check about 1 s) and cpu_ramp_s 66.1 (slow) and 68.2 s (fast) in the bench
runs above. On one start of 2 ms (near the lower threshold, tt, benches/dev/ramp_crosscheck.py,
00:54 UTC): cocotb and Icarus 138.8 s, the verilated logic with model.plant.Plant 89.5 s,
with the compiled plant 8.0 s; the three agreed on every change of the logic's outputs over
the 438,619 cycles (search, lock, the band write 3>4, the drift step 4>3, relock after 114
cycles). The same three-way run on the start near the upper threshold with the fast corner's
parameter set (0.2 ms ramp, 01:36 UTC) agreed as well.

## Agreement with the transistor loop (row model_agreement)

The loop bench (doc/loop.md) runs the plant from the transistor loop's state at closing (band,
vd, open-phase frequency error, first phase error) for as many cycles as it measured and prints
step_err_pct: the largest cycle-by-cycle difference of t_fb - t_ref over the largest measured
error. Its inputs come from `model.characterise.measure_loop_inputs` at the corner (the lock
band's tuning at the corner's temperature, the pump's DC currents, the PFD's overlap, the
fitted network), and, since 22 Dec evening, the PFD's input skew that the loop bench measures
in the whole loop's own open phase (below).

Why slow departed (28.5 % in the clean-clone CI run; 28.45 % again in a loop bench run of 22 Dec
17:39, `signoff sim signoff/tias.toml loop --corner slow`, band 2, vd 0.5094 V, schematic): the
transistor loop crosses zero after 16.4 cycles and settles near -34 ps; the model from the same
start crossed after 27.5 and stood at -13 ps after 45 cycles. The whole loop's own cycles fit
f = f0 + K vd with K = -645 MHz/V and 0.3 MHz rms (from its feedback periods and vp - vn), so
the oscillator's side agrees; C1's differential voltage over the first ten cycles grows about
25 % faster per ps of measured error than the pump's DC currents give: the PFD acts on more
error than the pins show. Attempts, each run offline on that run's measured phase errors and
the model's inputs measured in the same run (schematic, slow corner, band 2):

| attempt | what changed in the model | step_err_pct at slow | model's error after 45 cycles |
|---|---|---|---|
| 0 | none (the bench as it was) | 28.45 | -13.1 ps (measured -33.3) |
| 1 | common-mode gain at the lock point, measured (osc deck, band 2, vd 0.5094 V, vcm 0.48 / 0.52 V: +1.3 MHz/V) instead of 0 | 28.4 (no change: the term is near zero) | -13.1 ps |
| 2 | the PFD and pump's net charge a cycle against the phase error, measured with the PFD's characterisation deck at the lock pair (vp 0.7547, vn 0.2453 V): 70 to 72 uA a side within 50 ps of zero against 61 to 66 uA DC; each cycle's charge taken from that curve | 28.8 | -20 ps, still falling |
| 3 | the oscillator's gain at vd 0.5094 V 6 % higher (-618 MHz/V from the model's tuning table against -645 to -656 MHz/V from the whole loop and the bench's group runs) | 26.4 | -13.1 ps |
| 4 | the PFD's input skew: the feedback edge taken later than the reference edge by the PFD's input stages (the real div15 edge is slower than refbuf's: the PFD bench's width_diff_zero at slow, 12.9 ps, given by hand) | 16.6 | -27.9 ps |

Attempts 1 and 2 were left out of the model (no gain in agreement; attempt 2 added a run of 75 s
of CPU). Attempt 4 is the model now: model/agreement.py runs the plant on the PFD's view of the
phase error, t_fb - t_ref + skew_s, and reports its errors at the pins. The skew is measured in
the loop bench's own open phase (before the loop closes, the PFD held in reset): the PFD's
first-stage answer to fb's rising edge less its answer to ref's (pfd_skew_ps). A design run at
tt of 22 Dec 19:14 (the whole loop's open phase, 28 ns, schematic) read +7.9 ps there (the PFD
bench: 9.6 ps at tt). The bench prints step_err_noskew_pct beside step_err_pct, the same
comparison without the skew.

Figures with it (loop bench, `signoff sim signoff/tias.toml loop --corner C --out
build/signoff/tias.sim.loop.C`, 22 Dec, schematic; doc/loop.md run 15): slow 18.38 %
(pfd_skew_ps 10.89; 28.45 % without it), tt 5.53 % (7.86 ps; 12.76 % without). Fast was not
rerun (time); its last figure, 9.6 % in the clean-clone CI run, is without the skew (the PFD
bench reads 6.7 ps there). Left in the model: at slow it still closes about four cycles later
than the transistors and stands at -28 ps where they stand at -34 ps; part of the rest is
the pump's charge near zero error (attempt 2: 70 to 72 uA a side against the DC currents) and
the PFD's own up/dn asymmetry with equal drivers (its characterisation deck: up wider by 3 ps
at zero error, dn by 2 ps with fb ahead), neither in the model.

## Tests

tests/test_model.py: the linear loop against the closed form of a continuous type-2 loop
(crossover, margin and -3 dB bandwidth within 2 %), each lag taking margin; the plant's
first-order loop (C1 large, C2 small: each cycle's error shrinks by 1 - w_c T, both signs);
the sign chain, flags, hysteresis, fallback and a stopped oscillator; lock in both modes;
the static phase offset from a 10 % up/dn mismatch; the network fit recovering a known
circuit; the agreement against itself and a run 25 % larger (20 %); missing or garbled
parameter files, .ac output, tagged values and runner output, which must fail.

## Cost and what was not run

### Fallback, PFD and comparator runs shortened (23 Dec 2026, design review K7)

Three stages simulate less (doc/ci.md, "Model bench", with the runs and figures): each stepped
fallback point 14.7 ns in place of 22.7 to 24.3 (115.5 -> 78.8 ns a band); the PFD sweep's fine
step only over 0.10 to 0.55 ns of error either side and zero (36 -> 32 reference cycles); the
comparators' first pass at 3 us ramps (21 -> 13 us a temperature). Side by side at tt: 120.1 ->
83.1, 149.7 -> 140.4 and 17.2 -> 14.2 CPU-s. Every figure of the osc rows and the model's loop
rows stays within its reading's own scatter at tt, slow and fast (fallback readings within
0.21 MHz, t_overlap within 0.45 ps, trips within 0.066 mV). The tuning sweep, about 70 % of the bench, is
not shortened: its readings still move 0.3 to 0.5 MHz a ns at their reading time, and each of
its points feeds a row.

### The thresholds at each temperature and the filter cell (23 Dec 2026, design review K5, K7)

CPU in seconds of one core of each run of the characterisation (the bench's cpu_*_s; tias.cpu),
schematic, tt, `signoff sim signoff/tias.toml model --corner tt` by hand on the same cells,
with other design runs on the machine (this morning's CPU-s run 1.6 to 2 times the figures of
the runs below, made on a quieter machine, and scatter by about 20 % between runs):

| run | before (commit a8eea8f, 06:13-06:37 UTC) | first (commit 3a325b5, 06:33-07:12 UTC) | now (commit 1e62183, 07:15-08:01 UTC) |
|---|---|---|---|
| m_dc: pump, ladder, fallback switch (about 70 operating points) | 37.7 | 38.1 | 30.3 (source stepping at once: every value within 2e-8 A or V of gmin stepping's; the same deck by hand 40.1 s against 33.0 s, 06:45 UTC) |
| m_comp: tunelim and cmwin | 31.8 (one run, 27 C, 30 us at 2 ns) | 91.2 (-40, 27, 125 C, each 30 us at 2 ns) | 34.7 (the three, each 21 us at 5 ns: the 27 C deck 36.0 s against 12.9 s by hand; trips within 0.5 mV, below) |
| m_pfd_probe, m_pfd | 226.8 | 214.7 | 228.9 |
| tuning: 24 sweeps and the 60 ns check | 1270.5 | 1545.4 | 1417.0 |
| m_ac | 6.3 | 5.5 | 7.3 |
| fallback (4 bands) and common mode (2 runs) | 163.7 | 129.7 (fallback read 10 % sooner) | 144.2 (the schedule of a8eea8f) |
| characterisation | 1737 | 2025 | 1862 |
| noise (tt only), ramp runner, plant, linear | not run (stopped) | - (the run failed after the characterisation) | 453, 133, 13, 3 |

The sweep with the filter cell costs what the sweep without it did: band 3 at 27 C, tt, one after
the other (06:15-06:25 UTC): 61.8 s with 100 ohm and 2.4 pF, 62.5 s through the filter cell with
the aid; the 22 % between the two whole runs above is the machine's load (the tuning's share of
each run scattered the same way before). What was tried for the cost, and what was taken:

- The comparators' run: at 5 ns steps instead of 2 ns the trips move by 0.05 mV (tunelim's
  upper), 0.46 mV (its lower), 0.05 and 0.09 mV (the window), the hysteresis by 0.6 mV; at 10 ns
  by up to 0.7 mV (design runs of the 27 C deck, tt, 06:43-06:47 UTC); the 10 us between the vd
  ramps and the vcm ramps shortened to 1 us changes none of them (the same run at 5 ns, 06:52).
  Taken: 21 us at 5 ns, 12.9 s against 36.0 s a run.
- m_dc: gminsteps=0, as the PFD run (above). Taken.
- Batching bands into one deck: a deck's own cost (parsing, models, the operating point) is
  0.6 s of the 60 to 70 s of a sweep (the sweep's deck stopped after two steps, 06:43 UTC); the
  rest is the transient's 30,000 steps of at most 6 ps, which a deck of several bands does not
  share (one step for all of them). Not taken.
- A looser Newton tolerance in the sweep (reltol 3e-3 instead of 1e-3): 55.8 s against 69.5 s
  (band 3, -40 C, tt, 06:47-06:50 UTC), but the readings move by up to 0.56 MHz, not
  consistently in one direction. Not taken; nor a coarser step in the sweep (the trapezoidal
  rule reads an LC oscillator (w h)^2/12 low: 0.43 % at 6 ps, 0.76 % at 8 ps, 20 MHz more).
- Not changed: the sweep's schedule (its settling sets it; the aid only brings the control nodes
  to their level), the settling check, the noise estimate (tt only) and the logic's ramp runner.

So the model bench does not reach the 12 CPU-minutes a corner asked: the tuning alone (24
sweeps of about 180 ns at 6 ps steps) costs about 750 s on a quiet machine (the runs below) and
1270 to 1550 s this morning. Its cost is set by the oscillator's step and the group's
settling; the measures left are the grid (points only where a figure needs them) and the
three temperatures, which the rows define.

The model bench at tt, `signoff sim signoff/tias.toml model --corner tt` (by hand, 22 Dec,
19:08 UTC, schematic), with the cheaper oscillator sweep of the osc bench (6 ps steps, the
bias cell's currents as DC sources, each point settled by its step's size: doc/vco.md, "The
benches"): 1361 s of CPU (22.7 minutes of one core): characterisation 779 s (tuning 549,
fallback and common mode 108, PFD 78, comparators 27, dc 12, .ac 4), noise 251 s, the
logic's ramp runner 319 s, plant 9 s, linear 2 s. Before, the characterisation alone took
1525 to 1573 s (tuning 1213 to 1250). Still over the 15 minutes asked: the tuning sweeps
(24 transients of 119 ns) are set by the oscillator group's own settling, and the ramp
runner (the logic's cocotb bench, not a model run) and the noise estimate are 570 s
together. Figures of that run: bw_mhz 1.316 (least over the span, band 7), pm_deg 47.14,
lock points bw 4.11 to 4.16 MHz and pm 63.5 deg, fallback_locked 1, diff_locked 1,
jitter_fs 348.0 (estimate), ramp_searches 0, ramp_relock_us 0.565. The slow and fast
corners were not run with this bench after the change.

Before and after at tt, the same cells: the bench as it stood before the change, run from a
copy of that commit (19:34 UTC, the ramp left out with TIAS_MODEL_RAMP=0): 1556 s of CPU
without the ramp (tuning 1053, fallback and common mode 162, noise 215) against 1042 s
without the ramp after. bw_mhz 1.277 -> 1.316, pm_deg 46.39 -> 47.14 (both at band 7, vd
0.613 V, 125 C: Kvco 190 -> 199 MHz/V), lock points bw 3.87-4.03 -> 4.11-4.16 MHz, pm
63.37 -> 63.52 deg, Kvco 705-737 -> 746-759 MHz/V at vd 0.408-0.432 -> 0.395-0.419 V,
fallback_locked 1 and 1, jitter_fs 342.9 -> 348.0. The 3 to 6 % in Kvco and bandwidth come
from the tuning table: the earlier 15 ns points read the 0.11 to 0.16 V steps of this grid
2 to 5 MHz short of settled (doc/vco.md, "The benches"), and the 6 ps steps read every
frequency 0.3 % low, which moves the lock points 13 mV down the curve.

Since the oscillator sweep moved into this bench (23 Dec 2026, commit 2a9c0f0, schematic,
`signoff sim signoff/tias.toml model --corner C` by hand; the same cells throughout). CPU
in seconds of one core (cpu_s, the whole bench, tias.cpu; the parts are its cpu_*_s):

| run | tt | slow | fast |
|---|---|---|---|
| cpu_s (whole bench) | 1520 | 1228 | 1328 |
| characterisation: tuning, fallback and cm, PFD, comparators, dc, .ac | 754, 92, 87, 23, 24, 4 | 782, 67, 78, 17, 15, 5 | 817, 92, 76, 18, 19, 5 |
| noise (tt), ramp runner, plant, linear | 258, 264, 9, 2 | -, 255, 8, 1 | -, 286, 11, 2 |
| run (UTC, 23 Dec) | 00:59-01:29 | 01:06-01:30 | 01:34-01:56 |

The bench `osc` no longer runs: the merged bench at tt costs 1520 s against 2067 s for
the two benches before on the same cells (the model bench 1279 s and the bench `osc` 788
s, both run at 00:41 UTC). The sweep itself costs 245 s more than the model's former
six-point sweep (754 against 509 s): its grid keeps the points that the own rows read near
both thresholds (0.15, 0.25, 0.55 V); a coarser grid would change kvco_spread and
gain_min_ratio, which are defined between neighbouring points of this grid. Where the rest
goes: the logic's ramp runner (264 s at tt) and the noise estimate (258 s, tt only) are
other parts' to cut; the PFD run 87 s, fallback and common mode 92 s (four fallback bands
of 116 ns and two 20 ns runs), comparators and dc 47 s. A trial of ngspice's KLU solver on
one sweep (band 3, 27 C, tt; `.options klu`) read the same frequencies within 2 kHz and
took 35.2 s of CPU against 33.7 s with the default solver: not taken. Against the aim of
about 20 minutes a corner: 25.3 (tt), 20.5 (slow), 22.1 (fast); without the ramp runner and
the noise estimate, 16.6, 16.2 and 17.3.

The PFD run (measure_pfd, design review K7, 23 Dec 2026). Since the lock sampler was rebuilt,
the run simulates refbuf, the PFD, div15 (from a 3 GHz pair) and the pump over the whole
reference period, and it runs in the model bench and in the loop bench's agreement
(measure_loop_inputs) at every corner. Changes: the probe run 13 ns instead of 25 ns (fb's and
ref's edges after 8 ns; refbuf's delay there is about 2 ps short of the 16 ns one, which
shifts every error of the sweep by that much, and the errors are measured); two lead cycles
instead of three; the coarse part at 500 ps instead of 250 ps (4 points a side instead of 7);
a closing reference edge so that the sweep's last error is read, and the run stopped 0.5 ns
after it instead of a period and 1 ns; the transient's largest step 20 ps instead of 10 ps;
`.options gminsteps=0`: the operating point took 11 to 14 s of CPU a run in gmin stepping
(at tt it fails there and source stepping follows; at slow and fast dynamic gmin stepping
ends it); source stepping at once gives the same operating point (every node within 0.35 mV
at tt and at slow, `op` of the probe deck by hand) in 2 to 3 s at tt, slow and fast. The loop bench takes the short form
(whole=False): +-0.6 ns at 150 ps (the window's edges to +-75 ps, no sampler table, the
result's "form" says so); the agreement's plant uses only t_overlap_s from it (and needs a
finite window_s). Runs by hand (a driver calling model.characterise.measure_pfd on
`tools/devsim --prepare` headers and cells, schematic, 23 Dec; the commit before the change
run from a copy of it), CPU of the ngspice runs in seconds of one core:

| run | CPU tt (s) | CPU slow (s) | t_overlap tt / slow (ps) | window lo, hi tt (ps) | window lo, hi slow (ps) |
|---|---|---|---|---|---|
| before (whole period; tt 02:52-02:57, slow 03:13-03:20 UTC) | 292 | 392 | 186.10 / 260.15 | -287.9, +307.1 | -388.1, +403.2 |
| after, whole period (tt 03:08-03:11, slow 03:21-03:25) | 155 | 198 | 186.61 / 260.37 | -287.6, +306.0 | -386.7, +404.1 |
| after, short form (loop bench; tt 03:25-03:27, slow 03:25-03:27) | 84 | 79 | 188.34 / 260.95 | -230.3, +215.5 | -378.3, +364.5 |

At fast, after the change only (03:28-03:32 UTC; no run before it there): the whole period
167 s, t_overlap 140.97 ps, window -191.1, +203.7 ps; the short form 91 s, t_overlap 142.53
ps, window -231.4, +211.4 ps. The CPU figures come from runs made two or three at a time on
the 8-core machine and scatter by about 20 % between such runs (an earlier short sweep,
+-0.4 ns at 100 ps at tt: 68 s with gmin stepping, 82 s without it). fb_high_frac and fbs_high_frac move by less than
0.0004. The sampler table keeps its shape at
both corners (ph_ok 1 from -262 to +281 ps at tt, -362 to +380 ps at slow, okf 1 from the
window's lower edge to +1.83 ns, 0 elsewhere; 33 points against 39). The same runs took 353 s at tt when first
made (02:14 UTC, the parameter set in tests/cases/model_params_tt.json). The largest step
alone (20 ps, everything else as before, tt 02:53-02:56) gave t_overlap 186.95 ps and the
window -288.2, +306.7 ps in 180 s; a single cycle's overlap then scatters by about +-1.5 ps
(10 ps: +-0.2 ps), and the mean over the sweep's 22 cycles stays within 1 ps. The short
form reads the overlap 2.2 ps (tt) and 0.8 ps (slow) above the whole sweep before the
change: at tt its up pulses (fb lagging) read 2 to 5 ps wider less the error than the whole
sweep's, the dn side within 1 ps; they come 50 to 100 ns earlier in its run, where refbuf's
delay still moves by about 0.3 ps a ns against 0.1 later (a cause not pinned down). The agreement on
that difference, model/agreement.py's step_error_pct with the loop bench's measured phase
errors of its tt run (the lock work tree's build/signoff/tias.sim.loop, band 3, vd 0.4574 V,
open frequency error -0.209 MHz, pfd_skew -0.18 ps) on the tt parameter set above with only
its pfd key changed: step_err 10.438 % (the whole sweep before) against 10.426 % (the short
form), 10.291 against 10.279 % without the skew. (That parameter set's tuning is the model
bench's, not the loop bench's lock-band sweep, so the level differs from the loop bench's
7.60 %; the comparison is of the PFD key alone.) The loop bench itself was not rerun.

Model figures of these runs (bench model; the linear loop on the ten-point tuning table):

| figure | tt | slow | fast |
|---|---|---|---|
| bw_mhz (nearest its limits) / pm_deg (least), lock points and span | 1.293 / 46.692 | 0.826 / 40.662 | 1.140 / 37.417 |
| bw at the lock points, least / most (MHz) | 3.97 / 4.08 | 3.45 / 3.88 | 3.99 / 4.20 |
| pm at the lock points (deg) | 63.4 | 64.1 | 61.6 |
| bw over lock points and span, most (MHz) | 4.38 | 4.81 | 4.41 |
| fallback at the lock points: least bw (MHz) / least pm (deg) | 2.09 / 56.99 | 1.86 / 58.86 | 2.12 / 52.49 |
| fallback over lock points and span: least bw (MHz) / least pm (deg) | 0.87 / 36.17 | 0.52 / 28.77 | 0.80 / 28.40 |
| fallback_locked / diff_locked | 1 / 1 | 1 / 1 | 1 / 1 |
| jitter_fs / jitter_fallback_fs (estimates, tt only) | 341 / 329 | - / - | - / - |
| ramp_searches / ramp_relock_us | 0 / 0.565 | 0 / 0.62 | 0 / 0 |

Before the change, at tt on the same cells (00:41 run, the six-point table): bw_mhz 1.341,
pm_deg 47.61, lock points bw 3.78 to 3.86 MHz and pm 63.28 deg, fallback_locked 1, jitter_fs
333.3 (estimate). The finer table moves the model's gain to the local slope between
closer points: bw_mhz 1.341 -> 1.293 and pm_deg 47.61 -> 46.69 (least over the span), lock
points 3.78-3.86 -> 3.97-4.08 MHz, jitter_fs 333.3 -> 341.0 (the lock point's Kvco). The
bench `model_lock` keeps its six-point grid: `signoff sim signoff/tias.toml model_lock
--corner tt` (23 Dec 01:40-01:43) gives pm_deg 63.278 and bw 3.781 to 3.859 MHz, the
figures of the six-point table above, in 133 s of CPU. At fast the ramp made no drift
step, so ramp_relock_us reads 0 from no relock (design review K3; the ramp runner is another
part's).

Fallback's settling, a design run (not taken into the bench): the fallback tuning of band 3
at tt (model.characterise's measure_fallback_tuning on the tt run's header and cells,
23 Dec 01:50), its points read at the bench's schedule, at half of it and at 30 ns a point
(40 ns the first): the half schedule reads within 0.17 MHz of the long one after each step,
the bench's within 0.03 MHz; the first point (20 ns from the operating point) 0.56 MHz
below the long run in both. With ctlbuf off and vn held, a vp step does not move the centre
tap, so fallback settles sooner than the differential sweep; the half schedule would save
about 7 s of CPU a band (28 s a corner).
Taken since (design review K7, 23 Dec 2026, doc/ci.md "Model bench"): each stepped fallback point
lasts T_MIN (14.7 ns: the aid, its edge, the reading window and 3 ns), the first still 20 ns.
In the clean-clone CI run of 10:04 UTC the fallback readings at 14.7 ns after each step lie
within 0.22 MHz of the 22.7 to 24.3 ns readings at tt, slow and fast (vp steps of 0.10 and
0.15 V, four bands each); the model bench's runs after the change read each fallback point
within 0.21 MHz of that run's.

The circuit fault (tests/faults/filter_c1_one_plate.patch: all but one of vp's C1 plates on
a mistyped node) was run by hand at tt on a patched copy: model_lock.pm_deg 37.2 deg
against 55 (the clean cells give 63.3 to 63.6 deg at the same lock points in the model
bench at tt), so the row model_lock_pm catches it (37.12 deg in the planted copy at tt,
2026-12-23 18:58 UTC). The fault's entry now aims at the filter deck's row filter_c1, which reads
C1 itself for a few CPU-seconds (doc/ci.md, "Fault rows"); model_lock_pm stays a row.

## The comparators' trips

The comparators' run (model/characterise.py, measure_comp) reads tunelim's and the window's trip
points in two runs a temperature: fast ramps (vd 0.05 to 0.75 V and back in 3 us each, then vcm)
find each trip, and a second run ramps over +-15 mV about each in 3 us (0.01 mV/ns), so a
comparator's delay of 30 ns moves a trip by 0.3 mV where the fast ramps move it by up to 8 mV (4.9 mV
at the former 5 us ramps)
(the model's hysteresis read 19 to 21 mV on tunelim's 10 to 15). Design run with version 4's
tunelim at tt (tools/devsim --prepare, schematic, 2026-12-23 08:55 UTC): hysteresis 12.2, 12.4,
13.5 mV at -40, 27, 125 C against the tunelim deck's 11.2 to 12.2 mV; 15 to 17 CPU-s a temperature.
