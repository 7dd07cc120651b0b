# Tias oscillator group: design note

Figures on this page come from design runs by hand (tools/devsim, schematic netlists),
made before two later changes: div2's bias diode (1 um) and the tail filter's 2 kohm.
The sign-off figures of the osc and ctlbuf benches are in the README's table.

Cells: `coil`, `vco`, `varactor` (two instances, one a side), `bank`, `ctlbuf`.
Benches: `benches/osc.py` (command bench, sign-off bench `osc`) and `benches/ctlbuf.sp`
(plain deck, design decision D1). Plan: Tias architecture, sections 2, 4, 5, 6; design
review R4, R11 and D1.

## Ports (as in the project's block table)

| cell | ports |
|---|---|
| coil | a b ct vss |
| vco | tank_p tank_n ct ibias vdd vss |
| varactor | g vp vss |
| bank | tank_p tank_n b0 b1 b2 vss |
| ctlbuf | vn ct en ibias vdd vss |

Connection in every deck: `xvco tank_p tank_n ct ib_vco vdd 0 vco`,
`xcoil tank_p tank_n ct 0 coil`, `xvarp tank_p vp 0 varactor`, `xvarn tank_n vp 0 varactor`,
`xbank tank_p tank_n b0 b1 b2 0 bank`, `xctl vn ct en ib_ctl vdd 0 ctlbuf`.

## Choices

- Coil: 0.5 nH x coil_l a half, 1.885 ohm x coil_l in series (Q = 10 at 6 GHz, kept at
  every corner), 20 fF + 300 ohm to vss at each end (assumed values; the kit has no coil).
- Core current: 3.6 mA at the operating point, about 3.9-4.1 mA while oscillating at tt
  (the tail's V_DS swings at 2f). The tank is voltage-limited: 0.75-0.82 V differential
  peak at tt. At the full 4 mA the current-limited swing (0.96 V) would push the tank nodes
  0.2 V below vss at vn = 0.15 V and squeeze the tail at the slow-cold crossing.
- The core's current follows the bias block's constant-gm output: 2.5 mA (slow, -40 C) to
  6.6 mA (fast, 125 C) measured in the osc bench. The amplitude follows it (0.48 to 1.0 V).
- Tail gate filtered (10 kohm rhigh, 1 pF): see doc/failures/vco-tail-ripple.md.
- Varactor: PMOS 66 um / 0.26 um plus 14 um / 0.5 um a side, S/D/well on w; R_ct = rppd
  (about 450 ohm), C_f = 3 pF MIM, corner about 115 MHz, near ctlbuf's closed-loop bandwidth.
  The quasi-static PSP model shows no channel resistance; the lengths are kept short for Q
  (hand estimate Q about 9 at 0.26 um, 2.5 at 0.5 um in inversion): unverified.
- Bank: LSB unit = 65 fF MIM a side + 20 um / 0.13 um NMOS differential switch; bits are
  repeated units (1, 2, 4). Switch nodes held at vss by 21 kohm rhigh (no vdd port, so an
  off switch sees the swing at its source: about 0.25 V peak, below VT).
- Fixed 66 fF MIM a side in vco centres the plan on 6.0 GHz (vd = 0.40 V, between bands
  3 and 4) with the real div2 and outbuf loads.
- ctlbuf: PMOS pair 80/1 um at 80 uA each, NMOS mirror 24/2 um, output NMOS 720/0.5 um
  (drain = ct), Miller 0.6 pF + 100 ohm; en low cuts the stage-1 bias and pulls o1 to vdd
  (ct about 12 mV above vss with the core's current). 220 uA from vdd plus its 20 uA ibias.

## How to run

```
eval "$(tools/devsim --prepare /tmp/X --corner tt --cells 'coil vco varactor bank ctlbuf bias div2 div15 outbuf adcload')"
python3 benches/osc.py --plot doc/plots/tuning_tt.png      # about 5 min wall, 10 min CPU
tools/devsim benches/ctlbuf.sp --corner tt --dir /tmp/X/cb
```

`benches/osc.py` also exports `sweep(header, netlist, workdir, band, vds, temp)`
returning [(vd, f_hz)], and `sweep_full` (adds differential amplitude, ct and the group's
supply current). Each vd point is its own transient (5.5 ns: 5 mA, 60 ps kick, 3.5 ns
settling, frequency from the zero crossings over the last 2 ns); the filter nodes are
sources behind 6.8 kohm. The settled frequency is within about 1-3 MHz (the centre-tap
loop's settling; largest at vd = 0.12-0.19 V).

## Measured (schematic, stand-in-free: real bias, div2 + div15, outbuf + adcload)

osc bench (corner temperature; span and overlap also over -40/27/125 C):

| figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 5.560 | 5.412 | 5.660 |
| f_high_ghz | 6.604 | 6.587 | 6.583 |
| overlap_min (corner T / all T) | 0.88 / 0.81 | 1.11 / 0.77 | 1.14 / 0.74 |
| dfdvd_sign (thresholds / 0.12-0.66 V) | -1 / -1 | -1 / +1 | -1 / -1 |
| kvco_mhz_per_v (worst band / best) | 456 / 649 | 532 / 777 | 474 / 635 |
| span_steps_min (-40 / 27 / 125 C) | 1.97 / 1.89 / 1.85 | 1.80 / 1.93 / 2.14 | 2.13 / 1.92 / 1.76 |
| osc_power_mw | 5.00 | 4.92 | 5.33 |

(slow and fast rows were measured with Ca = 0.75 pF in ctlbuf, tt with the final 0.6 pF;
the difference at tt was under 2 MHz.) At the slow-cold crossing (ss, 1.14 V, -40 C, inside
the slow run) bands 6 and 7 rise 11-18 MHz from vd = 0.12 to 0.19 V: vn = 0.44 V is near
the 0.46 V ceiling and the core's current is only 2.5 mA there (amplitude 0.46-0.48 V).

ctlbuf bench (Ca = 0.6 pF):

| figure | tt | slow | fast | slow -40 C |
|---|---|---|---|---|
| ct_err_max_mv | 1.9 | 3.8 | 1.1 | 0.6 |
| loop_gain_db (min of vn 0.15/0.30/0.46) | 46.1 | 34.4 | 55.5 | 44.9 |
| ugbw_mhz (min) | 75.6 | 40.6 | 110.4 | 60.7 |
| pm_deg (min) | 58.8 | 66.2 | 55.1 | 60.6 |
| off_ct_mv | 11.5 | 21.7 | 7.7 | 5.7 |
