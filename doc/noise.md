# Tias noise: the jitter estimate

Every figure on this page is an ESTIMATE. ngspice has no periodic noise analysis and its
devices are silent in transient, so random jitter and phase noise here are built from
simulated sensitivities (transients) and small-signal device noise (.noise at operating
points), on the schematic netlists. No noiseless transient's jitter is given as random
jitter.

Code: `model/noise.py` (`measure`, `jitter_fs`, `plot`), tests `tests/test_noise.py`.
The model bench (`benches/model.py`, row `jitter`, tt only) calls `measure()` and
`jitter_fs()` with the loop gain G(f) of `model.linear.open_loop` at the 200 MHz lock
point. Plan: Tias architecture, section 7; the model issue's jitter item.

## Method

`measure()` reads the instances from the Tias level (`levels/tias_analog.spice`) when it
runs, so its decks follow the cells' and the level's ports as they change. Five runs:

1. **Impulse sensitivity function (ISF).** The oscillator group with the tank's real
   loads (vco, coil, varactors, bank, ctlbuf, filter, div2, outbuf + adcload), with the
   tuning sweep's stand-ins: the bias cell's outputs and ladder taps as DC sources of the
   cell's own values at the temperature (an operating point of the group with the cell),
   div15 as its input capacitance, 10 fF a side (model/noise.py, ISF_STANDINS; side by
   side at tt, 21:15 to 21:21 UTC, on the model bench's tt parameters of its run of 21:15,
   schematic: 341.440 fs with the cell, div15 and a kick every 6.618 cycles, 341.441 fs with
   the stand-ins and 5.618, the oscillator's own share 100.62 and 100.61 fs, the two ISF
   transients 209.6 and 88.1 CPU-s: CI cost, "Fifth pass: the model bench"); the control
   pair from bench sources through
   100 kohm into the filter, at the 6.0 GHz lock point of the parameters' tuning tables
   (band 3, vd 0.40 V when they hold none), vcm 0.50 V. Two transients, trap, 200 steps a
   cycle: a reference run, and a run with 20 differential charge kicks of 5 fC (about 1 %
   of q_max), 1.5 ps wide, from 6 ns on, one every 5.618 cycles, so their phases spread
   over the cycle (the reference run takes out the start-up's slow drift).
   Each kick's phase step is the change of the zero-crossing time difference between the
   two runs. After a kick the phase overshoots and then settles geometrically (about
   0.7 a cycle at tt: the amplitude's return through AM-to-PM); the settled value is
   extrapolated from the last cycles with one ratio fitted to all kicks. h(phi) = dphi/dq
   (rad/C) is fitted by a Fourier series of order 4; Gamma = h q_max, with q_max =
   C_diff V_diff,peak and C_diff = 1 / ((2 pi f0)^2 L), L the coil's inductance read from
   its netlist (q_max sets only Gamma's scale, not the jitter).
   Kvco is the parameters' tuning slope at the lock point (the gain of G), or, without
   tuning tables, from two short runs at vd -/+ 40 mV.
2. **Tank noise at the cycle's bias points.** .noise of the same group with tank_p, tank_n
   and ct held by sources at the reference run's voltages at 8 phases of the cycle (ct
   held as well, so the coil's DC current does not load ctlbuf); .noise runs at the first
   half cycle's 4 points, and the second half's, their mirror images (tank_p and tank_n
   swapped), reuse them (a run of all 8 at tt gave mirrored points equal to four digits). The differential noise
   current into the tank, (i_p - i_n)/2, is sensed by current-controlled sources: its
   value at f0 (white) and its devices' flicker parts at the offsets. Hajimiri-Lee with
   cyclostationary weighting for the white part and the ISF's DC term for flicker:
   `S_phi(f) = [mean_k h(phi_k)^2 S_w,k + h_dc^2 mean_k S_fl,k(f)] / (2 pi f)^2`,
   `L(f) = S_phi(f) / 2`.
3. **Control pair.** .noise of the control pair with every load the level puts on it
   (filter, pump with up/dn low, window, limits, varactors, ctlbuf with the oscillator
   group at its operating point), the pair's DC set by bench sources through noiseless
   10 Mohm. Output: the varactors' control voltage (mean of their well nodes less the
   centre tap), open loop, split by instance: filter resistors, varactor series resistors,
   ctlbuf (its output noise on the centre tap), the core's tail and bias reaching the
   centre tap, the idle pump and comparators. Shaped by `Kvco / (j f)` and `1/(1+G)`.
4. **Pump.** .noise with up and dn high (the in-lock overlap), vp and vn held at the lock
   point by ideal sources (a deck of its own): the noise current `i_vp - i_vn` into the filter. The overlap chops it: its
   white part scales with the duty d = t_overlap f_ref, its flicker part with d^2. It is
   referred to the PFD input as timing through the pump's gain 2 Icp (an .op with up
   alone high): `S_t = S_i / (2 Icp f_ref)^2`. t_overlap comes from the parameters
   (`pfd.t_overlap_s`, measured by the model's characterisation), or 0.5 ns when absent.
   Every noise deck's DC operating point must come by Newton, gmin or source stepping:
   ngspice's transient op is cut to 1 ns (`optran 1 1 1 1n 1n 0`) and a log that shows it
   fails the run, as a time step too small or a singular matrix does.
5. **Edges (reference buffer, PFD, dividers).** One kit inv_1 with a fan-out of three is
   the unit gate: the switching device's noise current S_i (output held at vdd/2, input
   at vdd, then 0), its current I there, and its full edge time t_tr (20-80 % time / 0.6,
   transient): `sigma_t^2 = (S_i/2)(t_tr/2)/I^2`, the noise charge until the output
   crosses its mid level over the current. Each block's edge path counts as a number of
   such gates (refbuf 4, pfd 10 for both of its sides, div15 13, div2 2: counts of stage
   equivalents, an estimate). An edge's jitter, sampled once a reference period, is a
   white timing PSD `2 n sigma_t^2 / f_ref` at the PFD input.

`jitter_fs(sources, G)` shapes each source by the loop: reference-side timing through
`(2 pi f0)^2 |G/(1+G)|^2` (the same as N H on the reference phase), oscillator-side phase
through `|1/(1+G)|^2`, control voltages through `Kvco^2 / f^2 |1/(1+G)|^2`; it integrates
each over 10 kHz to 100 MHz exactly over piecewise power laws on a 400-point log grid, and
gives `sigma_t = sqrt(integral S_phi df) / (2 pi f0) = sqrt(2 integral L df) / (2 pi f0)`,
the sources adding in power.

What is not in it: the common-mode part of the tank's noise current (only its
differential part meets the differential ISF); the tail node's 2f swing at the bias
points (each point is a DC operating point); the reference source's own noise (outside
the IP); the edge counts are estimates, not simulations of each block's path; the ISF's
DC term is smaller than the fit's residual at tt, so the flicker upconversion is a bound
of that size.

