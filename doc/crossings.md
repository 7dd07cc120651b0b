# Crossings

Each block's shortest bench, run once outside CI at the crossings that the
specification's ranges allow: slow-cold (ss, 1.14 V, -40 C), fast-hot at low supply
(ff, 1.14 V, 125 C), and passives against transistors (wcs passives with ff devices, bcs
passives with ss devices). Every figure names the command that made it; all are
schematic runs.

## Oscillator: vco, varactor, bank, coil

Bench: `benches/vco.py` (the shortest that holds vco, varactor, bank and coil: the
oscillator group in band 3 with its loads, core current while oscillating at vn 0.15,
0.30, 0.46 V with vd 0.40 V; gm margin, tank Q and the control nodes' loads at the
operating point). Run on 2026-12-22, 19:33 to 19:43 UTC, with the cells of that time
(the core with its tail capacitor, the reference's cascode and A2's mirror at 15.2 um),
schematic, each case as

    eval "$(tools/devsim --prepare DIR --cells 'coil vco varactor bank ctlbuf bias div2 outbuf adcload' ARGS)"
    # passives against transistors: then sed on DIR/header.spice as given below
    TIAS_VCO_OWN_ONLY=1 python3 benches/vco.py

| case | ARGS (and header edit) | core mA at vn 0.15 / 0.30 / 0.46 | tail_var_pct | gm_margin | tank_q | vp / vn load pF |
|---|---|---|---|---|---|---|
| slow-cold | `--corner slow --temp -40` | 2.742 / 2.709 / 2.705 | 1.35 | 1.91 | 8.12 | 1.36 / 0.59 |
| fast-hot, low supply | `--corner fast --temp 125 --vdd 1.14` | 3.439 / 3.432 / 3.813 | 11.1 | 1.74 | 8.16 | 1.43 / 0.51 |
| wcs passives, ff devices | `--corner fast`, `sed -i 's/res_bcs/res_wcs/; s/cap_bcs/cap_wcs/'` | 3.043 / 3.039 / 3.030 | 0.45 | 2.01 | 8.09 | 1.58 / 0.59 |
| bcs passives, ss devices | `--corner slow`, `sed -i 's/res_wcs/res_bcs/; s/cap_wcs/cap_bcs/'` | 3.347 / 3.359 / 3.110 | 8.00 | 1.65 | 8.18 | 1.33 / 0.53 |

Before these cells (same bench and cases, earlier that day): tail_var_pct 5.51, 10.9, 0.28,
5.03; gm_margin 1.94, 1.74, 2.01, 1.69.

The core oscillates in every case. Misses against the corners' rows and the review's ask:
the core current's spread over vn passes 5 % at two of the four crossings, at vn 0.46 V,
where the tail has a few tens of mV: at fast-hot, low supply it rises (A2's systematic
offset is a large part of a small V_DS), with bcs passives and ss devices it falls (the
tail cannot carry the 3.36 mA that the V/R reference asks). The gm margin is 1.91 at
slow-cold against the 2 that the review asks (doc/vco.md lists the attempts). Attempts on
the spread: doc/failures/vco-crossing-tail-var.md. The slow corner's own osc run holds the
slow-cold tuning (ss, 1.14 V, wcs, -40 C is one of its three temperatures).

The four cases again on 2026-12-23, 20:38 to 20:54 UTC, with the cells of branch s8-int (the
pair at 336 um / 0.13 um a side and no fixed MIM on the tank, doc/failures/vco-start-margin.md;
ctlbuf's Miller compensation at 0.73 pF and 3.4 kohm; ib_out of 10 uA constant-gm plus 14 uA
V/R), same bench, command, ARGS and header edits, schematic:

| case | core mA at vn 0.15 / 0.30 / 0.46 | tail_var_pct | gm_margin | tank_q | vp / vn load pF |
|---|---|---|---|---|---|
| slow-cold | 2.749 / 2.630 / 2.694 | 4.54 | 3.11 | 7.09 | 1.36 / 0.59 |
| fast-hot, low supply | 3.465 / 3.445 / 3.471 | 0.77 | 2.59 | 7.22 | 1.43 / 0.51 |
| wcs passives, ff devices | 3.038 / 3.051 / 3.029 | 0.73 | 3.00 | 7.07 | 1.58 / 0.59 |
| bcs passives, ss devices | 3.323 / 3.326 / 3.357 | 1.00 | 2.72 | 7.26 | 1.33 / 0.53 |

