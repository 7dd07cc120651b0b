# Tias loop gain over the span between the thresholds

Tias architecture, section 11 (design review K1): the loop gain Icp x |K| is to stay within 1.9
(largest over least) wherever the loop can sit: every band, -40 to 125 C, vd between the
thresholds that hold at that temperature, at each corner. The computation is
`model/loop_gain.py`; the model bench prints it as loop_gain_spread (row loop_gain_spread, at most
1.9 at tt, slow and fast: doc/model.md, "The loop gain's spread"), and `tools/loop_gain.py` runs
it by hand with other thresholds and pump scalings. It works from a model parameter set: |df/dvd| from the set's tuning tables (monotone cubic through the measured
points, 2 mV grid), the pump's mean current at vd from its pump tables, the band's Icp factor
(f0/fb)^e (f0 = 6.0 GHz, fb the band's centre at 27 C); span_steps is the least band span between
the thresholds over the step to its neighbours (at least 1.6 asked). Bandwidth and phase margin at
the least and the largest gain come from model/linear.py's `Loop` with the pump's currents scaled
by that band's factor. "The circuit's thresholds" are tunelim's trip points at each temperature
where the set holds them (levels.by_temp, model bench runs since 23 Dec 2026 06:30 UTC), else the
corner temperature's at every temperature (the sets below). Gains below are |K| at 80 uA (MHz/V).
Model figures, schematic.

Runs. Today's design: the model bench's parameter sets of this session (`signoff sim
signoff/tias.toml model`, schematic, saved 2026-12-23 01:33 tt, 01:39 slow, 01:57 fast UTC;
tuning grid 0.12 ... 0.66 V, ten points). Candidate (varactor attempt 7, doc/vco.md, with the
44 fF bank unit): the same sets with their tuning tables replaced by the osc bench's tables from
design runs (`benches/dev/varactor_sweep.py --bench osc` in a copy with the candidate cells,
2026-12-23, tt 01:33-01:50, slow 01:50-02:07, fast 01:52-02:08 UTC, schematic).

```
python3 tools/loop_gain.py --params P.json [--osc-table osc_table.csv] --bw --search \
    --custom 0.22,0.50,-0.6,1.5
```

## The model bench's figure (row loop_gain_spread)

Since 23 Dec 2026 the model bench prints loop_gain_spread (one Icp, tunelim's trip points
measured at each temperature: model.loop_gain.spread) at every corner; model bench runs by
hand, schematic, 23 Dec (doc/model.md, "Runs of 23 Dec 2026"): tt 4.17 (07:15-08:01 UTC; least
183 MHz/V, band 7 at 125 C at the upper threshold), slow 9.05 (07:57-08:33 UTC; least 82 MHz/V,
band 7 at -40 C at the lower threshold); fast not yet run whole. On the same
cells the bench before this change gives 4.23 at tt (the corner temperature's thresholds at
every temperature, the sweep through 100 ohm and 2.4 pF). The row asks 1.9; it is in
signoff/pending until the varactor and thresholds of section 11 are built.

## Largest over least gain, and span_steps

| measures | today tt | today slow | today fast | cand. tt | cand. slow | cand. fast |
|---|---|---|---|---|---|---|
| the circuit's thresholds (0.186/0.613, 0.179/0.582, 0.196/0.645 V), one Icp | 4.23 (2.17) | 8.11 (1.80) | 5.83 (2.20) | 3.17 (2.99) | 1.86 (2.84) | 3.39 (2.96) |
| the circuit's thresholds, Icp x (f0/fb)^1.5 | 4.23 | 8.08 | 5.25 | 2.79 | 1.68 | 3.04 |
| re-centred 0.28 / 0.58 V, one Icp | 3.27 (1.56) | 3.29 (1.47) | 3.89 (1.51) | 2.59 (2.16) | 1.86 (2.12) | 3.00 (2.07) |
| 0.28 / 0.58 V moving -0.6 mV/K, one Icp | 2.29 (1.62) | 2.40 (1.45) | 2.63 (1.71) | 2.31 (2.24) | 1.82 (2.15) | 2.43 (2.08) |
| 0.28 / 0.58 V moving -0.6 mV/K, Icp x (f0/fb)^1.5 | 2.29 (1.62) | 2.40 (1.45) | 2.36 (1.71) | 2.03 (2.24) | 1.61 (2.15) | 2.18 (2.08) |
| 0.20 / 0.44 V, one Icp | 1.92 (1.19) | 4.24 (0.97) | 1.80 (1.42) | 1.46 (1.78) | 1.61 (1.65) | 1.47 (1.82) |
| 0.22 / 0.46 V moving -0.6 mV/K, one Icp | 1.71 (1.22) | 2.35 (1.06) | 1.63 (1.39) | 1.56 (1.76) | 1.44 (1.70) | 1.45 (1.82) |
| 0.22 / 0.50 V moving -0.6 mV/K, Icp x (f0/fb)^1.5 | 2.03 (1.44) | 2.37 (1.27) | 1.61 (1.62) | 1.41 (2.05) | 1.38 (1.99) | 1.47 (2.11) |

(span_steps in brackets.) Bandwidth and margin at the least / largest gain:

| measures | today tt | today slow | today fast | cand. tt | cand. slow | cand. fast |
|---|---|---|---|---|---|---|
| the circuit's thresholds, one Icp: least gain (MHz/V), bw (MHz), pm (deg) | 180, 1.29, 46.7 | 91, 0.83, 40.7 | 147, 1.14, 37.4 | 223, 1.50, 50.4 | 348, 2.25, 61.4 | 197, 1.37, 42.3 |
| the same: largest gain, bw, pm | 762, 4.38, 63.5 | 736, 4.81, 63.6 | 856, 4.41, 62.3 | 709, 4.04, 63.6 | 647, 4.14, 64.2 | 668, 3.48, 60.6 |
| 0.22 / 0.50 V, -0.6 mV/K, (f0/fb)^1.5: least gain, bw, pm | 416, 2.45, 59.8 | 351, 2.25, 61.7 | 525, 2.83, 57.8 | 475, 2.75, 61.1 | 437, 2.76, 63.4 | 437, 2.43, 55.4 |
| the same: largest gain, bw, pm | 846, 4.90, 63.4 | 832, 5.54, 62.8 | 848, 4.39, 62.0 | 668, 3.81, 63.4 | 601, 3.83, 64.3 | 641, 3.36, 60.2 |

The least gain sits at band 7 in almost every row: at the upper threshold at 125 C (today) or at
the upper end of the span (the candidate). The search over thresholds (0.14 to 0.38 V and 0.40 to
0.64 V at 27 C, 0 to -0.8 mV/K, e 0 to 2, span_steps >= 1.6) gives for today's design at best
1.86 / 2.28 / 1.58 (tt / slow / fast), and for the candidate 1.21 / 1.23 / 1.22, one Icp alone
1.41 / 1.50 / 1.45, each corner at its own best thresholds.

## Reading

- Today's varactor: no measure brings the slow corner under 1.9 with 1.6 band steps inside the
  span (2.28 at best); this is the review's finding K1 again, on this session's tables.
- The candidate: its C(vd) is flat lower than the plan's re-centring assumed. Between the circuit's
  thresholds it already gives 1.86 at slow (today 8.11), but its gain falls above about 0.50 V
  (tt and fast), so 0.28 / 0.58 V is the wrong span for it: its span is about 0.20-0.22 to
  0.44-0.50 V. There, one Icp and fixed thresholds give 1.46 / 1.61 / 1.47, and the thresholds moving
  -0.6 mV/K with Icp x (f0/fb)^1.5 give 1.41 / 1.38 / 1.47, with at least 1.99 band steps inside
  (its bank step is 57 to 90 MHz, the 44 fF unit).
- Phase margin at the least gain stays under 60 deg at fast in every measure (55.4 to 57.0 deg with
  the candidate in its own span, 42 to 49 deg in the others): the filter is centred on 600 MHz/V
  and the candidate's fast gains lie at 437 to 668 MHz/V, lower than today's; the loop's centre is
  to follow the gain that is built (not done here).

## What is left

1. Thresholds: re-centre on the varactor that is built (for the candidate about 0.22 / 0.50 V at
   27 C, not 0.28 / 0.58 V); the ladder's taps, the search preset and the presets move with them,
   and the voltage plan's vn ceiling is checked at vd 0.22 V (vn 0.39 V at vcm 0.50 V).
2. Thresholds that follow the varactor (-0.6 mV/K): worth 0.05 to 0.2 of spread with the candidate,
   0.6 to 0.9 with today's varactor; a replica of the varactor's device in tunelim.
3. Band-scaled Icp: worth 0.05 to 0.4 once the span is right (e = 1.5 to 2); with the circuit's
   thresholds it does nothing at tt and slow (the least and largest gain are both band 7).
4. These tables come from design runs of a candidate that is not in cells/ (doc/vco.md, attempt 7:
   its cmrr misses 40 dB at slow and fast on 10 samples and its settling misses at slow); the
   analysis is to be run again on the model bench's sets once a varactor is taken.

## Version 4 in cells/

Version 4's measures 1 and 2 (Tias architecture, section 11) in cells/: the staggered varactor
with floating offsets referred to the centre tap (doc/vco.md, attempts 8 and 10), the thresholds
at vd 0.22 / 0.50 V from the ladder's taps and the presets at vd 0.36 V (doc/thresholds.md).
One Icp, thresholds fixed ratios of vdd (no temperature tracking), no band scaling.
`signoff sim signoff/tias.toml model --corner C -j 2` (fast with `-j 1`), schematic, model,
2026-12-23: slow 20:27-20:54, tt 20:54-21:27, fast 21:27-21:55 UTC. The parameter sets:
build/signoff/v4-model-tt/spec/model/tt/model_params.json,
build/signoff/v4-model-slow/spec/model/slow/model_params.json,
build/signoff/v4-model-fast/spec/model/fast/model_params.json (build/ is not kept in the
repository; the runs' command.log beside each holds every figure below).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| loop_gain_spread (least / most Icp x \|K\| at 80 uA, MHz/V) | 1.596 (412: band 7, 125 C, vd 0.498 V / 658: band 0, -40 C, vd 0.434 V) | 1.594 (410: band 7, 125 C, vd 0.474 V / 653: band 0, -40 C, vd 0.451 V) | 1.734 (394: band 7, 125 C, vd 0.523 V / 682: band 0, -40 C, vd 0.345 V) | at most 1.9 |
| kvco_spread (local gain least / largest, MHz/V) | 1.465 (462 / 676) | 1.516 (524 / 795) | 1.561 (373 / 582) | at most 1.9 |
| gain_min_ratio | 0.604 | 0.558 | 0.582 | at least 0.33 |
| span_steps_min | 2.002 | 1.825 | 2.151 | at least 1.6 |
| f_low / f_high (GHz) | 5.657 / 6.338 | 5.532 / 6.297 | 5.697 / 6.287 | at most 5.85 / at least 6.15 |
| overlap_min | 1.031 | 0.740 | 1.254 (1.073) | at least 0.333 |
| bw over the span, least / most (MHz) | 2.441 (band 7, 125 C, vd 0.499 V, 434 MHz/V) / 3.764 | 2.622 (band 7, 125 C, vd 0.474 V, 510 MHz/V) / 4.200 | 2.235 (band 7, 125 C, vd 0.524 V, 349 MHz/V) / 3.565 | 2.5 to 6 |
| pm over the span, least (deg) | 59.04 (same point) | 62.38 (same point) | 53.39 (same point) | at least 55 |
| lock points 196 / 200 / 204 MHz: band, vd (V) | 5, 0.337; 3, 0.389; 2, 0.314 | 4, 0.284; 2, 0.377; 1, 0.337 | 5, 0.378; 3, 0.390; 1, 0.406 | |
| bw / pm at the lock points | 3.13-3.41 MHz / 61.7-62.3 deg | 3.32-3.66 MHz / 63.6-63.8 deg | 2.91-3.19 MHz / 57.9-59.1 deg | |
| fallback: bw over the span least (MHz) / pm least (deg); at the lock points | 1.159 / 43.35; 1.74-1.76 MHz, 52.8 deg | 0.925 / 43.31; 1.70-1.74 MHz, 56.8 deg | 1.281 / 39.89; 1.84-1.90 MHz, 48.7 deg | |
| settle_err_mhz | 0.442 | 0.311 | 0.203 | at most 1 |
| ramp_steps_min / ramp_searches / ramp_relock_us | 1 / 0 / 0.531 | 2 / 0 / 0.543 | 1 / 0 / 0.541 | at least 1 / 0 / at most 2 |
| jitter_fs (estimate) | 311.0 | not run at slow | not run at fast | at most 1500 |
| cpu_s | 1826 | 1578 | 1612 | |

Reading: with the varactor and thresholds of version 4 the loop gain's spread is 1.6 at tt and
slow (4.17 / 9.05 with the varactor before it) and the least gain over the span sits at band 7,
125 C, at the upper threshold at both corners. At fast the same point (394 MHz/V) gives 2.235 MHz and 53.4 deg: loop_bandwidth is missed at tt (2.441 MHz) and fast, phase_margin at fast, every other model row is met at every corner. The gain at the lock points is 473 to 697 MHz/V over the corners, and the filter is centred on 600 MHz/V, so the low end of the span (band 7 hot, 349 to 510 MHz/V) sits under the bandwidth's floor at tt and fast; measures 3 and 4 of section 11 (thresholds that follow the varactor, a band-scaled Icp) are not built, and no pump current change was tried in these runs.

Earlier runs of the same measures (design runs of 2026-12-23 on a branch not kept, 08:33-14:02
UTC, with the eighth varactor attempt and the core's wider pair): kvco_spread 1.44 / 1.44 / 1.56,
loop_gain_spread 1.65 / 1.56 / 2.07 (tt / slow / fast), least bw over the span 2.24 / 2.50 / 1.85
MHz and pm 57.8 / 62.2 / 49.4 deg; osc_settle was missed there (1.29 to 3.20 MHz) and is met in the
runs above.

## Band-scaled pump current (icpsel), 23 Dec 2026 evening

cells/icpsel.spice (doc/pump.md, "Band-scaled pump current"; the runs below are of a branch not
kept with the cell wired as it now is in the level): the
pump's reference vicp at a tap of vdd chosen by the band code, the same for up and dn. The measure is now in the
parameter set itself (pump.by_band: the pump's tables at codes 0, 3 and 7, measured; the codes
between interpolated in their measured vicp: doc/model.md), so the model bench's rows and
`tools/loop_gain.py` with the circuit's thresholds read each band's own current. tools/loop_gain.py
has a uniform factor: `--custom LO,HI,SLOPE,E,FACTOR`, and `--scaled E,FACTOR` (the circuit's
thresholds, Icp x FACTOR x (f0/fb)^E over the set's current at each band). `benches/dev/icp_taps.py`
gives the model bench's span figures (model.linear's Loop over 22 points a band between the
thresholds at -40, 27, 125 C) for other taps, each band's measured tables scaled by the new tap
over the set's measured vicp.

Runs (model figures, schematic):
- v4-model-slow: the version 4 cells with one Icp, the model bench by another session's run
  (`signoff sim signoff/tias.toml model --corner slow`, branch s8-v4, finished 20:54 UTC).
- bs-model-slow: this branch with icpsel's first taps, 0.29 + b x 0.04/7 of vdd
  (`signoff sim signoff/tias.toml model --corner slow -j 1 --out build/signoff/bs-model-slow`,
  20:51-21:22 UTC); its loop figures are the bench's notes: the run stopped at its temperature ramp
  (the lean ramp plant did not yet take each band's pump tables; fixed since).

v4-model-slow, one Icp, tools/loop_gain.py --bw (the least and the largest gain's points):

| measure | spread | least / largest gain at 80 uA (MHz/V) | bw (MHz) | pm (deg) |
|---|---|---|---|---|
| the circuit's thresholds, one Icp | 1.59 | 410 / 653 | 2.62 / 4.20 | 62.4 / 63.7 |
| Icp x 1.4 x (f0/fb)^1.5 | 1.50 | 563 / 846 | 3.58 / 5.61 | 63.9 / 62.4 |
| Icp x 1.5 x (f0/fb)^1.5 | 1.50 | 603 / 906 | 3.85 / 6.06 | 63.9 / 61.9 |
| Icp x 1.6 x (f0/fb)^1.5 | 1.50 | 643 / 967 | 4.12 / 6.53 | 63.8 / 61.2 |
| Icp x 1.5 x (f0/fb)^1 | 1.50 | 619 / 930 | 3.96 / 6.25 | 63.9 / 61.6 |
| Icp x 1.5 x (f0/fb)^2 | 1.53 | 588 / 900 | 3.74 / 6.05 | 63.9 / 61.6 |

At slow both the least and the largest gain sit in band 0 at -40 C (0.213 and 0.45 V): the band
scaling does not narrow the spread there, and band 0's factor is bounded by the 6 MHz edge (about
1.4 at most). The earlier analysis's 1.6 x (6 GHz / f_b)^1.5 (on earlier sets) would put slow's
band 0 at 6.5 MHz.

bs-model-slow (taps 0.29 to 0.33 vdd, measured currents 1.38 to 1.54 of one Icp at vd 0.36 V):
the bench's span figures bw 3.85 MHz (band 0, 0.213 V, -40 C) to 6.02 MHz (band 0, 0.450 V,
-40 C), pm 61.9 deg at least, loop gain 604 to 900 MHz/V at 80 uA (spread 1.49); lock points
5.07 to 5.33 MHz, 62.7 to 62.9 deg. The top misses 6 MHz, so the taps were changed to
0.27 + b x 0.06/7 of vdd (band 0 lower, band 7 kept): on the same set (benches/dev/icp_taps.py)

| taps (vdd) | bw over the span (MHz) | pm least (deg) | spread |
|---|---|---|---|
| 0.29 .. 0.33 (the run) | 3.85 (band 0) .. 6.02 (band 0) | 61.9 | 1.49 |
| 0.27 .. 0.33 (taken) | 3.57 (band 0) .. 5.55 (band 7, 0.300 V, -40 C) | 62.3 | 1.49 |
| 0.26 .. 0.33 | 3.43 .. 5.54 (band 7) | 62.3 | 1.54 |
| 0.26 .. 0.32 | 3.43 .. 5.35 (band 7) | 62.5 | 1.49 |
| 0.25 .. 0.33 | 3.30 .. 5.54 (band 7) | 62.3 | 1.60 |

Band 7 is kept at 0.33 vdd for the fast corner, whose least gain (band 7 with one Icp: 1.85 MHz on
version 4's earlier runs) asks about 1.5 times one Icp there.

bs-model-tt, the taps taken (0.27 + b x 0.06/7 of vdd): `signoff sim signoff/tias.toml model
--corner tt -j 1 --out build/signoff/bs-model-tt` (schematic, 21:30-22:06 UTC). The pump's mean
current at vd 0.40 V: 101.7 (code 0) to 122.1 uA (code 7), 110.5 at code 3 (codes 0, 3, 7
measured, the others interpolated). Every row of the bench met at tt: loop_bandwidth over the span
3.68 MHz (band 0, 0.499 V, 125 C) to 5.27 MHz (band 7, 0.286 V, -40 C), phase_margin 62.5 deg
at least (band 7, 0.499 V, 125 C), loop_gain_spread 1.40 (643 to 902 MHz/V at 80 uA: band 0 at
125 C, band 7 at -40 C), lock points 4.70 to 4.81 MHz and 62.9 to 63.0 deg, jitter estimate
283 fs, ramp_steps 1, osc_settle 0.44 MHz. On v4-model-tt (one Icp, another session's run on
branch s8-v4) the same span reads 2.44 to 3.76 MHz, pm 59.0 deg, spread 1.60; scaled by the taps
over 0.2 vdd (benches/dev/icp_taps.py, no allowance for the op-amp's 3 %) 3.76 to 5.52 MHz.