## Estimate at tt

Run (schematic, tt, an ESTIMATE): `tools/devsim --prepare DIR --corner tt`, then, with the
environment it prints, `python3 -m model.noise --work DIR/noise --params
tests/cases/model_params_tt.json --plot doc/plots/phase_noise_tt.png`, on the cells of the
work tree as they stood at 05:24 UTC; the parameter set is the one the model bench measured
in its tt sign-off run of 05:18 UTC (committed as that file); G(f) from
`model.linear.open_loop` on it at its
6.0 GHz lock point (band 3, vd 0.421 V, 27 C; its closed-loop -3 dB bandwidth 4.0 MHz,
margin 63 deg). CPU: 326 s of one core (ngspice; 4 ngspice runs, two at once).

Operating point of the estimate: f0 6.004 GHz (the ISF run), Kvco 722 MHz/V (the
parameters' tuning), differential peak swing 0.65 V, q_max 0.45 pC. ISF: Gamma_rms
0.83, Gamma_dc -0.005 (below the fit's residual), settling ratio 0.72 a cycle; white
differential noise current at the tank 2.77e-22 A^2/Hz (mean over the cycle). The free-running
oscillator: L(1 MHz) = -109.3 dBc/Hz, L(100 kHz) = -89.1 dBc/Hz. Pump: 2 Icp = 154 uA,
overlap duty 0.036 (t_overlap 178 ps). Unit gate: 101 fs an edge (t_tr 108 ps).

Integrated jitter, 10 kHz to 100 MHz, closed loop: **342 fs rms** (an estimate),
against 1500 fs.

| source | fs rms | what |
|---|---|---|
| ctlbuf | 186 | ctlbuf output noise on the centre tap |
| filter_r | 184 | filter resistors (voltage at the varactor) |
| pump | 118 | pump noise current in the up/dn overlap (duty 0.036) over its gain 2 Icp |
| vco | 113 | oscillator: ISF x device noise at the tank, cyclostationary (Hajimiri-Lee) |
| div15 | 87 | 13 unit gates' edge jitter, 101 fs each, sampled at f_ref |
| pfd | 76 | 10 unit gates' edge jitter, 101 fs each, sampled at f_ref |
| varactor_r | 62 | varactor series resistors R_ct |
| refbuf | 48 | 4 unit gates' edge jitter, 101 fs each, sampled at f_ref |
| vco_tail_ct | 34 | core tail and bias through the centre tap |
| div2 | 34 | 2 unit gates' edge jitter, 101 fs each, sampled at f_ref |
| pump_idle | 5 | pump, window and limits while idle |
| other | 0 | other devices on the control pair |

![Phase noise by source at tt, closed loop (estimate)](plots/phase_noise_tt.png)

Where each source leads: the pump and the edge paths (flat timing sources, passed in
band) below about 500 kHz; the filter resistors and ctlbuf from there to about 10 MHz
(control-voltage noise through Kvco/f, which the loop no longer holds near and above its
bandwidth); ctlbuf alone above that: its output noise on the centre tap stays broad up to
100 MHz, a few dB above the oscillator's own noise there.

## Fallback mode (jitter_fallback_fs, an estimate)

The model bench prints at tt, beside jitter_fs, `jitter_fallback_fs`: the datasheet's
fallback column (review K6). No run of its own: it takes the sources that `measure()` made
for jitter_fs (the differential lock point at 200 MHz) and
- leaves out ctlbuf's source (item `ctlbuf`): in fallback ctlbuf is off (the centre tap at
  vss), so its output noise is absent;
- converts the control-voltage sources with the fallback tuning's gain at the fallback
  lock point of 200 MHz (model.linear's lock point in mode 1, the fallback table);
- shapes every source with the fallback loop gain G(f) (`model.linear.open_loop` in mode 1:
  the vp side alone, the fallback pump currents, H_ctn = 0).
Kept as measured in differential mode (not remeasured in fallback): the oscillator's own
noise and ISF (in fallback its core runs with the centre tap at vss); the filter resistors
of both nodes (vn is held at vss in fallback, so its side's resistor reaches the varactor
less: this leans high); the core's tail through the centre tap (leans high: ct is held);
the edge paths; and the pump's noise referred through 2 Icp (in fallback one side pumps
through Icp, so with uncorrelated sides its referred noise could be up to 1.4 times the
figure used: this leans low, on a source of 94 fs). Code: `benches/model.py`
(`fallback_sources`, `fallback_jitter`); tests in tests/test_model.py.

Figures (ESTIMATES; model bench, `signoff sim signoff/tias.toml model --corner tt`, by hand,
23 Dec 2026, 00:59-01:29 UTC, schematic): jitter_fs 341 fs (differential, band 3 at its
200 MHz lock point), jitter_fallback_fs **329 fs rms** (10 kHz to 100 MHz), at the fallback
lock point band 3, vd 0.452 V, Kvco -702 MHz/V, against 1500 fs. By source in fallback
(fs): filter_r 250, vco 137, pump 94, varactor_r 84, div15 67, pfd 59, refbuf 37,
vco_tail_ct 37, div2 26, pump_idle 5; ctlbuf's 187 fs of the differential estimate is
absent. The fallback loop is narrower (2.09 to 2.16 MHz at the lock points against 3.97 to
4.08 MHz, same run), so the filter resistors' and the oscillator's noise are held less and
rise; the reference-side sources (pump, edges) fall with the narrower band. No cost: about
0.1 s of CPU on the sources already measured.

## Tests

`tests/test_noise.py`: a flat source and a 1/f^2 source integrated over a known band
against their closed forms; a control-voltage source through Kvco/f; a first-order loop
shaping each side in closed form (a swap of the sides fails); the nominal type-2 loop
passing the reference and suppressing the oscillator in band; sources adding in power;
a sine ISF's known Gamma_rms and DC term; the ISF extraction from synthetic reference and
kicked waveforms (with overshoot and geometric settling); missing, truncated, non-finite,
mislabelled or inconsistent ngspice outputs, a failed ngspice run and malformed sources,
each of which must fail.