With these cells the gm margin is at least 2.59 and the core current's spread over vn at most
4.54 % (slow-cold, against 5) at the four crossings; the largest core current is 3.47 mA. The
slow-cold case's margin, 3.11, is the one the review asks (1.91 with the cells above). The
spread at fast-hot and with bcs passives falls from 11.1 and 8.0 % to 0.77 and 1.00 %: the
pair's common source sits about 0.1 V lower, so the tail keeps its V_DS at vn 0.46 V.

## Control buffer, dividers, output buffer, reference buffer

Benches: `benches/ctlbuf.sp` (ctlbuf with the oscillator group as its load), `benches/div.py`
(div2 and div15 at 0.7 of the case's own smallest tank swing, which it measures first),
`benches/outbuf.py` (outbuf from the real tank where its swing is smallest, into adcload),
`benches/dev/refbuf.sp` (refbuf from 50 ohm, 200 MHz). Run on 2026-12-22 with the cells of
that day (ctlbuf with its 44 um mirror, div2 with its 1.25 um bias diode, outbuf at 2 and
6.5 mA), schematic. Commands, for the slow-cold (SC) and fast-hot low-supply (FH) cases:

    tools/devsim benches/ctlbuf.sp --corner slow --temp -40 --dir DIR          # SC; FH: --corner fast --temp 125 --vdd 1.14
    eval "$(tools/devsim --prepare DIR --corner slow --temp -40 --cells 'coil vco varactor bank ctlbuf bias div2 div15 outbuf adcload')"
    python3 benches/div.py; python3 benches/outbuf.py                            # the command benches, same DIR

The div bench's rshunt (10 Gohm a node) was added for the slow-cold run, whose operating point
did not converge without it; the other three div columns ran without it.

Passives against transistors: the same with `--corner fast` (ff devices, -40 C, 1.26 V) and
`sed -i 's/res_bcs/res_wcs/; s/cap_bcs/cap_wcs/'` on DIR/header.spice (command benches) or on
the deck that devsim wrote, DIR/deck.sp, run again with `ngspice -b deck.sp` (plain decks);
and `--corner slow` (ss, 125 C, 1.14 V) with `s/res_wcs/res_bcs/; s/cap_wcs/cap_bcs/`.

| bench, figure | slow-cold | fast-hot, 1.14 V | ff, wcs passives | ss, bcs passives |
|---|---|---|---|---|
| ctlbuf ct_err_max_mv (row <= 5) | 3.76 | 3.09 | 2.54 | 0.66 |
| ctlbuf loop_gain_db (lowest of vn 0.15/0.30/0.46) | 40.6 | 38.7 | 42.3 | 41.9 |
| ctlbuf ugbw_mhz (row >= 40) | 62.5 | 80.0 | 105.8 | 72.5 |
| ctlbuf pm_deg (row >= 45) | 55.5 | 48.9 | 53.6 | 53.5 |
| ctlbuf off_ct_mv (en low) | 5.3 | 11.9 | 5.0 | 13.3 |
| outbuf swing_mv (row >= 300) | **242.7** | 522.8 | 366.5 | 478.6 |
| outbuf tank_swing_mv there | 528 | 584 | 759 | 621 |
| outbuf tail_vds_mv | 237 | 163 | 375 | 148 |
| outbuf_power_mw | 5.28 | 13.85 | 8.61 | 11.58 |
| div tank_swing_min_mv / drive_mv | 527 / 369 | 582 / 408 | 578 / 405 | 619 / 433 |
| div fb_ratio 5.5 / 6.0 / 6.5 / 6.9 / 7.3 GHz | 30 at each | 30 at each | 30 at each | **none / none / none / none** / 30.0008 |
| div div_ok (row >= 1) | 1 | 1 | 1 | **0** |
| div2 / div15 power_mw at 6 GHz | 1.16 / 0.57 | 2.17 / 0.66 | 1.69 / 0.81 | 1.70 / 0.21 |
| refbuf delay_ps, 0.6 V pp sine / 0.4 V pp / 1.2 V pp / square | 480 / 536 / 400 / 237 | 282 / 299 / 259 / 194 | 264 / 285 / 233 / 149 | 421 / 454 / 375 / 265 |
| refbuf duty_pct, 0.6 V pp / 0.4 V pp / 1.2 V pp / square | 50.7 / 50.8 / 50.5 / 50.0 | 51.7 / 52.0 / 51.0 / 50.0 | 51.0 / 51.3 / 50.5 / 50.0 | 51.4 / 51.6 / 50.8 / 50.0 |
| refbuf rise_ps (0.6 V pp), power_uw | 65.9, 27.6 | 51.2, 56.3 | 41.2, 59.5 | 74.3, 37.6 |

div15 with fb through refbuf's last two inverters (22 Dec, 19:13 to 19:33, the same commands,
schematic): div_ok 1 / 1 / 1 / **0** (slow-cold / fast-hot, 1.14 V / ff, wcs / ss, bcs), fb_ratio 30
at every frequency in the first three, and in the fourth as before only 7.3 GHz divides (div2,
crossings-div2); div15 power_mw 0.581 / 0.670 / 0.816 / 0.205 against 0.57 / 0.66 / 0.81 / 0.21
above.

