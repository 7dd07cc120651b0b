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
   the nets only the kit's resistors touch). The blocks ahead of the group (refbuf with the
   logic's clock-root buffers, the PFD and its sampler, div15, the pump, window and limits)
   get theirs from a front run: those blocks solved once with div2's and the output buffer's
   outputs held at the group's values, so the .nodeset covers every net of the whole loop
   (doc/failures/loop-op-fast-klu.md). Where ngspice still finds none, the bench starts once
   more with 1 Tohm on every node, then on ngspice's own sparse solver; a missed preset is an
   error, never a retry (doc/failures/loop-op-slowcold.md).
4. Settling rule (design review L2): from 30 reference cycles after the enable, the run
   stops every 5 cycles; it ends when the mean phase error of the last ten cycles is
   within 5 ps of the mean of the ten before (settle_drift_ps), or at 100 cycles, the
   cap. Step: 32 a 6 GHz cycle (5.21 ps), trapezoidal; KLU in the closed deck
   (the step study below).
5. Fallback's power: after the figures, two ngspice runs of the whole deck (the same
   .nodeset, each with the start's three tries) with the logic's preset level high, one
   operating point each: differential mode (the filter's preset switches hold vp and vn at the
   ladder's vps and vns), then the mode level high (the control buffer and the window off,
   vn held at vss by the filter's fallback switch, vp at the fallback preset level); the PFD
   in reset and the pump enabled in both. Their supply power's difference (fallback_delta_mw)
   added to power_mw is power_fallback_mw, printed for the datasheet's fallback column and
   bound by no row. An estimate: the static difference between the modes (the buffer's and
   the window's bias, the pump's fallback state) at the preset, with the oscillator and the
   dividers as in differential lock.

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
cpu_loop_s, cpu_fallback_s, cpu_total_s; cpu_model_s for the model's block runs; last,
cpu_s, the bench's own and all its ngspice runs' CPU, tias.cpu). When the model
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
cycles, TIAS_LOOP_STEPS the steps a cycle, TIAS_LOOP_BAND the band search's start,
TIAS_LOOP_LOCK_BAND a lock band without a search (to compare runs in one band). The phase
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
| 16, 23 Dec 01:05, `TIAS_LOOP_STEPS=40 signoff sim ... --corner tt`, 40 steps (before) | tt | 27 s | 101 s | 833 s | 961 s, and 128 s: 1089 s | 45 |
| 16, 23 Dec 00:40, the same at 50 steps | tt | 31 s | 127 s | 1020 s | 1177 s, and 132 s: 1309 s | 45 |
| 16, 23 Dec 01:15, the same at 50 steps (checks every cycle) | slow | 38 s | 124 s | 928 s | 1089 s, and 128 s: 1217 s | 41 |
| 17, 23 Dec 02:29, `signoff sim ... --corner C --out build/signoff/tias.sim.loop.Cv`, the bench as committed (32 steps) | tt | 28 s | 99 s | 811 s | 972 s with 34 s of fallback's operating points, and 139 s: cpu_s 1112 s (18.5 min wall) | 45 |
| 17, the same | slow | 32 s | 93 s | 756 s | 900 s with 20 s, and 141 s: cpu_s 1043 s (17.4 min) | 45 |
| 17, 01:58, the same but checks every cycle (fastfinal) | fast | 34 s | 109 s | 750 s | 918 s with 24 s, and 159 s: cpu_s 1078 s (18.0 min) | 42 |
| 17, 01:44, the same but checks every cycle (ttfinal) | tt | 27 s | 96 s | 760 s | 919 s with 36 s, and 140 s: cpu_s 1061 s | 42 |
| 17, 01:40, slow, band held at 3, checks every cycle (slow32b3) | slow | 17 s | 95 s | 699 s | 827 s with 16 s, and 126 s: cpu_s 956 s | 42 |

