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

## What the configuration could cut (not in these benches' files)

- vco: each corner's run also simulates the other two corners' core currents for
  core_ma_ratio (the same figure at every corner: 1.408 at tt, slow and fast): six of CI's nine
  core-current transients (42 s each) repeat another corner's own. The row osc_core_ratio judged
  at tt only, and the bench simulating the other corners only there: about 170 CPU-s less.
- pfd: 307 s a corner, the largest of these after cmrr; a deck outside this change.
- model_lock: 120 s a run, six runs (the filter fault's three reruns): its m_dc run 22 s, a
  coarse sweep 32 s, the three band sweeps 64 s (tt, 00:54 UTC). The model's owner's to weigh.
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