The four cases again on 2026-12-23, 20:39 to 20:57 UTC, with the cells of branch s8-int
(outbuf's ib_out of 10 uA constant-gm plus 14 uA V/R: 18.4 uA at slow-cold against 12.8 uA of
constant-gm alone, benches/dev/bias_vr.sp by hand at 19:06 UTC; the core's pair at 336 um /
0.13 um and ctlbuf's compensation at 0.73 pF / 3.4 kohm), the same commands, schematic, no
rshunt added; `python3 benches/div.py` under `tools/devsim --prepare DIR ARGS --cells 'coil vco
varactor bank ctlbuf bias div2 div15 outbuf adcload filter'` (outbuf's swing from the div bench,
which drives outbuf into adcload), `tools/devsim benches/ctlbuf.sp ARGS --dir DIR` (passives
cases: the deck's header edited and run again):

| bench, figure | slow-cold | fast-hot, 1.14 V | ff, wcs passives | ss, bcs passives |
|---|---|---|---|---|
| ctlbuf ct_err_max_mv (row <= 5) | 3.75 | 3.18 | 2.53 | 0.73 |
| ctlbuf loop_gain_db | 40.9 | 47.3 | 42.3 | 40.9 |
| ctlbuf ugbw_mhz (row >= 40) | 69.9 | 70.7 | 138.1 | 87.1 |
| ctlbuf pm_deg (row >= 45) | 57.7 | 49.7 | 49.1 | 54.0 |
| ctlbuf off_ct_mv (en low) | 5.3 | 12.0 | 5.0 | 13.2 |
| outbuf swing_mv (row >= 300) | 363.4 | 513.5 | 516.1 | 479.7 |
| outbuf tank_swing_mv there | 769 | 590 | 778 | 640 |
| outbuf tail_vds_mv | 184 | 185 | 314 | 160 |
| outbuf_power_mw | 7.29 | 13.47 | 11.33 | 11.32 |
| div tank_swing_min_mv / drive_mv | 524 / 367 | 590 / 413 | 565 / 396 | 640 / 448 |
| div fb_ratio 5.5 / 6.0 / 6.5 / 6.9 / 7.3 GHz | 30 to 6.9, 29.997 | 30 at each | 30 at each | **none / none / none** / 30.0009 / **none** |
| div div_ok (row >= 1) | 1 | 1 | 1 | **0** |
| div2 / div15 power_mw | 1.18 / 0.60 | 2.21 / 0.69 | 1.70 / 0.84 | 1.73 / 0.21 |

outbuf's swing is at least 363 mV at the four crossings (242.7 mV at slow-cold with the cells of
22 Dec). div2 with ss devices and bcs passives still stays balanced at most frequencies (now
6.9 GHz divides and 7.3 GHz does not; crossings-div2).

Misses (the cells of 22 Dec): outbuf at slow-cold, 243 mV against the 300 mV row: its tails mirror the
constant-gm bias, which gives 2.6 times less at slow-cold than at fast-hot (outbuf's power
5.3 against 13.9 mW); mended by ib_out's V/R part (the runs of 23 Dec above). div2 with ss devices and
bcs passives (125 C, 1.14 V): from 0.7 of that case's smallest tank swing its latches stay
balanced from 5.5 to 6.9 GHz (no fb edge; 7.3 GHz divides): listed (crossings-div2). Mended on the way here
(doc/failures): ctlbuf's tracking at fast-hot was 9.7 mV with the 30 um mirror (now 44 um,
ctlbuf-output-triode.md); div2 stayed balanced at 5.5 GHz at fast-hot with the 1.67 um bias
diode and 6 um latch pairs, and lost 7.3 GHz at slow-cold with 8 or 10 um pairs (now a
1.25 um diode, div2-small-swing.md). Earlier runs of the same benches (other cells) are not
in this table.