Run 16 and 17 (the step study below): the closed run's Newton iterations at tt, which do not
depend on the machine's load, are 284,511 at 50 steps, 238,513 at 40, 204,147 at 32 and 173,564
at 25: 32 steps is 14 % less than 40. The CPU seconds spread by about 10 % with the load of the
other design runs (the same 32-step tt run: 727 s at 00:55 and 811 s at 02:29), so the bench's
total at tt reads 1089 s before and 1061 to 1112 s after with fallback's operating points (16 to
36 s) added; at slow 956 to 1043 s after against 1074 s in run 15 at 40 steps.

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
60 ns stays; 50 ns tried from 5 ns windows in the second pass below, not taken); fewer cycles (the settling rule decides); the model's PFD and tuning runs are
model/characterise.py's. The start from the group's operating point costs one `op` of the
group (about 1 s) and, at slow -40 C only, a failed first operating point (about 10 s).

Time step (design review K7). The bench runs at 32 steps a 6 GHz cycle (5.21 ps): the fewest
of 40, 32, 25 and 20 whose figures agree with a run at 50 within 1 ps. Runs of 23 Dec 2026,
schematic, work tree of 00:40 (cells as at commit 3f265ed), `TIAS_LOOP_STEPS=S signoff sim
signoff/tias.toml loop --corner C --out build/signoff/tias.sim.loop.CS`, two at once on the
8-core machine shared with other runs; the settling checks every 5 cycles; at slow the band held
at 3 for the 32-step run (TIAS_LOOP_LOCK_BAND=3): at 32 steps the band search picks band 2 there,
whose frequency at the search's 8 ns lies 65 MHz above 6 GHz against band 3's 70 MHz below (at 50
steps 77 above and 60 below), so without it the two runs would lock in different bands. CPU: the
closed run (cpu_loop_s, less a 30 ns fallback trial that the 32 and 40-step tt runs and the
50-step slow run carried after their figures, since replaced), the bench's total with the model's
block runs, and wall time:

| corner, steps a cycle | phase_err_ps | phase_pp_ps | count_err | correction_ok | settle_drift_ps | step_err_pct | open_ferr_mhz | cycles | vd at lock | closed run | total | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 50 (00:40) | 16.189 | 0.962 | 0 | 1 | 2.351 | 5.86 | 0.093 | 45 | 0.4628 V | 1020 s | 1309 s | 23.6 min |
| tt, 40 (01:05) | 14.417 | 1.155 | 0 | 1 | 1.570 | 7.50 | -0.227 | 45 | 0.4575 V | 833 s | 1089 s | 22.8 min |
| tt, 32 (00:55) | 17.023 | 0.623 | 0 | 1 | 2.542 | 5.85 | 0.087 | 45 | 0.4492 V | 727 s | 975 s | 19.7 min |
| tt, 25 (00:40) | 18.698 | 0.716 | 0 | 1 | 2.644 | 5.03 | 0.114 | 45 | 0.4344 V | 601 s | 838 s | 15.2 min |
| slow, 50 (01:15), band 3 | 17.972 | 1.090 | 0 | 1 | 4.964 | 9.37 | 0.079 | 41 | 0.3373 V | 928 s | 1217 s | 24.2 min |
| slow, 32 (01:40), band 3 | 17.331 | 0.983 | 0 | 1 | 4.914 | 8.18 | 0.142 | 42 | 0.3228 V | 699 s | 956 s | 16.3 min |

