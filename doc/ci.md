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
signoff/tias.toml BENCH --corner C -j 1 --out build/signoff/s_...`), while the other helpers'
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
  signoff/tias.toml, neither in this pass's files.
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
