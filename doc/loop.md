# The transistor loop (loop bench)

`benches/loop.py` is the sign-off bench `loop`: Tias's whole loop with every analog
block as transistors (levels/tias_analog.spice over the cells), at one corner. The
logic's outputs are preset codes through kit buffers (band, mode, preset, trim code
8, pump enable high; the PFD's enable closes the loop); the reference is a 200 MHz
pulse with 60 ps edges through 50 ohm into refbuf; out_p/out_n drive adcload. The
only sources in the closed deck are the supply, the reference generator and the
logic's register levels ahead of the kit buffers.

## Runs at each corner

1. Band: the oscillator group at vd = 0.40 V, 8 ns a band, from band 4 towards
   6.0 GHz until the frequency crosses it; df/dvd from a second point 50 mV higher
   (negative, as the sign chain needs). The group deck is the level itself without
   the PFD, pump, window, limits and reference buffer: the filter cell, wires and
   every block after it stay, and the pump's DC output is a source through 6.8 kohm
   on each control node. It is read from the level at each run, so it follows the
   cells' ports.
2. First guess: the group deck for 60 ns (the closed run's open phase) at the vd that
   the gain predicts, frequency over its last 25 ns, one secant step.
3. Closed: the whole loop from that vd (the filter's C1 and C2 preset by .ic), the PFD
   held in reset, in one ngspice driven through its pipe (`ngspice -p`). At 60 ns it
   stops; the bench reads the whole deck's own frequency over the last 25 ns of this
   open phase (open_ferr_mhz). Off by more than 0.5 MHz, that start ends and the whole
   loop starts again at a secant step of vd (at most three starts; design review L1).
   The bench also refuses a run whose vd over 1 to 3 ns is more than 20 mV from the preset
   (doc/failures/loop-op-preset.md). Otherwise the bench moves the reference's delay so that its edge at the PFD leads a
   feedback edge by 100 ps, sets the PFD's enable 1 ns before it and resumes.
   The operating point: the oscillator group's last first-guess run prints its own (`op`,
   `print all`), and the whole loop starts from it (.nodeset on every node the two share, less
   the nets of the blocks the group leaves out and those only the kit's resistors touch). Where
   ngspice still finds none (an error before the first time step: slow at -40 C), the bench
   starts once more with 1 Tohm on every node and gmin stepping alone (srcsteps=0: no stall);
   a missed preset is an error, never a retry (doc/failures/loop-op-slowcold.md).
4. Settling rule (design review L2): from 30 reference cycles after the enable, the run
   stops every 5 cycles; it ends when the mean phase error of the last ten cycles is
   within 5 ps of the mean of the ten before (settle_drift_ps), or at 100 cycles, the
   cap. Step: 40 a 6 GHz cycle (4.17 ps), trapezoidal; KLU in the closed deck.

Figures (the locked rows' definitions): phase_err_ps is the magnitude of the mean
t_fb - t_ref over the last ten reference cycles; phase_pp_ps its peak-to-peak;
count_err the whole output periods (rising zero crossings of out_p - out_n) between the
output edges nearest the two ends of those ten cycles, less 300 (design review L3: a
count of the edges inside the window read -1 when an end fell a few ps after an edge);
correction_ok compares the change of C1's differential voltage over the first
corrected cycle with the cycle before, less C1's drift a cycle over the four cycles
before that (design review L13), and reads 1 only when the sign reduces the initial
error and the correction stands out of the drift's own unevenness; power_mw the mean
supply power over the last ten cycles. The project's own: open_ferr_mhz (row
loop_open_ferr, within +-1 MHz), settle_drift_ps (row loop_settle_drift, at most 5 ps),
vp_2f_mv (design review R11: amplitude of the tank's 2f on vp over the last ten
cycles, the component at twice the output frequency measured there), and the notes
cycles_run, starts, band, vd, the gain and the CPU seconds (cpu_band_s, cpu_guess_s,
cpu_loop_s, cpu_total_s; cpu_model_s for the model's block runs). When the model
package is there, the bench measures the model's loop inputs at the corner
(model.characterise.measure_loop_inputs), runs the model from the measured state at
closing (band, vd, open-phase frequency error, first phase error) for as many cycles
as were measured and prints step_err_pct (row model_agreement); run by hand with
`--plot` it draws doc/plots/lock_transient_<corner>.png. The model runs on the PFD's own view
of the phase error: pfd_skew_ps, how much later the PFD's first stage answers fb's rising edge
than ref's, read in the whole loop's open phase (the loop open, its last 25 ns), is added to the
pins' error (doc/model.md, agreement); step_err_noskew_pct is the comparison without it.
vn_peak_v is vn's highest value from the enable on (design review S1: the ceiling 0.46 V).

By hand only: TIAS_LOOP_PHASE0_CYCLES=x closes the loop from the reference x of a cycle ahead
of the feedback (S1: 0.9), TIAS_LOOP_CYCLES_MAX moves the cap, TIAS_LOOP_CYCLES fixes the
cycles, TIAS_LOOP_STEPS the steps a cycle, TIAS_LOOP_BAND the band search's start. The phase
errors are each reference edge's nearest feedback edge, unwrapped from the settled end by
whole periods, so a closing from more than half a cycle reads as the PFD sees it.

The tests of the measures are in tests/test_measure.py: output edges 1 ps either side
of both window ends in all four orders, C1's drift alone reading 0 (either sign), a
wrong-signed correction smaller than a right-signed drift reading 0 and the reverse 1,
the settling drift in both orders, the 2f amplitude beside a tone at f and a DC level,
and missing or garbled inputs.

Three corners at once need one `--out` folder each (`signoff sim signoff/tias.toml loop
--corner C --out build/signoff/tias.sim.loop.C`): signoff sim empties its folder first.
`make loop` runs the bench at tt through `signoff sim`; it fails only when the bench
fails (a simulation error, a crash, a figure it can't measure: the bench then writes
no loop_figures.txt) or signoff sim can't run; a missed row is printed as unmet.

## CPU time (design review R9)

Recorded by the bench itself (cpu_*_s: its ngspice runs' user and system time), one
core each, on the 8-core machine shared with other runs:

| run | corner | band | first guess | whole loop | total | cycles |
|---|---|---|---|---|---|---|
| 8 (design run, schematic) | tt | 31 s | 105 s | 879 s | 1015 s (16.9 min) | 40 |
| 8 | slow | 34 s | 101 s | 941 s | 1075 s (17.9 min) | 45 |
| 8 | fast | 32 s | 110 s | 996 s | 1139 s (19.0 min) | 45 |
| 10 (signoff sim, three at once) | tt | 48 s | 113 s | 845 s | 1005 s, and 149 s of the model's runs | 40 |
| 10 | slow | 40 s | 109 s | 906 s | 1055 s, and 156 s | 45 |
| 10 | fast | 46 s | 114 s | 980 s | 1140 s, and 141 s | 45 |
| 11 (final) | tt | 55 s | 124 s | 970 s | 1149 s, and 148 s | 40 |
| 11 | slow | 55 s | 140 s | 981 s | 1175 s, and 139 s | 45 |
| 14, 22 Dec 17:39, `signoff sim ... --corner slow`, work tree of that time | slow | 38 s | 114 s | 819 s | 970 s (16.2 min), and 146 s | 45 |
| 15, 22 Dec 19:16, the same command, start from the group's operating point | slow | 39 s | 105 s | 789 s | 933 s (15.6 min), and 141 s | 45 |
| 15, 22 Dec 19:38, the same at tt | tt | 51 s | 113 s | 709 s | 873 s (14.5 min), and 121 s | 40 |

Under 30 minutes a corner, so the whole transistor loop serves and the split runs of
the specification are not needed. Against 21 to 27 minutes before: the settling rule
ends the run after 40 to 45 cycles instead of 80, the open phase is 60 ns instead of
70, the band search stops at the crossing, and the lock point's check is the whole
deck's own open phase instead of separate settle runs. The 15-minute aim is not
reached: the PFD's lock sampler of kit flip-flops is still about half of the whole
deck's time (a run without it took 23 s against 42 s for 10 ns), and the whole deck
costs about 3.4 s of CPU a ns here.

Run 15 (the machine less loaded than in run 11): 14.5 min at tt and 15.6 at slow for the loop's
own runs, 16.5 and 17.9 with the model's (2.0 to 2.4 min: its PFD characterisation 75 s, the
lock band's tuning sweep about 50 s, dc 11 s, .ac 3 s at slow). Two corners on two cores take
about 36 min, inside CI's 120. What was looked at for the 15-minute aim and not done: the lock
sampler is in the pfd cell (not this bench's to change; leaving it out of the deck would change
the PFD's input loads and so the static offset the rows read); a shorter open phase (the
open-phase frequency still moves 0.8 to 1.5 MHz between its 10-35 ns and 35-60 ns windows, so
60 ns stays); fewer cycles (the settling rule decides); the model's PFD and tuning runs are
model/characterise.py's. The start from the group's operating point costs one `op` of the
group (about 1 s) and, at slow -40 C only, a failed first operating point (about 10 s).

Time step. The bench runs at 40 steps a 6 GHz cycle (4.17 ps); the project's rule is 50
for frequency unless 40 is shown to agree. Shown once at tt (design runs with tools/devsim
--prepare and the bench by hand, the same netlist snapshot of the work-tree cells of 04:13,
both held at 40 cycles after the enable; TIAS_LOOP_STEPS=50 TIAS_LOOP_CYCLES=40 for the
second):

| steps a cycle | phase_err_ps | phase_pp_ps | count_err | correction_ok | settle_drift_ps | open_ferr_mhz | CPU |
|---|---|---|---|---|---|---|---|
| 40 (run 8) | 24.060 | 0.872 | 0 | 1 | 4.398 | 0.152 | 1015 s |
| 50 | 24.735 | 0.696 | 0 | 1 | 4.784 | 0.021 | 1321 s (and 134 s of the model's runs) |

The figures agree within 1 ps (0.68 ps on the phase error, 0.18 ps on its peak-to-peak)
at 30 % less CPU, so the bench keeps 40. The oscillator itself runs about 3 MHz slower at
50 steps at the same vd (the lock point moved from vd 0.4210 to 0.4252 V): trapezoidal
integration's frequency error, which the bench's own prediction at the same step absorbs.

## Recorded attempts at the lock rows (schematic)

| run | change before it | tt: err / pp / count / sign | slow | fast |
|---|---|---|---|---|
| 1, by hand, band 4 given | first loop; pump enable and loop closing together | 38.7 / 7.2 / 0 / 0 | - | - |
| 2, by hand, band 4 | pump powered from the start; 60 cycles | 80.9 / 9.9 / 0 / 0 | - | - |
| 3, by hand, band 4 | balanced pump (tail capacitors); one run, reference placed mid-run | 54.2 / 8.8 / 0 / 0 | - | - |
| 4, by hand | 70 ns open phase, 80 cycles, 40 steps a cycle | 44.0 / 6.5 / 0 / 0 (band 4) | no fb (div2) | 25.6 / 0.96 / 0 / 0 |
| 5, `signoff run` in the work tree | steering pump, div2 bias | 91.3 / 16.4 / - / 1 (band 3) | 58.2 / 14.7 / 0 / 1 | 21.8 / 3.0 / 0 / 1 |
| 6, CI on a clean clone | VCO tail filter 12 ns | 77.0 / 15.5 / -1 / 1 | 46.4 / 14.8 / 0 / 1 | 14.2 / 1.2 / 0 / 1 |
| 7, CI on a clean clone | secant settle of the lock point | 71.0 / 13.2 / -1 / 1 | 48.2 / 15.1 / 0 / 1 | 18.3 / 2.9 / 0 / 1 |
| 8, design run (tools/devsim --prepare, the bench by hand), work-tree cells of 04:13 | lock point from the group with the filter and checked on the whole deck's open phase (L1); settling rule (L2); count of whole periods (L3); correction net of drift (L13); the blocks of that time (varactor with a shared C_f node, filter, pump, PFD, regulated VCO current) | 24.1 / 0.87 / 0 / 1 (band 3) | 38.7 / 1.52 / 0 / 1 (band 2) | 26.9 / 1.62 / 0 / 1 (band 3) |
| 9, `signoff sim ... loop --corner C --out build/signoff/tias.sim.loop.C`, slow and fast, work tree of 04:38 | the model comparison (step_err_pct) added | - | no figure: the bench exited 1 in the model comparison (doc/failures/loop-model-band.md) | 24.5 / 1.58 / 0 / 1 (band 3) |
| 10, the same command at tt, slow and fast at once, work tree of 05:05 | band 3's slot filled for the model's start | 21.5 / 0.81 / 0 / 1 (band 3) | 33.5 / 0.44 / 0 / 1 (band 2) | 24.6 / 1.63 / 0 / 1 (band 3) |
| 11 (final), the same command, `--out build/signoff/tias.sim.loop.final-C`, work tree of 05:28 (pfd, div2 and vco changed since run 10) | none in the bench | 21.6 / 0.71 / 0 / 1 (band 3) | 33.2 / 1.01 / 0 / 1 (band 2) | no valid figure: the run started away from its preset (doc/failures/loop-op-preset.md); stopped at 30 cycles with the mean of the last ten at +581 ps |
| 12, the clean-clone CI run (.ci/run) | rshunt=1e12 on the whole deck | no figure: the operating point stalled in source stepping for over 35 minutes | 33.2 / 1.01 / 0 / 1 (band 2) | 24.5 / 1.66 / 0 / 1 (band 3) |
| 13, `signoff sim ... --out build/signoff/tias.sim.loop.fix-C` at tt and fast | the whole loop started without the shunt, again with it only when the preset was missed | 21.6 / 0.71 / 0 / 1 (band 3), started without the shunt | (slow not rerun) | 24.5 / 1.66 / 0 / 1 (band 3), preset missed without the shunt, taken with it |

| 14, `signoff sim signoff/tias.toml loop --corner slow --out build/signoff/tias.sim.loop.slow-base`, work tree of 17:39 | none (the bench as it was) | - | 33.7 / 0.78 / 0 / 1 (band 2); the model comparison failed: scipy missing on this machine | - |
| 15, `signoff sim signoff/tias.toml loop --corner C --out build/signoff/tias.sim.loop.C`, slow 19:16, tt 19:38 | start from the group's operating point; the PFD's input skew in the model | 22.4 / 0.65 / 0 / 1 (band 3) | 33.7 / 0.78 / 0 / 1 (band 2) | not run (time) |
| 16, `signoff sim signoff/tias.toml loop --corner tt`, 23 Dec 01:39 to 02:13, work tree of branch s5-lock | the logic's pin loads on ref and fb in the level (a clock-root buf_8 and the logic's extracted input route each: design review K5), refbuf's output inverter 5.2/7.8 um for them, div15's fbs output and the lock sampler's AND on its fb side (K2; the sampler's clock-side AND gates, which touch neither the PFD's core nor its inputs, came after this run) | 15.5 / 0.63 / 0 / 1 (band 3) | not run | not run |

Figures: phase_err_ps / phase_pp_ps / count_err / correction_ok.

The 0.9-cycle closing at the slow-cold crossing (design review S1) is recorded in
doc/crossings.md: two runs by hand closed from the feedback leading by 0.1 cycle instead (the
PFD took that edge first), locked at +60.1 ps with vn's peak 0.2436 V.

Run 16 in full (tt): open_ferr_mhz -0.209; settle_drift_ps 2.52 after 45 cycles; vp_2f_mv
0.15; power 17.77 mW; vn_peak_v 0.2859; pfd_skew_ps -0.18 (ref's and fb's edges now equal at
the PFD: 34.9 and 33.3 ps in the pfd bench at tt); step_err_pct 7.60 (model_agreement met;
7.45 without the skew); kvco -733 MHz/V; vd 0.4574 V at lock; one start. Every loop row met
at tt (lock_tt_*, lock_*, loop_open_ferr, loop_settle_drift, power, model_agreement). CPU:
band 31.5 s, first guess 135 s, closed 973 s, 1140 s in all, and 327 s for the model's block
runs (19 minutes of the bench, 24.5 with the model).

Run 15 in full (tt / slow): open_ferr_mhz -0.023 / 0.005; settle_drift_ps 4.58 / 4.51 after
40 / 45 cycles; vp_2f_mv 0.49 / 0.15; power 17.6 / 16.3 mW; vn_peak_v 0.3045 / 0.2566;
pfd_skew_ps 7.86 / 10.89; step_err_pct 5.53 / 18.38 (model_agreement met at both;
step_err_noskew_pct 12.76 / 28.45, the figures of the model as it was); kvco -752 / -656
MHz/V; one start each, both without the shunt.

Run 8 in full (tt / slow / fast): open_ferr_mhz 0.152 / 0.093 / 0.268; settle_drift_ps
4.40 / 4.98 / 2.08 after 40 / 45 / 45 cycles; vp_2f_mv 0.49 / 0.14 / 0.99; the signed
phase error -24.1 / -38.7 / -26.9 ps; power 17.4 / 16.1 / 19.9 mW; one start each. The
loop pulls the 100 ps step in without overshoot past its final value (zero crossed
after about 16 cycles) and settles on a static offset with the feedback ahead of the
reference: about -24 ps at tt, the PFD's unequal input edges of design review L15 and
the pump's balance (L16).

Run 9 at fast: open_ferr_mhz 0.240, settle_drift_ps 1.74 after 45 cycles, vp_2f_mv 0.99,
step_err_pct 9.01; CPU 1244 s and 136 s of the model's block runs.

Run 10 in full (tt / slow / fast): open_ferr_mhz -0.038 / 0.052 / 0.249; settle_drift_ps
4.35 / 4.68 / 1.80 after 40 / 45 / 45 cycles; vp_2f_mv 0.49 / 0.14 / 0.99; power 17.5 /
16.2 / 20.0 mW; step_err_pct 12.41 / 27.87 / 8.97 (model_agreement unmet at slow);
CPU of the loop bench 1005 / 1055 / 1140 s, and 149 / 156 / 141 s of the model's block
runs (cpu_model_s). One start each.

Run 11 in full (tt / slow): open_ferr_mhz -0.023 / 0.005; settle_drift_ps 4.42 / 4.49
after 40 / 45 cycles; vp_2f_mv 0.48 / 0.14; power 17.6 / 16.3 mW; step_err_pct 12.27 /
27.86; CPU of the loop bench 1149 / 1175 s, and 148 / 139 s of the model's block runs.
At fast the whole loop's operating point did not take the preset (vd 0.19 V instead of
0.418 V at the start): its three starts ran +135, -111 and -68 MHz off N f_ref at vd
0.418, 0.626 and 0.532 V, the third closed with that error, and the run was stopped
(its figures would not describe a closing from the preset). The bench now refuses such a
start; no run was made after that change. The fast corner's last valid figures are run
10's, on the cells of 05:05.