(The slow runs checked after every cycle, a trial since dropped: see below.) Against 50 steps,
32 reads 0.83 ps more phase error at tt and 0.64 ps less at slow (0.60 and 0.76 ps at 40 and 41
cycles, the same cycle in both), the peak-to-peak within 0.34 ps, count and sign the same,
settle_drift within 0.2 ps, step_err_pct within 1.2 points, open_ferr within 0.07 MHz; cycle by
cycle the last five cycles differ by at most 1.11 ps (tt) and 0.98 ps (slow; 2.76 ps at most
during the pull-in). 25 steps reads 2.51 ps more phase error at tt (2.69 ps in the last cycles),
so 25 fails and 20 (a larger error still: the lock point's vd moves with the step as
trapezoidal integration's frequency error, 0.4628 V at 50 to 0.4344 V at 25) was not run. Most
of the step's effect on the phase figures is that move of the lock point.

The 40-step run reads 1.77 ps from 50: its open phase closed 0.32 MHz lower. The phase figures at
40 to 45 cycles still carry the closing's slow tail (R C1 = 225 ns, 45 cycles), so they move with
the open-phase frequency error at closing: the model from the 50-step tt run's state at closing
(benches/dev/loop_ferr_sensitivity.py, model's loop inputs measured at tt, 01:41) gives a mean of
the last ten at 45 cycles of -17.81 ps at +0.093 MHz, -15.57 ps at -0.227 MHz, -20.65 ps at +0.5
MHz and -13.67 ps at -0.5 MHz: about 7 ps a MHz (a model estimate). Net of that, 40 steps reads
about 0.5 ps from 50. The open phase's tolerance (0.5 MHz) thus moves the phase rows by up to
about 3.5 ps, several times the 32-step error; the comparison above holds because the 32 and
50-step runs closed within 0.006 MHz (tt) and 0.063 MHz (slow) of each other.

The earlier study (run 8's cells, 04:13, 22 Dec; TIAS_LOOP_CYCLES=40): 40 steps read 24.060 /
0.872 ps against 24.735 / 0.696 ps at 50, open_ferr 0.152 and 0.021 MHz, 1015 s against 1321 s.

Other waste looked at (K7), from these runs:
- Settling checks. A check after every cycle (benches/dev/loop_checks.py on the runs' phase.csv:
  tt at 50 and 32 steps end at 42 cycles instead of 45, the figures within 0.2 ps of the 45-cycle
  ones) was run at tt, slow and fast (ttfinal, slow32b3, fastfinal in the CPU table): at tt the closed run
  took 194,017 Newton iterations for 42 cycles against 204,147 for 45 with checks every 5 (5 %
  fewer), but 760 s of CPU against 727 s: within the spread of CPU a run shows with the machine's
  load (the same 32-step tt run, 204,147 iterations both times, took 727 s and 811 s). Not
  shown to save, so the checks stayed every 5 cycles from 30 (runs 17 at tt and slow in the CPU table); a
  first check earlier than 30 ends no run sooner (none settled before 41). Since changed: checks
  after every cycle, tried in the second pass below and not taken.
- Prediction runs. Every run here took one start of the whole loop; the first guess two group
  runs (the first 17 to 30 MHz off at 60 ns, from the 8 ns band runs' frequency, the second 1.2
  to 3.2 MHz off; its secant step brings the whole loop's open phase within 0.08 to 0.24 MHz).
  One group run alone would leave the secant on the 8 ns band runs' slope, and a missed start
  costs a whole-loop start (about 150 s) against a group run (40 to 60 s): kept. Earlier runs
  (the table of attempts) also took one start each, but for run 11 at fast (three: the preset
  missed, since refused).
- The model's block runs for the agreement (cpu_model_s, 122 to 159 s): at tt (the 25-step run's
  model folder, wall time on one core) the lock band's tuning sweep 20 s, m_dc 22 s, m_pfd 92 s,
  m_ac 6 s. The PFD run (24 cycles of a phase sweep over +-600 ps at a 10 ps step) is three
  quarters of it; the agreement reads only its overlap (t_overlap_s), the sweep's length serves
  the lock window that the model bench reads. A shorter PFD run for the agreement needs
  measure_pfd and pfd_deck (model/characterise.py, outside this bench) to take a sweep length;
  not made, so no before/after figure.

Fallback's power (item 5 above) at the preset's operating points: differential 13.602 mA,
fallback 13.931 mA at tt (fallback_delta_mw 0.395), 16 to 36 s of CPU a corner. A trial before it
(the mode level set high in lock for 30 ns, PFD and pump on) read 18.205 mW against power_mw
17.702 mW over its last 10 ns, 17.985 mW over the 10 ns before, still rising, for 67 to 96 s of
CPU; dropped.

## CPU, second pass (design review K7), 23 Dec 2026

Not in the bench: the cuts below were run at tt and slow (commit c75d15f of branch s7-lcost,
reverted in the next commit) but at fast (run fast-b, 14:37) the second first-guess group run's
probe missed its operating point (gmin and source stepping failed at the new vd), and the run
with the shunt went into ngspice's own transient op, still running after 20 minutes when the
session ended. Before these cuts can go in, that path needs a bound (or the group's operating
point from the first group run as a .nodeset) and a passing fast run. The bench stays as it was
(60 ns open phase, checks every 5 cycles).

Runs, schematic: the clean-clone CI run of 10:04 UTC (its run folders; the bench as it was), and
`signoff sim signoff/tias.toml loop --corner C --out build/signoff/tias.sim.loop.NAME` in the work
tree of branch s7-lcost: tt-before (12:32, the bench as on main with the CPU notes added: 60 ns open
phase, checks every 5 cycles), tt-after1 (12:42, a trial: 45 ns open phase read over its last
15 ns), tt-b and slow-b (13:03, commit c75d15f). Two runs at once on the 8-core machine
shared with other runs (load 8 to 9): CPU seconds spread by 10 to 30 % with the load (tt-before
took 1433 s against CI's 1232 s for the same deck and the same 199,805 Newton iterations), so the
closed run's Newton iterations, which do not depend on the load, are given too.

Where the CPU goes (tt-before, bench notes `cpu:` in its command.log): band search 56 s (three
8 ns group runs); first guess 170 s (group0 probe op 5.5 s, group0 96 s, group1 probe op 1.7 s,
group1 67 s: two 60 ns group runs, each finding its operating point twice, in the probe and
again before its tran); front op 18 s; the closed run 1060 s (reading the deck 2.0 s; its
operating point and 60 ns open phase 259 s; the closing to the check after 30 cycles 594 s; to 35,
40 and 45 cycles 80, 58 and 67 s; each check's edges under 0.1 s); fallback's two operating points
15 and 14 s; the model's block runs 100 s (model/characterise.py's). The whole deck costs 3.3
(CI) to 4.3 s of CPU a simulated ns; no start was repeated, no rerun made, at any corner in CI.

Cuts:
- Open phase 60 ns to 50 ns, its frequency still read over its last 25 ns (now 25 to 50 ns), the
  group runs to the same length. The whole loop's frequency over 5 ns windows of the CI run's
  closed.txt (tt / slow / fast, MHz from 6 GHz): 0.41 / 1.58 / -0.28 at 15-20 ns, 0.43 / 0.31 /
  0.41 at 25-30, 0.16 / 0.15 / 0.26 at 35-40, 0.08 / 0.11 / 0.23 at 45-50, 0.06 / 0.10 / 0.21 at
  55-60: settled to within 0.1 MHz after about 35 ns. Read over 25-50 ns in place of 35-60 ns the
  same run gives 0.197 / 0.163 / 0.284 against 0.096 / 0.117 / 0.225 MHz, and the group runs
  within 0.03 MHz of their 35-60 ns readings. In the runs themselves open_ferr_mhz reads 0.197
  against 0.096 at tt and 0.131 against 0.114 at slow: within 0.11 MHz, against the 0.5 MHz
  accepted at closing and the row's +-1 MHz. The trial tt-after1 (45 ns, 30-45 ns window) read
  0.192 MHz; not taken, since the row loop_open_ferr names a 25 ns window.
- Settling checks after every cycle from 30 (were every 5): the run ends at the first cycle the
  rule holds, 42 at tt (45 before), 45 at slow (45).
- The group runs' operating point: the probe (ngspice's transient op cut to 1 ns) prints it,
  and the run finds its own only where the probe needed the shunt. Gmin and source stepping are
  as in a plain `op` (optran's first three entries on), so it is the same point.

| corner, run | phase_err_ps | phase_pp_ps | count_err | correction_ok | settle_drift_ps | open_ferr_mhz | cycles | vd | step_err_pct | power_mw | vn_peak_v | pfd_skew_ps | power_fallback_mw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, CI 10:04 and tt-before (the same figures) | 17.037 | 0.622 | 0 | 1 | 2.529 | 0.096 | 45 | 0.4490 V | 6.03 | 17.783 | 0.2899 | -0.19 | 18.174 |
| tt, tt-after1 (trial, 45 ns) | 17.045 | 0.545 | 0 | 1 | 4.292 | 0.192 | 42 | 0.4489 V | 6.22 | 17.782 | 0.2899 | -0.19 | 18.173 |
| tt, tt-b (c75d15f) | 17.159 | 0.994 | 0 | 1 | 4.706 | 0.197 | 42 | 0.4490 V | 5.72 | 17.782 | 0.2899 | -0.20 | 18.173 |
| slow, CI 10:04 | 21.133 | 1.412 | 0 | 1 | 4.401 | 0.114 | 45 | 0.5110 V | 12.64 | 16.433 | 0.2544 | -0.33 | 16.558 |
| slow, slow-b (c75d15f) | 21.328 | 1.420 | 0 | 1 | 4.443 | 0.131 | 45 | 0.5110 V | 12.81 | 16.433 | 0.2544 | -0.33 | 16.558 |

Phase error within 0.2 ps, count and sign the same, power and fallback's power within 0.001 mW,
step_err_pct within 0.3 points. phase_pp_ps at tt reads 0.99 against 0.62 ps: at 42 cycles the
ten-cycle window still holds more of the closing's slow tail than at 45 (the same run before,
cycles 33 to 42: 1.20 ps), well inside the 10 ps row; settle_drift_ps is nearer 5 ps because the
run now ends at the first cycle under it. Cycle by cycle, tt-after1 against tt-before: within
0.99 ps at every cycle (the largest at cycle 12, in the pull-in), the last ten within 0.64 ps.

CPU (cpu_*_s of each run, seconds):

| corner, run | band | first guess | front | closed run (of it open phase) | fallback | model | cpu_s | closed run's Newton iterations / time points |
|---|---|---|---|---|---|---|---|---|
| tt, CI 10:04 | 29 | 107 | 11 | 941 | 30 | 112 | 1232 | 199,805 / 56,860 |
| tt, tt-before 12:32 | 56 | 170 | 18 | 1060 (261) | 29 | 100 | 1433 | 199,805 / 56,860 |
| tt, tt-after1 12:42 (trial) | 48 | 129 | 11 | 774 | 30 | 95 | 1089 | 179,255 / 51,030 |
| tt, tt-b 13:03 | 34 | 101 | 14 | 851 (158) | 31 | 116 | 1150 | 182,666 / 51,994 |
| slow, CI 10:04 | 35 | 102 | 6 | 893 | 25 | 100 | 1162 | 189,839 / 56,968 |
| slow, slow-b 13:03 | 41 | 95 | 16 | 846 (151) | 22 | 107 | 1128 | 183,208 / 55,083 |

The closed run's iterations fall 8.6 % at tt and 3.5 % at slow (where the run still takes 45
cycles); the group runs simulate 17 % less and find one operating point fewer each. At CI's
rate (3.3 s a simulated ns for the whole deck) that is about 80 s at tt and 30 s at slow of the
closed run and 20 s of the first guess: about 1130 s at tt and 1110 s at slow, not the 800 s
aimed at. What remains is the closed run's 260 ns of the whole deck (the 50 ns open phase, the
closing and 42 to 45 cycles that the settling rule needs) at 3.3 s a ns, over 850 s alone; less
would need a cheaper deck (the PFD's lock sampler, half its time, is the pfd cell's) or the
model's block runs (100 to 116 s) taken from the model bench's; neither is this bench's to change.
Not changed: the band search (three 8 ns runs, their band choice sensitive to the step and
length), fallback's two operating points (each its own deck: reading it costs 1.3 to 2.0 s), the
closing two feedback periods after the open phase's end.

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

| 17, the bench as committed (32 steps), 23 Dec, runs ttv / slowv / fastfinal (fast: checks every cycle) | 32 steps | 17.0 / 0.62 / 0 / 1 (band 3) | 20.8 / 1.56 / 0 / 1 (band 2) | 20.0 / 0.47 / 0 / 1 (band 3) |

Figures: phase_err_ps / phase_pp_ps / count_err / correction_ok.

Run 17 in full (tt / slow / fast): open_ferr_mhz 0.087 / 0.120 / 0.237; settle_drift_ps 2.54 /
4.73 / 4.19 after 45 / 45 / 42 cycles; vp_2f_mv 0.15 / 0.04 / 0.32; power 17.70 / 16.36 / 20.15
mW; power_fallback_mw 18.10 / 16.49 / 20.97 (fallback_delta_mw 0.395 / 0.125 / 0.818, an
estimate: item 5 of the runs); vn_peak_v 0.290 / 0.254 / 0.304; pfd_skew_ps -0.05 / -0.11 /
-0.05; step_err_pct 5.85 / 11.31 / 3.96; one start each. At slow the 32-step bench locks in
band 2 (the 50-step run in band 3: the step study).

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
