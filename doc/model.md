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
| tuning | benches/osc.py `sweep()` (the oscillator group with its real loads), every band at -40, 27 and 125 C, vd 0.12, 0.19, 0.30, 0.45, 0.61, 0.66 V at vcm 0.50 V | f(vd, T) of each band |
| tuning_fallback | the osc deck with ctlbuf off and vn at vss, vp 0.15 to 0.70 V, the lock bands at the corner's temperature | f(vp) in fallback |
| cm_gain_hz_per_v | the osc deck at vd 0.40 V, vcm 0.48 and 0.52 V, the 6 GHz band | df/dvcm |
| pump | m_dc: bias and pump, .op with vp and vn held, up or dn held high, over vd -0.1 to 1.0 V at vcm 0.50 V, and in fallback over vp 0 to 0.85 V with vn at vss; cm_up / cm_dn for I_off; trim codes 0, 8, 15 | each side's up and dn current, I_off, the trim step |
| network.g_fallback | m_dc: the filter's fallback switch carrying 100 uA | its conductance |
| levels | m_dc: the ladder's taps; m_comp: tunelim and cmwin with vd ramped 0.05-0.75-0.05 V and vcm 0.40-0.60-0.40 V (5 us ramps) | thresholds and hysteresis as the comparators trip, the window's levels, the presets |
| pfd | m_pfd_probe, m_pfd: the level's refbuf, PFD and div15 with their loads (route estimates, the logic's pins), the real pump on the PFD's outputs; a probe run for fb's edges and refbuf's delay, then each reference edge placed for its error: the whole reference period, 50 ps a cycle within +-0.6 ns and 250 ps outside | the reset overlap t_overlap (up's width less the phase error); the lock sampler's ph_ok and okf at each error (pfd.sampler) and its window; fb's and fbs's high time over the period (their levels when the oscillator stops) |
| network | m_ac: .ac of the control network as the level wires it (pump with up and dn low, filter, varactor, ctlbuf with the oscillator core, cmwin, tunelim; the pair's DC through 10 Mohm), 1 A into vp, then into vn | v(vp), v(w), v(vn), v(ct), fitted 5 kHz to 50 MHz |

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

K is df/dvd at the point, I_p and I_n the mean of up's and dn's current on each side, H_wp
the current into vp to w, H_ctn the current into vn to ct (both from the plant's fitted
network, so both control paths' lags are in it; in fallback H_ctn = 0); the last factor is
the PFD's sampling. bw is the closed-loop -3 dB frequency of G/(1+G); pm is 180 deg plus
G's phase where |G| = 1.

The bench takes the worst over the lock points of 196, 200 and 204 MHz (the band whose
centre is nearest, at the corner's temperature) and over 22 points across the span between
the measured thresholds in every band at -40, 27 and 125 C (design review S3): pm_deg the
least, bw_mhz the one nearest its limits (the smaller of bw_min/2.5 MHz and 6 MHz/bw_max),
with bw_min_mhz and bw_max_mhz beside it. At other temperatures than the corner's the
pump's currents and the network are the corner temperature's (they are measured there
only). Fallback is printed under its own names and binds nothing.

fallback_locked: the plant in fallback mode at each reference, from the fallback preset,
closed at the worst phase (half a period), must hold ph_ok for the last 64 of 8000 cycles.

## Figures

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

The circuit fault (tests/faults/filter_c1_one_plate.patch: all but one of vp's C1 plates on
a mistyped node) was run by hand at tt on a patched copy: model_lock.pm_deg 37.2 deg
against 55 (the clean cells give 63.3 to 63.6 deg at the same lock points in the model
bench at tt), so the row model_lock_pm catches it.
