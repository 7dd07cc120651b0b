# CI cost

CI (`.ci/run`) builds everything, then runs the README's test command: pytest, then
`signoff run` whole on signoff/tias.toml and signoff/pump.toml. Each bench runs at every corner
of its rows (tt, slow, fast), the cmrr rows' ten mismatch samples at each, and every [[fault]]
reruns its row's bench at each corner in a planted copy. The budget (design review, finding
K7): at most 200 CPU-minutes in all, 150 the aim, so that a CI machine of 2 cores lands within
120 minutes. The last clean-clone CI run took 16,234 CPU-s (270 min).

`.ci/run` prints the CPU of each step (build, pytest, `make signoff` on each configuration:
bash's `times` before and after) and of the whole run, and runs `python3 tools/cpu_report.py`
after the sign-off runs: the CPU of each bench, summed over its corners and samples, with the
fault reruns apart, from the run folders under build/signoff/ (command benches: the `cpu_s`
that each prints through tias.cpu.report; plain decks: their wall time, an upper bound of their
one-thread CPU). A run folder with neither figure fails it.

## The benches measured here

Each bench run once at tt, one at a time on one core: `/usr/bin/time -v signoff sim
signoff/tias.toml BENCH --corner tt -j 1` (user + sys of the whole command, signoff's and every
child's; cmrr with `--samples 2`, halved; logic and flow have no corners), 2026-12-23, schematic,
on the branch's cells as of that morning. The CI figure is that times the runs CI makes; the
other corners are taken to cost what tt does (earlier runs in the Tias oscillator group's design
note: the vco bench 2.6 to 2.8 CPU-min at each corner, the cmrr bench 0.96 to 1.19 a sample at
each). The osc, model, loop and pump benches (other changes under way) are not here.

| bench | kind | CPU-s at tt | run (UTC) | runs in CI | CI CPU-s (estimate) |
|---|---|---|---|---|---|
| cmrr, a sample (before the cut) | command | 61.0 | 00:42 | 3 corners x 10 samples = 30 | 1,830 |
| cmrr, a sample (now) | command | 59.3 | 00:56 (3 samples) | 30 | 1,779 |
| cmrr, a sample, with the filter's passives (second pass; a loaded machine, see below) | command | 101.4 | 06:31 to 06:48 (10 samples) | 30 | 1,993 (CI run; the same run lengths) |
| pump, spur runs of 8 cycles (second pass, loaded) | command | 530.8 | 06:49 | 3 | 1,087 (CI run less 11 %) |
| pump, and source stepping (second pass, loaded) | command | 407.4 | 07:45 | 3 | 832 |
| pump_window, 7 cycles and source stepping (second pass, loaded) | command | 49.1 | 07:44 | 3 + 3 (fault) = 6 | 276 |
| ctlbuf, the filter cell on the pair (second pass) | deck | 3.0 | 06:48 | 3 | 8 |
| div, the group with the filter's passives (second pass, loaded) | command | 221.6 | 06:58 | 3 | 659 |
| div, and 50 steps an input cycle (second pass, loaded; slow side by side 405.4 -> 331.5) | command | 376.3 | 08:07 | 3 | 540 |
| pfd | deck | 307.5 | 01:06 | 3 | 923 |
| model_lock | command | 120.0 | 00:54 | 3 + 3 (fault filter_c1_one_plate) = 6 | 720 |
| div | command | 168.2 | 00:44 | 3 | 505 |
| vco | command | 128.9 | 00:40 | 3 | 387 |
| pump_window | command | 49.5 | 01:12 | 3 + 3 (fault cmwin_injection_swapped) = 6 | 297 |
| logic | command | 147.8 | 01:13 | 1 + 1 (fault logic_sticky_lol_search) = 2 | 296 |
| outbuf | command | 57.6 | 00:53 | 3 | 173 |
| cmwin | deck | 2.2 | 01:12 | 3 | 7 |
| filter | deck | 1.9 | 01:12 | 3 | 6 |
| ctlbuf | deck | 1.3 | 01:12 | 3 | 4 |
| flow (OpenROAD allowed 8 threads; its detailed router used one, 367 s) | command | 456.6 | 01:16 | 1 | 457 |
| pytest (`python3 -m pytest -q tests`, 80 tests) | - | 5.2 | 01:27 | 1 | 5 |
| `signoff run signoff/pump.toml -j 1` (after `make layout`, 2.0 s): extraction, LVS, DRC, the pump deck at 3 corners, the layout fault | whole run | 77.3 | 01:27 | 1 | 77 |
| sum (cmrr as now) | | | | | 5,636 (93.9 min) |

## Cuts

- cmrr: the differential points run 12 ns in place of 16 (read over their last 4 ns): 59.3 in
  place of 61.0 CPU-s a sample at tt, cmrr_db within 0.05 dB on samples 1 to 3; the
  common-mode points, 57 % of the run, keep their 28 ns, whose settling still moves cmrr_db by
  about 0.3 dB (Tias oscillator group: design note, "CPU of the cmrr bench"). A 6 ps step
  moved cmrr_db by up to 1.6 dB: not taken. About 50 CPU-s in CI.
- div and outbuf: both benches ran the same oscillator group at the same four points (bands 0
  and 7, vd 0.12 and 0.66 V, 14 ns at 2.5 ps each: 55 of div's 168 s, nearly all of outbuf's
  58 s). The div bench now takes its tank swing from the outbuf bench's run and prints the
  outbuf bench's figures too (benches/div.py, benches/outbuf.py's functions), so that the
  outbuf_swing row can read div and the outbuf bench can go: 173 CPU-s less in CI once
  signoff/tias.toml makes that change (made: the outbuf_swing row reads div.swing_mv). Figures before and after (tt,
  schematic, 2026-12-23: div 00:44 and 01:23 UTC, outbuf 00:53 and, with its code split into
  functions, 01:26): every figure of both benches the same to the last digit (tank_swing_min_mv 556.71,
  div_ok 1; swing_mv 424.08, rise_ps 36.11, tail_vds_mv 268.8, outbuf_power_mw 9.566);
  div 168.2 CPU-s before and 168.6 after, holding both blocks' figures.
- Not taken: the swing runs at 5 ps in place of 2.5 (outbuf at tt 56.8 -> 29.6 CPU-s, at slow
  52.9 -> 29.9) read the swings 0.1 to 0.35 % higher (slow: swing_mv 329.47 -> 330.20, the tank
  371.96 -> 373.28 mV), and 5 ps is 31 to 36 steps a cycle, under the 50 that the project keeps
  for the oscillator; the vco bench at 6 ps or with each vn point from its own operating point
  (Tias oscillator group: design note, "CPU of the vco bench"); the cmrr bench with 10 fF a
  side in place of div15 (half its CPU, but cmrr_db moved by up to 1.27 dB).

With the outbuf bench dropped, these benches come to about 5,460 CPU-s (91 min) of CI; with the
vco change below, 5,290 (88 min). That leaves the osc/model, loop and pump benches about 110
CPU-min under the 200 (60 under the aim of 150).

## Second pass: the benches other than the model's and the loop's (2026-12-23, 06:13 to 07:50 UTC)

Runs on the branch s6-cost, schematic, one at a time on one core (`/usr/bin/time -v signoff sim
signoff/tias.toml BENCH --corner C -j 1 --out build/signoff/s_...`), while other design runs'
simulations kept the machine's eight cores busy: the same work cost 1.3 to 1.7 times the CPU it
cost at 00:40 to 01:30 (pump_window's old form at tt: 49.5 CPU-s at 01:12, 81.3 at 07:38; a cmrr
sample 59.3 at 00:56, 72 to 124 at 06:31 to 06:48). So each cut below is shown by
what it leaves out (cycles, runs) and by runs of the old and the new form side by side at the
same moment, not by comparing CPU across the day. "Before" figures are the clean-clone CI run of
03:44 UTC (the same cells and benches as this branch before its changes).

| bench | change | figures before -> after (tt) | CPU |
|---|---|---|---|
| pump | spur and fallback-spur runs 8 cycles, the last 6 read, in place of 12 and 9; then source stepping at once for every deck's operating point (`gminsteps=0`, as the pfd deck has it) | spur_dbc -52.238 -> -52.261 dB, spur_fallback_dbc -62.752 -> -62.788; trim code 9, static phases, fallback charges, dummies and vn's ceiling the same to the last digit; window_events 9 -> 6 and window_pull_fc 7.340 -> 7.307 fC (printed, no row: fewer cycles read) | 8 of the bench's 60 pump cycles: at 06:49 to 06:58 (530.8 CPU-s whole) the two 8-cycle runs took 62.4 and 72.1 CPU-s, so about 67 CPU-s (11 %) a corner less; source stepping: 407.4 CPU-s whole (07:45 to 07:52; the dummies' 13 operating points 16.3 -> 3.1 CPU-s, the 7-cycle trim run 70.4 -> 41.3), every row's figure within its fifth digit (static_phase_ps 2.96109 -> 2.96105, fallback_phase_ps 23.8415 -> 23.8408, vn_ceil_ratio 0.395601 -> 0.39549, spur_dbc the same), vn_ceil_peak_v (printed, no row) 0.560 -> 0.567 V |
| pump_window (and the fault cmwin_injection_swapped's reruns) | 3 cycles centred and 4 above the window, the last two of each read, in place of 5 and 6 (the last four) | window_pull_fc 7.261 -> 7.209 fC (06:48); 7.20915 with source stepping (07:44) | 7 cycles in place of 11 (34 % fewer time points); side by side at tt (`tools/devsim --prepare`, 07:36 to 07:43, alternating): the old form 97.4 (beside a pytest run) and 81.3 CPU-s, the new 78.2 and 60.0; with source stepping 49.1 (07:44) |
| cmrr | the control nodes carry the filter cell's own resistors and capacitors (design review K5), see below | 10 samples: 44.69 to 48.67 -> 43.27 to 47.45 dB at tt (06:31 to 06:48); slow 48.42 to 54.43 -> 44.89 to 52.73 dB (07:04 to 07:19; sample 1 run again by hand at 07:41: 51.24); fast 45.78 to 50.47 -> 44.73 to 47.68 dB (07:19 to 07:36) | the run lengths stay; one point's run side by side (tt, 8 ns, `tools/devsim --prepare`, 06:2x): version 2's network 10.7 and 10.5 CPU-s, the cell's passives 10.2 and 9.7, the whole cell 12.5, 12.2 and 12.9 |
| ctlbuf (deck) | the filter cell as the level wires it on vp and vn, driven through 1 Mohm (K5) | tt pm_deg 48.48 -> 48.45, ugbw_mhz 89.45 -> 89.47, ct_err_max_mv 1.820 -> 1.820; slow 50.54 -> 50.44 deg, 64.31 -> 64.54 MHz; fast 46.67 -> 46.64 deg, 120.44 -> 120.42 MHz, 2.500 -> 2.499 mV (06:48) | 2.2 to 3.0 CPU-s a corner on the loaded machine (1.3 at tt at 01:12) |
| div | its swing run uses the cmrr bench's group, so it has the filter's passives too; then each divider run at 50 steps an input cycle (2.74 ps at 7.3 GHz to 3.64 at 5.5), in place of 2.5 ps at every frequency | tank_swing_min_mv 556.71 -> 556.03, swing_mv 424.08 -> 423.84, rise_ps 36.11 -> 36.10, div_ok 1 (06:58); with the step: fb_ratio_5p5 .. 7p3 30.0000 to 30.0001 -> 30.0000, div2_power_mw 1.78826 -> 1.78579, div15_power_mw 0.724058 -> 0.724173, div_ok 1 (08:07); at slow, side by side from the same prepared files (07:52 to 08:06): div_ok 1 both, fb_ratio_7p3 30.0110 (2.5 ps) and 30.0113, the other ratios the same to 0.0001, div2_power_mw 1.5269 and 1.52688 | 221.6 CPU-s at tt with the old step (222 in the CI run); the step: 20 % fewer time points (84,200 against 105,300 in the five runs at tt); at slow 405.4 -> 331.5 CPU-s for the whole bench, the divider run 334 -> 234 s of wall time (the swing run before it, the same in both, 102 and 99 s) |

The pump's cuts, from the CI run's own waveforms before any new run (build/signoff/tias/spec/pump*
of the 03:44 run, read again with benches/pump.py's functions): the spur read over 6 cycles from
an 8-cycle start is within 0.02 to 0.05 dB of the 9-of-12 reading at every corner (tt -52.26 /
-52.24, slow -52.03 / -51.98, fast -53.20 / -53.16; fallback -62.79 / -62.75, -57.56 / -57.54,
-66.66 / -66.61); the window's pull from quiet cycles 1-2 and injecting cycles 2-3 is 0.03 to
0.05 fC under the full reading (tt 7.209 / 7.261, slow 8.295 / 8.338, fast 6.749 / 6.778 fC:
the injecting run's charge still grows by about 0.06 fC a cycle, the quiet one's moves by 0.01),
against a limit of 2 fC.

Not taken:
- pump: a 20 ps largest step in place of 10 (06:13 to 06:20): 441 CPU-s, no less, and the trim
  code moved from 9 to 10 (static phase at 0.12 V 2.96 -> 2.52 ps, spur 0.12 dB).
- pump: fewer balance and fallback cycles: the charge a cycle scatters by 0.03 to 0.08 fC from
  cycle to cycle (0.2 to 0.5 ps of static phase), so those readings would move; left as they are.
- cmrr: shorter common-mode runs. With the filter's passives on the pair the difference of the
  common-mode pair still moves until about 20 ns (sample 1 at tt over 40 ns, read in 4 ns
  windows by benches/dev/cmrr_windows.py: kcm +0.9, -1.1, -3.5, -3.4, -3.5, -3.3, -3.2 MHz/V
  in the windows ending at 16 to 40 ns), and the same with the nodes driven through 1 kohm
  (07:05, sample 2 to 32 ns): the settling is inside the oscillator group, not the control
  nodes' RC. The 28 ns and the 8 ns window stay. The frequencies referred to the nodes' own
  means (in place of the sources') scatter more: not taken.
- cmrr: the filter cell whole (its switches and their gates in the deck): a quarter more CPU a
  run for switches that are off in differential mode; the bench takes the cell's resistors and
  capacitors from its subcircuit (so it follows the cell) and leaves the switches out.
- cmrr: KLU in place of ngspice's sparse solver: 7.6 against 6.9 CPU-s for one point.

The cmrr bench after the change: the nodes see the filter's R (4.5 kohm rppd), C1 (seven MIM
plates) and C2 (0.5 / 1.0 pF), the cell's wire estimates and the level's 20 fF, each driven by a
bench source through 1 Mohm in the pump's place (the pump's outputs are current sources), so vp
and vn sit at the source at the operating point and C1 holds them through the run. Its 2f ripple
on vp is now 0.27 to 0.31 mV at tt, 0.042 to 0.070 at slow, 0.77 to 0.87 at fast (0.061 to 0.067,
0.010 to 0.017 and 0.167 to 0.183 with version 2's 2.4 pF); its ratio at 1 MHz is
referred to the pair's difference and common mode at the nodes (the drive's divider drops out):
40.48 to 42.02 dB at tt. The AC lines go to a file of their own (ac.txt): in slow sample 1 a note
from ngspice on stderr cut one of them in two in the log and the sample failed (07:04); that
sample was run again by hand with the same header, seed and cells (07:41): 51.24 dB, 1 MHz 41.49
dB. The ratio at 1 MHz over the ten samples: tt 40.48 to 42.02, slow 40.20 to 41.49, fast 41.94 to
43.19 dB (the version 2 bench, source-referred: 37.45 to 38.13, 35.99 to 36.48, 39.27 to 40.13).
CPU of the thirty samples on the loaded machine: tt 1,013.7, slow 833.9 (nine; the rerun 98.2),
fast 1,046.0 CPU-s (the CI run: 673, 671, 650).

### The estimate of CI with these changes

The other benches as in the clean-clone CI run above (model 3,977 CPU-s, loop 2,672 + about 900 for
its fast corner whole, flow 311, vco 242, logic 189 + 172, cmwin and filter decks 9, pytest 5,
signoff/pump.toml 77: 8,554 CPU-s, 143 min), these benches from the same run scaled by their cuts:

| bench | CI run of 03:44 (CPU-s) | with this pass (estimate) |
|---|---|---|
| cmrr (30 samples) | 1,993 | 1,993 (the same run lengths; the passives cost no more) |
| pump (3 corners) | 1,221 | 832 (407.4 against about 598 for the old form at the same load, 530.8 + 67: 0.68) |
| pfd (deck, 3 corners) | 1,312 of wall time before its cut | 984 (328 a corner after the cut, doc/crossings.md) |
| model_lock + its fault | 360 + 371 | 731 (benches/model.py, not this pass's) |
| div | 659 | 540 (331.5 against 405.4 side by side at slow: 0.82) |
| pump_window + its fault | 227 + 231 | 276 (49.1 against 81.3 side by side: 0.60) |
| ctlbuf (deck) | 2 | 3 |
| sum | 6,048 (101 min) with pfd after its cut | 5,359 (89 min) |

CI total about 13,910 CPU-s (232 min): still over the 200 CPU-minutes. The benches of this pass
are about 89 CPU-min of it, the model's and the loop's 126, everything else 17: the budget
needs the model's and the loop's benches under about 94 CPU-min together (the aim of 150 under
about 44).

## What the configuration could cut (not in these benches' files)

- vco: each corner's run also simulates the other two corners' core currents for
  core_ma_ratio (the same figure at every corner: 1.408 at tt, slow and fast): six of CI's nine
  core-current transients (42 s each) repeat another corner's own. The row osc_core_ratio judged
  at tt only, and the bench simulating the other corners only there: about 170 CPU-s less.
- pfd: 307 s a corner, the largest of these after cmrr; cut since (328 CPU-s at tt against 739
  through signoff sim, doc/crossings.md). Its +-25 ps cases at the fine step (2 ps, 5 ps
  largest) feed no row, only gain_small_ua and dz_gain_ratio: the rows' figures (ph_ok, the
  width difference) would not need those two runs.
- model_lock: 120 s a run, six runs (the filter fault's three reruns): its m_dc run 22 s, a
  coarse sweep 32 s, the three band sweeps 64 s (tt, 00:54 UTC). The model's owner's to weigh:
  the coarse sweep runs all eight bands at vd 0.40 V only to find the three that 196, 200 and
  204 MHz land in (bands 2 to 4 at tt and fast, 2 and 3 at slow, in the CI run); two bands and the step
  between them, as the cmrr bench picks its band, would find them for a quarter of it.
- the window fault (cmwin_injection_swapped) reruns pump_window at three corners (7 cycles of
  the pump deck each, after this pass). The cmwin deck (2 CPU-s a corner) holds up high and
  prints cm_dn and cm_up at vcm 0.46, 0.50 and 0.54 V (x vdd/1.2) already: a row that reads
  which of them fires above and below the window would catch the swapped polarity at about
  1 % of the cost; it needs a figure in benches/cmwin.sp and a row of its own in
  signoff/tias.toml, neither in this pass's files (made since: "Fault rows" below).
- logic: 148 s, run twice (the logic fault reruns it whole); its cases are in benches/logic/.
- flow: 457 s, of which the detailed router 367 s (5_2_route.log): 565 violations after its first
  pass, nearly all on Metal2 (wire: Metal2 22.6 mm, Metal3 20.1 mm, Metal4 0.6 mm, Metal5 0.01
  mm), then four "stubborn tiles" passes of 22 s each for the last one. Spreading the routing
  onto Metal4 and Metal5 is a flow change that moves the layout and its slacks, not tried here.

## The clean-clone CI run of 2026-12-23, 03:44 UTC

`python3 tools/cpu_report.py` on that run's folders (8 cores; the loop bench at fast stopped after
224 s when its operating point failed, so the loop's whole figure is about 900 s more; the pfd deck's
wall time is before its cut, and runs beside seven others read high):

```
== /work/ci_clone/build/signoff/tias
bench          kind  runs   seconds  by corner; fault reruns
model          cpu      3    3976.8  fast 1241 (1), slow 1202 (1), tt 1534 (1)
loop           cpu      3    2671.8  fast 224 (1), slow 1194 (1), tt 1254 (1)
cmrr           cpu     30    1993.4  fast 650 (10), slow 671 (10), tt 673 (10)
pfd            wall     3    1312.4  fast 465 (1), slow 414 (1), tt 433 (1)
pump           cpu      3    1220.6  fast 402 (1), slow 410 (1), tt 409 (1)
div            cpu      3     659.4  fast 218 (1), slow 220 (1), tt 222 (1)
model_lock     cpu      3     360.2  fast 128 (1), slow 101 (1), tt 131 (1); fault filter_c1_one_plate: 371 s in 3 runs
flow           cpu      1     310.7  tt 311 (1)
vco            cpu      3     241.7  fast 50 (1), slow 48 (1), tt 144 (1)
pump_window    cpu      3     226.7  fast 79 (1), slow 75 (1), tt 73 (1); fault cmwin_injection_swapped: 231 s in 3 runs
logic          cpu      1     188.5  tt 188 (1); fault logic_sticky_lol_search: 172 s in 1 runs
cmwin          wall     3       5.4  fast 2 (1), slow 2 (1), tt 2 (1)
filter         wall     3       3.8  fast 1 (1), slow 1 (1), tt 1 (1)
ctlbuf         wall     3       1.9  fast 1 (1), slow 1 (1), tt 1 (1)
total: cpu_s 11850 s, wall time of deck benches 1324 s; fault reruns: cpu_s 773 s, wall 0 s
all folders: cpu_s 12623 s (210.4 min) of command benches, fault reruns included; deck benches 1468 s of wall time (an upper bound of their CPU)
```

About 235 CPU-minutes with the loop at fast whole: over the budget of 200 (signoff/pending,
review-K7). The largest are the model bench (66 CPU-min over three corners: its oscillator sweep
13 to 14 a corner), the loop bench (about 60) and cmrr's thirty samples (33).

## Model bench

The model bench (`signoff sim signoff/tias.toml model --corner C`: benches/model.py, through
model/characterise.py and benches/osc.py's sweep) was the largest bench of the clean-clone CI
run of 2026-12-23 10:04 UTC: 1,384 to 1,462 CPU-s a corner without the noise estimate (design
review K7; that run's tt stopped in the noise estimate, signoff/pending noise-ctrl-op). The aim
given for it was about 700 CPU-s a corner without the noise estimate. It is not reached: the
cuts below take about 55 to 70 CPU-s a corner off (4 to 5 %: the side-by-side runs and the
simulated time below), and the oscillator's tuning sweep, about 70 % of the bench, has no waste
that the rows allow to cut (below).

Runs (schematic; `cpu_*_s` are each stage's CPU of ngspice and the bench, tias.cpu):
- before: the clean-clone CI run of 10:04 UTC (commit c673592; the model bench's files as on this
  branch's base), all benches at once on the 8 cores;
- after: `TIAS_MODEL_NOISE=0 signoff sim signoff/tias.toml model --corner C -j 1 --out
  build/signoff/mc_C` on branch s7-mcost (commit 1aabe1c), tt and slow side by side 12:42 to
  13:12 UTC, fast 13:12 to 13:39 UTC, with other design runs on the machine (load
  average 6 to 9 on 8 cores). TIAS_MODEL_NOISE=0 leaves out the noise estimate (the bench runs it
  at tt only, and there it stopped then on its control-pair operating point: doc/failures/noise-ctrl-op.md, since fixed);
- side by side: each changed stage in its old form (commit cf280fa) and its new one, one after
  the other on one core at tt (a driver calling model.characterise's measure_comp at 27 C,
  measure_pfd, measure_fallback_tuning for bands 2 to 5 on `tools/devsim --prepare` files,
  13:12 to 13:23 UTC), so that the machine's load is nearly the same for both.

CPU-s by stage (before: CI run 10:04; after: the runs above):

| stage | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| dc (m_dc) | 17.9 | 22.8 | 10.8 | 14.1 | 23.8 | 30.2 |
| comp (m_comp_*: three temperatures) | 40.8 | 50.0 | 41.1 | 47.4 | 42.2 | 37.1 |
| pfd (m_pfd_probe, m_pfd) | 137.8 | 192.4 | 128.6 | 183.6 | 143.9 | 142.8 |
| tuning (24 sweeps, the 60 ns check) | 995.5 | 994.3 | 976.1 | 999.4 | 966.9 | 1,115.6 |
| network (m_ac) | 4.6 | 5.0 | 4.7 | 5.3 | 5.6 | 6.7 |
| fallback_and_cm (4 fallback bands, 2 cm runs) | 133.8 | 87.1 | 100.6 | 64.3 | 155.2 | 90.5 |
| ramp (the logic's runner) | - (stopped before it) | 83.4 | 107.1 | 79.8 | 104.7 | 77.4 |
| plant, linear | - | 10.0, 1.6 | 9.2, 3.4 | 8.7, 1.6 | 14.2, 3.6 | 9.0, 1.6 |
| cpu_s (whole bench, no noise estimate) | - | 1,448.7 | 1,383.8 | 1,406.5 | 1,462.2 | 1,514.0 |
| user + sys of the whole `signoff sim` (/usr/bin/time) | - | 1,451.4 | - | 1,409.2 | - | 1,517.5 |

The load moves these figures by more than the cuts do: the totals after read 1,406 to 1,514
CPU-s, above the CI run's, because the unchanged tuning sweep cost up to 15 % more (fast 1,115.6
against 966.9), and the PFD run cost 184 to 192 CPU-s at tt and slow after the cut against 129
to 138 in the CI run, though it simulates 11 % less (it ran at 12:44 to 12:48 beside both runs'
comparator stages and other design runs; at fast 142.8 against 143.9). What each cut
leaves out, and the side-by-side runs at tt:

| cut | simulated before -> after | side by side at tt, CPU-s old -> new |
|---|---|---|
| fallback: each stepped point read T_MIN (14.7 ns) after its step in place of point_ends of twice vp (22.7 to 24.3 ns); the first point 20 ns as before | 115.5 -> 78.8 ns a band (four bands a corner) | 120.1 -> 83.1 (four bands) |
| pfd: the fine step (50 ps) only over 0.10 to 0.55 ns of error either side and zero, in place of -0.60 to +0.60 ns; the coarse points (500 ps, to +-2.35 ns), the lead cycles and the closing edge as before; a window edge between errors more than 75 ps apart fails the run | 36 -> 32 reference cycles, 180.5 -> 160.5 ns | 149.7 -> 140.4 |
| comp: the first pass's ramps 3 us in place of 5 us (its trips only place the second pass's slow ramps, +-15 mV about each) | 40.8 -> 32.8 us a temperature | 17.2 -> 14.2 (27 C) |

Figures, before (CI run 10:04) -> after (the runs above); every osc figure the same to its
last printed digit at tt, slow and fast (the sweep is unchanged and the comparators' trips moved by
at most 0.066 mV, inside the grid's 0.1 mV: every grid point the same):

| figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz, f_high_ghz | 5.45595, 6.53718 (same) | 5.32792, 6.51312 (same) | 5.51519, 6.46981 (same) |
| overlap_min | 1.21372 (same) | 0.840339 (same) | 1.62643 (same) |
| kvco_spread | 3.14101 (same) | 3.1596 (same) | 4.02731 (same) |
| gain_min_ratio | 0.321331 (same) | 0.0229303 (same) | 0.279208 (same) |
| dfdvd_sign, dfdvd_sign_full | -1, -1 (same) | -1, -1 (same) | -1, -1 (same) |
| settle_err_mhz | 0.584694 (same) | 0.150548 (same) | 0.100518 (same) |
| loop_gain_spread | 4.06608 -> 4.06611 | 8.83242 -> 8.83239 | 5.82916 -> 5.8292 |
| bw_mhz, pm_deg | 1.33299, 47.4543 (same) | 0.784918 -> 0.784917, 39.2984 (same) | 1.1437, 37.4983 (same) |
| bw at the lock points (MHz), pm there (deg) | 3.98187-4.08469, 63.4169 (same) | 3.44656-3.87448, 64.1071 (same) | 3.97933-4.21254, 61.554 (same) |
| fallback at the lock points: bw (MHz), pm (deg) | 2.09562-2.15900 -> 2.09235-2.15530, 57.0069 -> 56.9807 | 1.85933-1.98919 -> 1.85652-1.98482, 58.8669 -> 58.844 | 2.11699-2.25891 -> 2.11647-2.25828, 52.4299 -> 52.4249 |
| bw_fallback_mhz, pm_fallback_deg (span) | 0.890858, 36.851 (same) | 0.498529 -> 0.498542, 27.7652 -> 27.7658 | 0.799727, 28.4474 (same) |
| fallback_locked, diff_locked | 1, 1 (same) | 1, 1 (same) | 1, 1 (same) |
| ramp_steps_min, ramp_searches, ramp_relock_us | -, -, - -> 1, 0, 0.5653 | 0, 0, 0.6164 (same) | 0, 0, 0.5655 (same) |

At tt the CI run has no model figures (it stopped in the noise estimate); its "before" figures
are the model's computed from that run's model_params.json with this branch's model code (the
bench's own computation after its characterisation), and its ramp was not run.
The parts behind them (before -> after): the fallback readings move by at most 0.15 MHz (tt),
0.21 MHz (slow), 0.17 MHz (fast) on steps of 40 to 100 MHz; the PFD's t_overlap 186.61 -> 186.16
ps (tt), 263.09 -> 263.33 ps (slow), 139.27 -> 139.64 ps (fast); the window's edges by at most 1.6 ps (each
is read to half the 50 ps step); fb_high_frac and fbs_high_frac by at most 0.0001; the
common-mode gain and the pump's currents are the same; the comparators' trips within 0.066
mV, hysteresis within 0.049 mV.

Steps a cycle: unchanged. The sweep keeps its largest step of 6 ps, 27.8 steps a 6 GHz
cycle, the step that the design runs in the Tias oscillator group's design note (section "The
benches": 1.5 to 10 ps at band 3, tt) show to read every band 0.30 % low by the same fraction within 0.02 %,
and the cheapest one (at 10 ps the truncation error sets the step near 9.5 ps with more
iterations, at the same CPU). The PFD run keeps its 20 ps (div15's 3 GHz input at 16.7 steps a
cycle, as before).

### What was not cut, and why

- The sweep's schedule (T_FIRST 20 ns, 19 ns after a 0.08 V step, 4 ns less per e-fold of a
  smaller one, T_MIN 14.7 ns). The CI run's 240 sweep points at fast, read again from its
  waveforms with the window ending sooner: 1 ns sooner moves the readings by up to 0.65 MHz
  (median 0.27), 2 ns by up to 1.26 MHz (median 0.61), 3 ns by up to 2.05 MHz; the traces
  (band 3, -40 C and band 5, 125 C) show the centre-tap buffer's ring (ct 16 mV past its level
  5 ns after the step) and a tail still moving 0.3 to 0.5 MHz a ns at the reading. A shorter
  point would move kvco_spread and gain_min_ratio (local gains of 15 to 60 MHz between
  neighbouring points). Fallback differs: with ctlbuf off and vn held, a vp step moves neither
  vn nor ct, and its readings at 14.7 ns lie within 0.16 MHz (tt), 0.22 (slow) and 0.15 (fast)
  of the CI run's 22.7 to 24.3 ns readings (taken, above).
- The grid's points. Each feeds a row: from the CI run's tables (benches/osc.py's figures on
  the same table less the point), leaving out 0.15 V raises gain_min_ratio at tt from 0.3213 to
  0.3385 (over the row's 0.33) and at slow from 0.023 to 0.062; leaving out 0.48 V lowers
  kvco_spread (tt 3.141 -> 3.116, slow 3.160 -> 3.042, fast 4.027 -> 3.926); 0.32 V moves
  neither at these corners but is one of the points between the trips that loop_gain_spread's
  interpolation and kvco_spread read.
- The step: see above. Coarser steps read the oscillator lower by (w h)^2/12 and cost no less.
- Decks: one transient a band and temperature, each with one operating point (0.25 s of a 40 to
  60 s run); the 60 ns check is the row osc_settle's own run. Batching bands shares nothing
  (the loop model's note, "Cost and what was not run").
- The filter cell's two static gates in the sweep (their inputs held): 30 ns of the CI run's
  fast deck of band 3 at 27 C (design runs by hand, 12:41 UTC, two at a time) took 8.0
  and 9.2 CPU-s with the gates and 10.2 and 10.3 with their outputs as sources in their place, so
  they are not the cost (3.1 Newton iterations a step either way).
- The noise estimate (model/noise.py, changed apart: doc/failures/noise-ctrl-op.md) and the logic's ramp runner (benches/logic, 80 to 107 CPU-s).

Where the bench's CPU goes now: the tuning sweep 69 to 74 % (tt 994.3 of 1,448.7 CPU-s, slow
999.4 of 1,406.5, fast 1,115.6 of 1,514.0 in the runs above), set by 24 transients of 178 ns at 6 ps (about 29,800 steps each, 3.1 Newton iterations a step) and the
60 ns check. Reaching about 700 CPU-s a corner would take decisions on the rows, not waste:
sweeping only the corner's own temperature at slow and fast (8 of the 24 transients: about 650
CPU-s less at each of those corners, but the osc rows, kvco_spread and loop_gain_spread ask -40,
27 and 125 C at every corner), a coarser grid (which moves kvco_spread and gain_min_ratio,
above; each point left out saves about 9 % of the sweep: 15 to 19 ns of 178), or a coarser step (which moves the
frequencies and, at 10 ps, costs no less). None is taken here.

## Third pass: the pfd deck and the div bench (2026-12-23, 12:30 to 14:05 UTC)

Runs on the branch s7-ccost, schematic, one at a time on one core (`signoff sim
signoff/tias.toml BENCH --corner C -j 1`, or ngspice by hand on a run folder's own run.sp with
`rusage` after each analysis), while other design runs' simulations kept the machine busy
(load 2 to 7 of 8). "Before" is the clean-clone CI run of 10:04 UTC (its run folders, the same
cells and the same benches as this branch before its changes) and the old deck run again by hand;
CPU across the day scatters with the load, so each cut is also shown by what it leaves out
(time points, Newton iterations), which does not depend on the load.

### pfd: where its time went

The old deck at tt, the CI run's run.sp run by hand with `rusage` after every analysis (12:33
to 12:42 UTC, 548.8 CPU-s; its figures the CI run's to the last digit): 11 transients, 38,487
time points, 135,394 Newton iterations. Each run sits at its largest step throughout (time
points = length over step), so the cost is the runs' lengths at their steps:

| run | length, largest step | time points | iterations | share |
|---|---|---|---|---|
| probe | 20 ns, 10 ps | 2,015 | 7,883 | 6 % |
| cases 0, +-600, +1500 (each) | 24 ns, 10 ps | 2,415 | 9,490 | 7 % |
| cases +-25, +-150 (each) | 24 ns, 5 ps | 4,815 | 15,640 | 12 % |
| stop_hi, stop_lo (each) | 37.6 ns, 10 ps | 3,776 | 13,480 | 10 % |

Each run's operating point (source stepping) took about 1.7 s and each `reset` (the deck parsed
again) 1.0 to 1.8 s: about 7 % together.

Waste, taken out:
- Every case ran three reference cycles after en rises (3 ns) and read the PFD's third cycle
  (ref's edge near 17 ns). The probe places ref so that the pins see the case's error at the
  cycle that is read, so the PFD's second cycle (near 12 ns) serves as well: every run is one
  reference cycle (5 ns) shorter (the probe 15 ns, the cases 19 ns, the stopped-oscillator runs
  32.6 ns). The PFD's current is read over 10 to 15 ns as before (the second cycle then and now).
- The stop_hi run was case 0 again up to its freeze (the same ref, the same sources), and the
  freeze (0.5 ns after fb's next edge, rounded to a peak of div15's input) comes after every
  reading of case 0 (ph_ok at ref + 4.9 ns, the charge to t0 + 4 ns). Case 0's run now carries
  the freeze and the stop_hi readings: one run less. The freeze times come from the probe's fb
  edge (fb does not depend on ref's start: in the CI run the probe's and case 0's fb edges are
  the same to 0.01 ps at every corner).

Kept: the 5 ps step of the +-25 and +-150 ps cases (10 ps moved dz_gain_ratio from 1.047 to
0.93: Crossings, "PFD, filter, bias"), the three reference cycles after each freeze (the
check itself), and a `reset` before each run: without it each operating point starts from the
end of the previous run, and div15's counter (not reset) could settle in another state and move
fb's phase away from the probe's.

Why the earlier cycle reads the same: the phase at the pins is not settled at either cycle, and
need not be. Run at tt with ref placed for the third cycle (the old deck's placement, 5 ps steps,
12:50 to 12:53 UTC, a development copy), the phase at the pins in the PFD's first to fourth
cycles reads -15.06, -7.65, -1.04, +4.83 ps at zero error (refbuf's delay still moves by 6 to 7
ps a cycle); the probe now measures it at the second cycle (phase_probe_ps 92.57 -> 86.02), and
each case's phase there is the case's error (phase_in_ps 0.00 at zero, where the old deck read
0.05). The same run gives the charge figures' own scatter from cycle to cycle: gain_small 81.46,
80.92, 81.50, 81.52 uA in the first to fourth cycles, the charge at zero error less the gain
times the phase +0.002, -0.045, -0.061, +0.026 fC. At fast (13:26 to 13:31 UTC, the same way,
ref placed for the third cycle): gain_small 97.9, 100.3, 101.6, 95.4 uA, gain_large 91.46, 91.05,
91.46, 91.87 uA, dz_gain_ratio 1.070, 1.101, 1.111, 1.038 (each pair of cases spans a range of
phase that moves with the cycle).

Every figure at tt, before (the CI run of 10:04 UTC; the old deck by hand at 12:33 gave the same
to the last digit) and after (`signoff sim signoff/tias.toml pfd --corner tt`, 12:55 to 13:00
UTC); every row met before and after:

| case (ps) | phase_in_ps | up_width_ps | dn_width_ps | offset_ps | ph_ok |
|---|---|---|---|---|---|
| 0 | 0.05 -> 0 | 190.174 -> 190.143 | 188.457 -> 188.474 | 1.6671 -> 1.6686 | 1 (same) |
| +25 | 23.96 -> 23.91 | 211.299 -> 211.249 | 184.429 -> 184.431 | 2.9097 -> 2.9076 | 1 (same) |
| -25 | -26.04 -> -26.09 | 182.139 -> 182.136 | 207.875 -> 207.922 | 0.3045 -> 0.3037 | 1 (same) |
| +150 | 148.96 -> 148.91 | 338.768 -> 338.714 | 186.9 (same) | 2.9074 -> 2.9032 | 1 (same) |
| -150 | -151.04 -> -151.09 | 181.561 (same) | 332.485 -> 332.536 | 0.1155 -> 0.1151 | 1 (same) |
| +600 | 600.05 -> 600 | 791.028 -> 790.981 | 188.201 -> 188.2 | 2.7773 -> 2.7808 | 0 (same) |
| -600 | -599.95 -> -600 | 181.593 -> 181.595 | 781.25 -> 781.298 | 0.2922 -> 0.2972 | 0 (same) |
| +1500 | 1500.05 -> 1500 | 1691.28 -> 1691.23 | 188.446 -> 188.448 | 2.7798 -> 2.7838 | 0 (same) |

| figure | before | after |
|---|---|---|
| phase_probe_ps | 92.57 | 86.02 (read a cycle earlier, see above) |
| width_diff_zero_ps, width_diff_zero_abs_ps | 1.6671 | 1.6686 |
| up_width_lock_ps, dn_width_lock_ps | 190.174, 188.457 | 190.143, 188.474 |
| overlap_ps | 188.46 | 188.48 |
| ref_to_up_ps, fb_to_dn_ps | 487.16, 488.76 | the same |
| fbs_high_ps, sampler_skew_ps | 1959.26, -92.72 | the same |
| ref_rise_ps, fb_rise_ps | 35.6601, 34.2527 | 35.663, 34.2528 |
| up_rise_ps, up_fall_ps | 24.3462, 22.9394 | 24.3475, 22.9399 |
| pfd_current_ua | 183.482 | 183.441 |
| skew_up_upb_rise_ps, skew_dn_dnb_rise_ps | -0.272612, -0.340687 | -0.272927, -0.341001 |
| skew_up_upb_fall_ps, skew_dn_dnb_fall_ps | 1.90524, 2.06924 | 1.90568, 2.06896 |
| cin_ref_ff, cin_fb_ff | 2.82809, 2.82424 | 2.82803, 2.82416 |
| en_low_quiet | 1 | 1 |
| ph_ok_stop_hi, stop_fb_hi, stop_fbs_hi | 1, 1, 1 | 1, 1, 1 |
| ph_ok_stop_lo, stop_fb_lo, stop_fbs_lo | 0, 0, 0 | 0, 0, 0 |
| charge_zero_fc | 0.1732 | 0.2470 |
| gain_small_ua | 81.5012 | 81.1638 |
| gain_large_ua | 77.6481 | 77.3346 |
| dz_gain_ratio | 1.04962 | 1.04951 |

The flags are the same; the times move by 0.054 ps at most (the old deck's cases sat 0.05 ps off
their errors, and each pulse's width moves with its phase); the gains by 0.4 %, inside their scatter from cycle to cycle above (80.92 to 81.52
uA), dz_gain_ratio by 0.0001; the charge at zero error by 0.074 fC, inside the 0.087 fC over
which the same reading scatters from cycle to cycle (0.074 fC is 0.9 ps of phase at the gain).

At slow and fast (`signoff sim signoff/tias.toml pfd --corner slow,fast -j 1`, 13:00 to 13:10
UTC, against the CI run of 10:04): every flag the same (ph_ok 1 at 0, +-25, +-150; 0 at +-600,
+1500; stop_hi 1, stop_lo 0; en_low_quiet 1), every row met; width_diff_zero_ps 2.3616 -> 2.3694
(slow) and 1.3066 -> 1.3000 (fast), every other time within 0.06 ps (slow) and 0.03 ps (fast),
the input capacitances within 0.0012 fF and the PFD's current within 0.01 uA;
charge_zero_fc 0.135 -> 0.159 (slow), -0.004 -> 0.098 fC (fast); gain_small_ua 69.46 -> 69.37,
101.65 -> 102.24; gain_large_ua 65.82 -> 65.61, 91.46 -> 90.78; dz_gain_ratio 1.0554 -> 1.0573,
1.1114 -> 1.1262. At fast the gains and dz_gain_ratio lie 0.6 uA, 0.3 uA and 0.015 outside the
cycle-to-cycle scatter above (the pairs there span other ranges of phase); none of the four
feeds a row.

CPU of the pfd deck (each run by hand gave the figures of its CI or `signoff sim` counterpart to
the last digit; every CPU figure from /usr/bin/time, user + sys):

| corner | CI run of 10:04 (deck's wall time, 8 cores busy) | old deck by hand | new deck by hand | new deck, `signoff sim` | time points, old -> new |
|---|---|---|---|---|---|
| tt | 395 s | 548.8 CPU-s (12:33 to 12:42) | 404.5 CPU-s (12:43 to 12:49; with the diagnostic measures above) | 266.3 CPU-s (12:55 to 13:00) | 38,487 -> 29,072 (-24.5 %); Newton iterations 135,394 -> 101,032 (-25.4 %) |
| slow | 375 s | 450.6 CPU-s (13:32 to 13:39) | 376.7 CPU-s (13:48 to 13:54) | 272 s of wall time (13:00 to 13:05) | 38,533 -> 29,118 (-24.4 %) |
| fast | 508 s | 489.5 CPU-s (13:39 to 13:47) | 394.8 CPU-s (13:54 to 14:01) | 336 s of wall time (13:05 to 13:10) | 38,455 -> 29,040 (-24.5 %) |

The runs by hand came one after the other on a machine whose load moved between 2 and 7, so
their CPU scatters (16 to 26 % less); the time points and iterations, which do not depend on the
load, fall by a quarter at every corner.

### div: the divider runs' spare period

Each divider run went 15 ns of start-up and eight fb periods; the bench reads the first fb edge
after the start-up and the six after it, so the last edge it reads comes at most seven periods
after the start-up (its first edge comes within one). The runs now end at seven periods and a
quarter, and the power (div2_power_mw, div15_power_mw at 6 GHz) is the mean over the seven whole
periods after the start-up (it was the eight). The start-up stays: at slow, 7.3 GHz, the first
period after the operating point is 18.8 input periods and the next ones settle from 30.05 to
30.0015 (the CI run's waveforms).

The transient up to the new end is the old one (the same step and sources): every fb edge at tt
the same to 0.01 ps, every fb_ratio, div_ok and the swing run's figures (tank_swing_min_mv,
swing_mv, rise_ps, tail_vds_mv, outbuf_power_mw, div_drive_mv, div_cin_ff) the same to the last
digit at tt, slow and fast (`signoff sim signoff/tias.toml div`, tt 13:12 to 13:16, fast 13:17 to
13:21, slow 13:21 to 13:25 UTC, against the CI run of 10:04); the powers move in their fifth
digit: div2_power_mw 1.78579 -> 1.78586 (tt), 1.52688 -> 1.52700 (slow), 2.08577 -> 2.08581
(fast); div15_power_mw 0.724173 -> 0.724192, 0.592876 -> 0.592865, 0.866898 -> 0.866921 (the CI
run's own waveforms, read over seven periods, gave the same changes before any new run).
Time points of the five divider runs 84,191 -> 78,563 (-6.7 %) at every corner; the swing run
(about a third of the bench) is unchanged.

| corner | before: CI run 10:04 (cpu_s) | after (cpu_s, `signoff sim`) |
|---|---|---|
| tt | 268.9 | 208.6 |
| slow | 261.2 | 217.0 |
| fast | 258.5 | 229.0 |

Most of that difference is the machine's load (the CI run had eight cores busy); the cut itself
is the 6.7 % of the divider runs' time points, about 4.5 % of the bench. The bench's readings are
functions now (fb_periods, run_power_mw) with known-answer tests in tests/; run again at tt
through them (14:00 to 14:04 UTC, 209.8 CPU-s) it printed every figure of the 13:12 run to the
last digit.

### Looked at, not taken

- cmrr: the operating points cost about 0.3 s each (dynamic gmin stepping; tt sample 1 of the
  CI run by hand with `rusage`, 12:53 to 12:54 UTC: 48.1 s of analysis, 46.0 of it transient),
  so source stepping has little to gain; the run lengths and step were settled in the
  passes above. The band pick (two 6 ns runs a sample, about 13 % of a sample) sits near a band
  boundary at slow (one sample of ten in the CI run took band 2: band 3 at 5.926 GHz, the guess
  for band 2 6.067 GHz), so a shorter or coarser pick could change a sample's band: not touched.
- pump: the fallback spur run (spur_fb, 42 s of wall time at tt in the CI run, whose pump bench
  took 318.6 CPU-s there) feeds no
  row (spur_fallback_dbc, spur_fb_k1..k5_dbc, fb_offset_lock_ps and vp_fb_drift_mv are printed
  only); leaving it out drops those figures, which is not a cut of waste: not taken (the datasheet's fallback column reads them).
- model_lock: its bench is benches/model.py --lock, owned by the model's work: not touched.

### What this pass saves in CI

From the CI run of 10:04 (cpu_report: 11,892 CPU-s of command benches, fault reruns included,
and 1,432 s of deck wall time): the pfd deck's 1,278 s less about a quarter (the iterations'
-25.4 % at tt), about 320 s; the div bench's 789 CPU-s less about 4.5 %, about 35 s. About 6
CPU-minutes in all.

## Loop bench

Tried, not in the bench (reverted: at fast the run with these cuts stalled in a group run's
operating point, ngspice's own transient op, run fast-b of 14:37; the Tias transistor loop note,
section "CPU, second pass"). The loop bench (benches/loop.py) at tt and slow, schematic, `signoff sim signoff/tias.toml loop --corner C`,
cpu_s of each run (the bench's own and every ngspice run's CPU, the model's block runs included):

| corner | before: clean-clone CI run, 10:04 | before: tt-before, 12:32 (the same bench) | with the cuts (c75d15f): tt-b / slow-b, 13:03 |
|---|---|---|---|
| tt | 1232 s | 1433 s | 1150 s |
| slow | 1162 s | - | 1128 s |
| fast | 1328 s | - | no figure: fast-b stalled in group1's operating point |

The machine was loaded (8 to 9 runs on 8 cores): the same deck took 1433 s at 12:32 against 1232 s
in CI. Load-independent: the closed run's Newton iterations 199,805 before and 182,666 after at
tt (-8.6 %), 189,839 and 183,208 at slow (-3.5 %). Cuts: the open phase 60 to 50 ns (its
frequency still read over its last 25 ns), settling checks after every cycle (the run ends at 42
cycles at tt instead of 45), the group runs' operating point found once instead of twice.
Estimated at CI's rate about 1130 s at tt and 1110 s at slow: the aim of about 800 s a corner is
not reached; the closed run's 260 ns of the whole deck (over 850 s) and the model's block runs
(100 to 116 s) remain.

## Fault rows

Design review K7 asks for each [[fault]] on the shortest bench that shows it. Two of the three
circuit faults reran a command bench at every corner in the planted copy; each now aims at a row
of a plain deck that shows the same fault (branch s8-faults, 2026-12-23 18:40 to 18:59 UTC,
schematic, one run at a time on one core with other design runs on the machine, load 6 to 8):

| fault | row before (bench) | row now (bench) | CI CPU of its reruns before (clean-clone CI run of 16:21 UTC) | after |
|---|---|---|---|---|
| cmwin_injection_swapped | pump_window_pull (pump_window: 7 cycles of the pump deck's transient a corner) | cmwin_polarity (cmwin deck: 18 operating points and five .dc sweeps of 401 points a corner, no transient) | 104 CPU-s | about 12 s of deck wall time (cpu_report's count; 8.5 CPU-s for signoff's whole command, three corners) |
| filter_c1_one_plate | model_lock_pm (model_lock: the block runs and the coarse and band sweeps of the short characterisation) | filter_c1 (filter deck: its 26 us transient, one operating point and an .ac of 7 points a corner) | 395 CPU-s | about 12 s of deck wall time (8.5 CPU-s) |

About 480 CPU-s (8 CPU-minutes) less in CI; the filter deck itself costs about 0.7 CPU-s more a
corner for its .ac (`signoff sim ... filter --corner tt`, old and new deck alternating, 18:50
to 18:51 UTC: 2.27 and 2.64 CPU-s old, 3.04 and 3.25 new; the cmwin deck 3.01 and 2.99 old,
2.95 and 3.02 new). Side by side in the planted copies at tt (`signoff sim`, 18:54 to 18:59
UTC): pump_window 41.0 cpu_s (window_pull_fc -7.154 fC, the row still misses) against the cmwin
deck's 4.3 CPU-s; model_lock 237.4 cpu_s (pm_deg 37.12 deg, the row still misses) against the
filter deck's 4.5 CPU-s. pump_window_pull and model_lock_pm stay rows; their benches still run
once a corner.

The rows:
- cmwin_polarity (cmwin.cmwin_polarity_ok, at least 1): at vd 0.12, 0.19, 0.40, 0.61 and
  0.66 V, with up held high, cm_dn alone fires at vcm 0.54 V (x vdd/1.2), cm_up alone at 0.46 V
  and neither at 0.50 V; fires means above 0.8 vdd, quiet under 0.2 vdd, and a level between
  makes the flag 0. The swapped patch edits cells/cmwin.spice, which the deck instantiates.
- filter_c1 (filter.c1_err_max_pct, at most 11 %): C1 of vp and of vn, from an .ac of a second,
  idle instance of the cell in the filter deck, its nodes at the lock point (0.70 and 0.30 V):
  the capacitance at 1 kHz less that at 1 GHz, where R hides C1. Against 50 pF, with the 10 % of
  the kit's MIM corners (cap_wcs and cap_bcs scale the plates' area capacitance by 1.1 and 0.9)
  and a point for the plates' edges, the wire estimates and the temperature coefficient
  (doc/filter.md, "C1's row").

Each row's fault check, as signoff's faults check runs it (`signoff run signoff/tias.toml
--only =spec --items=ROW -j 1`), in the worktree and in a copy with the patch applied by
`patch -p1` (18:49 to 18:50 UTC):

| row | clean: tt / slow / fast | planted: tt / slow / fast |
|---|---|---|
| cmwin_polarity | 1 / 1 / 1 (met) | 0 / 0 / 0 (missed at each corner: cm_up alone fires above the window, cm_dn alone below it, at every vd) |
| filter_c1 | 0.039 / 9.980 / 10.038 % (met; c1p_pf 49.98 / 54.99 / 44.98, c1n_pf the same) | 85.70 / 84.26 / 87.12 % (missed; c1p_pf 7.15 / 7.87 / 6.44, c1n_pf as clean) |

The decks' other figures, old and new deck at each corner (`signoff sim`, 18:50 UTC): the cmwin
deck's the same to the last digit; the filter deck's rows' figures (fb_vns_drag_abs_mv,
fb_preset_err_abs_mv) and every reading after 8 us the same, the readings at 8 us (no row) moved
by the second instance's share of the transient's step control: preset_err_vp_mv -0.0248 ->
-0.0251 and preset_err_vn_mv -0.0038 -> -0.0042 at tt, -0.1396 -> -0.1392 and -0.0232 -> -0.0234
at slow, the same at fast. The cmwin deck on the extracted window (`signoff sim signoff/pump.toml
cmwin`, after `make layout`, 18:53 to 18:54 UTC) prints cmwin_polarity_ok = 1 at every corner
(no row in that configuration) and its trip figures as before (3.25, 4.24, 2.76 mV).

Not run: `signoff run --only faults` (without the spec check in the same run, signoff's faults
check reruns the spec check whole, every bench, for its clean side: CI's work) and the
logic fault (unchanged).