## PFD, filter, bias

Commands: slow-cold `tools/devsim BENCH --corner slow --temp -40 --dir D`; fast-hot at low
supply `tools/devsim BENCH --corner fast --vdd 1.14 --temp 125 --dir D`; passives against
transistors: `tools/devsim --prepare D --corner fast --cells "CELLS"`, the header's
res_bcs/cap_bcs lines changed to res_wcs/cap_wcs (and `--corner slow` with bcs passives),
the bench's body appended after `.include D/cells.spice`, then `ngspice -b deck.sp` in D
(the corner's own vdd and temperature: fast 1.26 V -40 C, slow 1.14 V 125 C).

### filter (benches/filter.sp, cells filter bias)

| crossing | preset vp, vn error mV | fallback preset vp V (err mV) | vns, vicp drag mV | hold vn mV |
|---|---|---|---|---|
| slow-cold | -0.197, -0.010 | 0.3848 (0.0006) | 0.055, 0.041 | 6.18 |
| fast-hot, 1.14 V | -0.006, -0.015 | 0.3823 (-0.0004) | -2.79, -2.23 | 7.74 |
| ff devices, wcs passives | -0.040, -0.007 | 0.4253 (0.0003) | 0.062, 0.050 | 5.06 |
| ss devices, bcs passives | -0.012, -0.003 | 0.3845 (-0.0006) | -0.26, -0.21 | 8.23 |

All within the rows (filter_fb_vns <= 5 mV, filter_fb_preset <= 10 mV) and the 10 mV hold.
The fast-hot drag of 2.8 mV is the off vn preset switch's leakage into vn held at vss.
Kept as the rows. Listed, not mended: in lock at the fast-hot crossing the cell's off
switches leak 42 to 52 nA out of vn (mostly the fallback switch, L = 0.13 um) against
0.2 nA at tt (an .op of the cell with vp 0.70/0.55 V and vn 0.30/0.45 V, development
deck): about 0.25 fC a cycle, 3 ps of static phase at 80 uA; the pump's static-phase
figure at that crossing would show it.

### bias (benches/bias.sp, cell bias)

| crossing | outputs uA | supply uA | ladder uA | compliance_high V | start-up (ramp t90, step t90) |
|---|---|---|---|---|---|
| slow-cold | 12.8 | 124 | 19.9 | 0.95 | ok (8.6 us, 13.6 ns) |
| fast-hot, 1.14 V | 32.1 | 282 | 23.6 | 0.85 | ok (8.0 us, 109 ns) |
| ff devices, wcs passives | 14.5 | 140 | 22.0 | 1.05 | ok (8.1 us, 9.0 ns) |
| ss devices, bcs passives | 30.3 | 268 | 23.6 | 0.85 | ok (8.4 us, 26.9 ns) |

The ladder's taps keep their ratios of vdd at every crossing (vicp 0.2000 vdd; thresholds
0.579/0.180 V and window 38 mV at 1.14 V). The constant-gm outputs spread from 12.8 to
32.1 uA (x2.5) over the crossings: the core's known temperature and process dependence,
which every block that takes ibias sees; listed here for those blocks' own crossing runs,
not mended in the bias cell.

### pfd (benches/pfd.sp, cells pfd pump refbuf div15)

| crossing | width diff ps | overlap ps | offset ps at -150 / +150 | dz_gain_ratio | ph_ok 0, +-25, +-150 / +-600 | fb, ref rise ps |
|---|---|---|---|---|---|---|
| slow-cold (with rshunt, below) | 14.4 | 241.1 | 8.8 / 16.3 | 1.078 | 1 / 0 | 39.2, 21.4 |
| fast-hot, 1.14 V | 7.6 | 170.0 | 3.0 / 10.3 | 1.071 | 1 / 0 | 37.8, 20.5 |
| ff devices, wcs passives | 6.7 | 130.9 | 3.2 / 8.5 | 1.073 | 1 / 0 | 27.1, 14.6 |
| ss devices, bcs passives | 13.2 | 250.7 | 7.1 / 15.9 | 1.070 | 1 / 0 | 47.6, 26.1 |

