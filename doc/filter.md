# Loop filter: values and their derivation

Per control node: R = 4.5 kohm (rppd, w = 2 um, the pump's reference resistor's width, so
Icp x R tracks vdd alone), C1 = 50 pF behind R, C2 = 0.5 pF on vp and 1.0 pF on vn
(cells/filter.spice). They centre the loop on the oscillator's measured gain, about
600 MHz/V, with a phase margin of at least 60 deg at tt, and keep the bandwidth inside
2.5 to 6 MHz from 489 to 924 MHz/V. All figures below are schematic runs.

## The control network, measured

`benches/dev/ctlnet.py` (a development deck) runs an .ac of the control pair as the level
wires it: an AC current into vp and out of vn (the pump's differential output) drives the
filter, the varactor cell (R_ct, C_f, the varactors), ctlbuf with the oscillator core, coil
and bank as its load, cmwin, tunelim, the idle pump's outputs, the bias and the level's wire
estimates, all on transistors at the DC operating point (vd = 0.40 V, vcm = 0.50 V, band 3).
Its output is Z(f) = vd_eff / I, vd_eff = v(w) - (v(tank_p) + v(tank_n))/2, the varactors'
gate-to-well voltage. The loop is G = Icp Z Kvco / (j 2 pi f N) exp(-j pi f T_ref) (the
PFD's half-period sampling lag), N = 30, T_ref = 5 ns, Icp = 80 uA at tt; the bandwidth is
the closed-loop -3 dB frequency of G/(1+G).

The same script measures the network without the filter at each node alone (its 2-port)
and adds ideal trial sections to it, so that R, C1 and C2 can be chosen from one pair of
runs; the trial and the full run with the real cell agree within 0.1 deg and 0.01 MHz.

Loads besides the filter, at 1 MHz (tt): vp 1.10 pF to ground, vn 0.62 pF, 0.42 pF between
them (`python3 benches/dev/ctlnet.py --corner tt --skip-full --trial ...`). So C2 on vn is
0.5 pF larger than on vp: 1.60 and 1.62 pF a node in all (equal within 10 %).

## Choice

From the trial grid (R 4.0, 4.5, 5.0 kohm; C1 40, 50, 60 pF; C2p 0.5, 1.0, 1.5 pF, C2n =
C2p + 0.48 pF; tt, vd 0.40 V): the architecture's example (4.5 kohm, 40 pF) gives PM 51.6
to 52.8 deg here, because the real network adds ctlbuf's and R_ct/C_f's lag; a larger C1
moves the zero down, and a small C2 the pole up. 4.5 kohm, 50 pF and 0.5/1.0 pF is the
smallest C1 that gives PM >= 60 deg at 600 MHz/V with the bandwidth centred in the row;
60 pF gives 2 to 3 deg more for 20 % more MIM. The first loop's values (6.8 kohm, 36 pF,
2.4 pF) give PM 44.0 to 52.0 deg and 7.4 MHz at 924 MHz/V in the same deck.

## Predicted loop with the cell as built

`python3 benches/dev/ctlnet.py --corner C --icp I` (real filter cell, vd 0.40 V, band 3);
Icp at slow and fast from Icp = V/R: 80 uA x (vdd/1.2) x (260 ohm/sq / rppd's sheet).

| corner, Icp | Kvco MHz/V | crossover MHz | PM deg | bandwidth MHz |
|---|---|---|---|---|
| tt, 80 uA | 489 | 1.90 | 60.5 | 2.85 |
| tt, 80 uA | 600 | 2.28 | 61.9 | 3.46 |
| tt, 80 uA | 924 | 3.39 | 62.1 | 5.46 |
| slow, 69.1 uA | 489 | 1.81 | 62.3 | 2.71 |
| slow, 69.1 uA | 600 | 2.18 | 63.1 | 3.32 |
| slow, 69.1 uA | 924 | 3.25 | 62.0 | 5.33 |
| fast, 93.3 uA | 489 | 2.02 | 58.0 | 3.05 |
| fast, 93.3 uA | 600 | 2.42 | 59.9 | 3.68 |
| fast, 93.3 uA | 924 | 3.57 | 61.3 | 5.70 |

At the thresholds (tt, `--vd 0.19` and `--vd 0.61`): PM 61.3 / 62.8 / 63.3 and 59.9 / 61.2 /
61.2 deg, bandwidth 2.83 to 5.41 and 2.86 to 5.49 MHz over the three gains.

The passives as built (an .op and .ac of the kit devices at each corner): R 4.50 / 5.05 /
4.02 kohm, C1 50.0 / 55.0 / 45.0 pF, C2 0.50 / 0.55 / 0.45 and 1.00 / 1.10 / 0.90 pF
(tt / slow / fast). The model takes the network's response from its own characterisation;
these rows are the prediction, not the sign-off figure (rows loop_bandwidth and
phase_margin come from the model). Not run here: other bands, the oscillator's
large-signal operating point (the core is not oscillating in an .ac), and the pump's
measured Icp at each corner.

## Preset and fallback

preset high in differential mode ties vp to vps (0.68 V) and vn to vns (0.32 V), vd 0.36 V at
the centre of the span between the thresholds (doc/thresholds.md); in
fallback (vn held at vss by its switch) preset ties vp to vpf, the bias ladder's thl_n tap
(0.3 vdd, 0.36 V at 1.2 V: the vd = 0.36 V level) and leaves vn's preset switch off, so
vns is never tied to vss. The switches' gates are decoded from preset and fallback by two
kit gates (nor2b, and2), hence the cell's vdd port. benches/filter.sp checks both modes
from the real bias ladder (doc/failures/filter-fallback-preset.md).

## C1's row

Row filter_c1 (benches/filter.sp, figure c1_err_max_pct): a second instance of the cell in the
deck, preset and fallback low, its vp and vn on AC sources at the lock point (0.70 and 0.30 V),
gives each node's capacitance at 1 kHz (C1, C2 and the wire estimates; R's part is 1.4e-6 of a
radian there) and at 1 GHz (C2 and the wires: behind 4.5 kohm C1 adds 0.03 fF); their difference
is C1 (with its 10 fF wire estimate). The row holds both nodes within 11 % of the design's 50 pF:
the kit's MIM corners scale the plates' area capacitance by 1.1 (cap_wcs, the slow corner) and 0.9
(cap_bcs, fast); the plates' edge term (40 aF/um, 77 fF for seven plates, not scaled by the
corner), the wire estimate and the temperature coefficient (3.6 ppm/K) move C1 by under 0.2 %.
Schematic, `signoff sim signoff/tias.toml filter`, 2026-12-23 18:50 UTC:

| corner | c1p_pf | c1n_pf | c1_err_max_pct |
|---|---|---|---|
| tt | 49.98 | 49.98 | 0.039 |
| slow | 54.99 | 54.99 | 9.980 |
| fast | 44.98 | 44.98 | 10.038 |

It is the row of the circuit fault filter_c1_one_plate (six of vp's seven plates on a mistyped
node): c1p_pf 7.15 / 7.87 / 6.44 pF, c1_err_max_pct 85.7 / 84.3 / 87.1 % at tt / slow / fast
(the planted copy, 18:49 UTC; doc/ci.md, "Fault rows"). One plate of seven missing (43 pF at
tt) is outside the row at tt and fast, not at slow (47.1 pF). The model's row model_lock_pm reads
the same fault as a phase margin (pm_deg 37.1 deg at tt in the planted copy, 18:58 UTC).