The lock sampler's rows hold at every crossing, and no dead zone shows (dz_gain_ratio is
the charge gain at +-25 ps over that at +-150 ps; a dead zone reads below 1). The width
difference misses 5 ps as it does at the corners (row pfd_width_diff, pending: div15's
slower output edge). At slow-cold the bench as written stopped: the transient's operating
point failed (gmin and source stepping; ngspice named node inm, refbuf's input), so the
figures above come from the same deck with `.options rshunt=1e12` added after its title
line (run in /tmp/pfdh/x/pfd_slowcold_rs); a plain `op` of the deck converged by source
stepping. Listed, not mended: the bench (and any deck with refbuf's input from a delayed
source) needs that option at slow-cold; the sign-off corners converge without it.

The bench's cost (design review K7, 23 Dec 2026): the deck goes to source stepping at once
(`.options gminsteps=0`; gmin stepping took 11 to 14 s of CPU for each of its twelve
operating points and ends on the same one), its probe runs 20 ns, the cases at 0, +-600 and
+1500 ps and the two stopped-oscillator runs take a largest step of 10 ps (5 ps before), the
+-25 and +-150 ps cases keep 5 ps (their charge a cycle gives gain_small, gain_large and
dz_gain_ratio, which 10 ps moves from 1.047 to 0.93 at tt), and the stopped-oscillator runs
end 0.4 ns after their reading instead of at 42 ns. Runs by hand (tools/devsim at the
corner, schematic; CPU from /usr/bin/time, the first tt run through `signoff sim
signoff/tias.toml pfd --corner tt`):

| corner | CPU before (s) | CPU after (s) | ph_ok rows and stop flags | width_diff_zero_ps | overlap_ps | dz_gain_ratio | offset_ps -150 / +150 |
|---|---|---|---|---|---|---|---|
| tt (before 02:52-03:04, after 03:11-03:20 UTC) | 739 | 589 | identical (1 at 0, +-25, +-150; 0 at +-600, +1500; stop_hi 1, stop_lo 0) | 1.753 -> 1.667 | 188.4 -> 188.5 | 1.047 -> 1.050 | 0.14 / 2.92 -> 0.12 / 2.91 |
| tt again, the committed deck through `signoff sim signoff/tias.toml pfd --corner tt` (03:34-03:40 UTC, one run beside it) | 739 | 328 | identical, every row met | 1.753 -> 1.667 | 188.4 -> 188.5 | 1.047 -> 1.050 | as above |
| slow (before 03:11-03:25 UTC, after 03:26-03:33 UTC) | 878 | 435 | identical (the same as tt) | 2.318 -> 2.362 | 266.4 -> 266.4 | 1.054 -> 1.055 | 0.20 / 3.91 -> 0.20 / 3.91 |

Largest steps tried at tt: 10 ps in every run (no gminsteps, 03:00-03:09 UTC): 514 s, flags
identical, width_diff 1.667 ps, dz_gain_ratio 0.929; 20 ps in every run (03:00-03:07): 382
s, flags identical, width_diff 1.312 ps (0.44 ps off), offsets at +-150 ps moved by 3 ps,
dz_gain_ratio 1.446: not taken; the same with gminsteps=0 (03:05-03:08): 215 s and the same
figures to the last digit, which is how much the operating points cost. The runs were made
two or three at a time on the 8-core machine; their CPU figures scatter by about 20 % between
such runs. The fast corner and the crossings were not run with the changed deck.

## Pump, window, tuning limits

Run once each on 2026-12-22 (schematic, the cells as they stood then). Commands, with D a fresh
folder and the bench decks' bodies appended after `.include D/header.spice` and
`.include D/cells.spice`, then `ngspice -b` in D:

- slow-cold: `eval "$(tools/devsim --prepare D --corner slow --temp -40 --cells "CELLS")"`
- fast-hot at low supply: `... --corner fast --temp 125 --vdd 1.14 ...`
- ff devices with wcs passives: `... --corner fast ...` (1.26 V, -40 C), then res_bcs/cap_bcs
  changed to res_wcs/cap_wcs in D/header.spice; ss devices with bcs passives: `... --corner
  slow ...` (1.14 V, 125 C), res_wcs/cap_wcs changed to res_bcs/cap_bcs
- the pump bench in that environment: `python3 benches/pump.py` (CELLS: pfd pump cmwin tunelim
  filter bias varactor coil vco bank ctlbuf div2 div15 outbuf adcload)

| crossing | pump: spur_dbc | static phase lock / 0.12 / 0.66 V (ps) | dummy_err_max_mv | fallback_phase_ps | window_pull_fc | cmwin trip_err_max_mv | tunelim trip_err_worst_mv |
|---|---|---|---|---|---|---|---|
| slow-cold | -57.2 | +1.9 / +49.6 / -17.3 | 1.45 | 33.3 | 6.61 | 1.74 | 9.83 |
| fast-hot, 1.14 V | -56.1 | +0.4 / +5.4 / -3.1 | 5.48 | 24.9 | 7.85 | 1.74 | -11.84 |
| ff devices, wcs passives | -53.9 | +0.8 / +1.9 / -2.0 | 1.31 | 11.5 | 5.48 | 2.26 | -2.17 |
| ss devices, bcs passives | -53.6 | +0.6 / +37.1 / -14.1 | 4.95 | 44.9 | 8.97 | 4.74 | 4.23 |

The lock points: slow-cold band 4, vd 0.332 V, Kvco 868 MHz/V; fast-hot band 2, 0.423 V,
472 MHz/V; ff/wcs band 3, 0.367 V, 809 MHz/V; ss/bcs band 3, 0.420 V, 604 MHz/V.
cmwin's sense_err_max_mv (the followers' gain error at +-40 mV from the centre): 5.9, 6.7, 7.0,
9.2 mV.

Missed or near a row there, listed and not mended:
- fast-hot at 1.14 V: dmp sits 5.5 mV above vp at vd 0.66 V (vp 0.805 V) against the
  5 mV of row pump_dummy_tracking (which holds at the corners: 1.7, 2.9, 1.4 mV); the
  differential-mode amplifier's gain falls there. ss devices with bcs passives: 4.95 mV.
- the static phase at vd 0.12 V: 49.6 ps at slow-cold and 37.1 ps with ss devices and bcs
  passives (the stretch row asks 15 ps at the slow corner; doc/failures/pump-span-static-phase.md).
- cmwin's trip error reaches 4.74 mV with ss devices and bcs passives, near the 5 mV of row
  cmwin_trip (1.2 mV at the slow corner).
- tunelim (development deck, no row): the vcm points of its deck are fixed at 0.48, 0.50,
  0.52 V while the thresholds scale with vdd; the worst trip errors are 9.8 mV (slow-cold,
  lim_lo releasing at vcm 0.52 V) and -11.8 mV (fast-hot, lim_lo in fallback).

## The whole loop closing from a 0.9-cycle phase error at the slow-cold crossing (design review S1)

Bench: the loop bench by hand (benches/loop.py, schematic, the cells of 22 Dec evening), with
the reference placed 0.9 of a reference cycle (4.5 ns) ahead of a feedback edge at closing:

    eval "$(tools/devsim --prepare build/s1b --corner slow --temp -40)"
    TIAS_LOOP_PHASE0_CYCLES=0.9 python3 benches/loop.py

Two runs (18:52 with the enable 0.25 ns before that reference edge, 20:00 with it 50 ps after;
doc/failures/loop-s1-enable.md) gave the same closing: the PFD took the feedback edge 0.5 ns
ahead of the reference first (its first event a feedback edge, as with the logic's enable
registered on a reference edge), so the loop closed from the feedback leading by 0.1 cycle
(initial_phase_ps -500.6), with dn pulses first. Band 3, vd 0.5293 V, one start (the operating
point with the shunt: doc/failures/loop-op-slowcold.md).

| figure | value |
|---|---|
| phase_err_ps (signed) | 60.09 (+60.09: the feedback lagging) |
| phase_pp_ps | 6.85 |
| count_err | 0 |
| correction_ok | 1 |
| settle_drift_ps, cycles_run | 1.27, 60 |
| open_ferr_mhz | 0.208 |
| vn_peak_v (from the enable on) | 0.2436 (vn preset 0.2354 V; ceiling 0.46) |
| vp_2f_mv, power_mw | 0.28, 11.3 |
| step_err_pct (model, with the PFD's input skew 12.7 ps) | 9.90 |
| CPU | band 26 s, first guess 104 s, whole loop 916 s, model 149 s |

The loop closes and settles, count and sign rows hold, and vn stays 0.22 V under the ceiling;
the phase error, +60 ps, is over the 50 ps of the lock rows (those rows bind at the corners,
not at this crossing). What S1 asks is not yet shown: a closing that starts with up held for
0.9 of a cycle (the case in which vn rose to 0.53 V with up held, doc/pump.md) was not
obtained in these two runs.
