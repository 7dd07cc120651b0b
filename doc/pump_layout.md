# The drawn pump: layout of pump, cmwin and tunelim

## What is drawn
`make layout` runs tools/layout_pump.py in KLayout (`klayout -zz`, the kit's PCells through
KLayout's Python layout database) and writes build/gds/tunelim.gds, cmwin.gds and pump.gds (built,
never committed). The script reads each cell's devices, sizes and nets from its SPICE netlist; the
placement is written by hand in the script.

- Devices: the kit's PCells (nmos, pmos, rhigh, rppd, cmim, ptap1); gate contacts, source and drain
  straps, n-well taps and guard rings are drawn directly.
- Rows: NMOS rows with substrate taps, PMOS rows in shared n-wells with their taps (a well of its own,
  with its own tap, for each PMOS whose bulk is its source: xb1 to xb4 in tunelim, xfn in pump),
  a resistor row and, in pump, two rows of MIM capacitors.
- Matching: matched devices are split into halves placed A B B A (common centroid): the up and dn
  sinks (xnu, xndn), the up and dn sources with the reference diode between them (xpu, xpd, xp0), the
  window's three follower pairs with their sinks (signal, vwh and vwl), the limits' followers, the
  comparators' input pairs and the dummy amplifiers' input pairs. One-finger dummies, all terminals
  on the rail, close the matched groups; the comparators' input pairs (cmwin's hi and lo, tunelim's
  lim_hi and lim_lo) sit in p+ guard rings tied to vss.
- Wiring: gates and drains rise on Metal2 to Metal3 tracks in the channel above their row, sources,
  taps and lower plates fall on Metal4 to the channel below; a net in several channels is joined by
  a Metal4 jumper near its terminals, or by a spine at the left. Every port has a spine at the left
  with its label on Metal4 in the top cell.

Sizes (from the script; areas are signoff's figures, 22 Dec 19:27; tunelim 23 Dec 07:27 with its version-4
sinks and 280 kohm arms, doc/thresholds.md): tunelim 129.5 x 180.4 um (23,367 um2),
cmwin 111.2 x 186.5 um (20,737 um2), pump 294.8 x 266.5 um (78,573 um2; the ceiling's comparator in the
rows, its divider as ten 20 um rhigh segments in the resistor row, so the row keeps its height). The window's logic and the pump's
window switches sit at the left, next to the port spines, with their own rows in cmwin. The plot doc/plots/pump_layout.png is the pump, made
from its GDS by the script (`make layout PNG=doc/plots/pump_layout.png`).

## Checks
Configuration signoff/pump.toml (kind analog, the locked pump limits, and two rows of its own). It
has a bench for each drawn cell, each on its extraction: pump (benches/pump_match.sp, the locked row
pump_match), cmwin (benches/cmwin.sp, the same deck as the Tias configuration's bench cmwin; row
cmwin_trip, at most 5 mV as in the Tias configuration) and tunelim (benches/tunelim.sp; row
tunelim_trip, the thresholds within 10 mV of the ladder taps' difference, hysteresis printed; the
reason for 10 mV is in doc/pump.md, section "Tuning limits"). `signoff run signoff/pump.toml` (23 Dec
00:43 to 00:45, the layout as of 22 Dec 19:27) ended SIGNOFF PASS in 1.5 minutes (150 s of CPU, on
several cores): lvs, pex, drc, spec (4 of 4, corners tt, slow, fast) and faults pass; no note of
cells that no bench measured. The same run at 02:07, with every change of this round in place
(the layout unchanged), gave SIGNOFF PASS with the same figures.

| item | tunelim | cmwin | pump |
|---|---|---|---|
| drc (kit KLayout deck) | pass | pass | pass |
| lvs (netgen's counts, after merges) | 68 devices, 11 ports (23 Dec 07:27) | 68 devices, 14 ports | 135 devices, 18 ports |
| pex (capacitance only), wiring | 954.9 fF (23 Dec 07:27) | 769.7 fF | 2845 fF |
| row on the extraction, worst corner (tt / slow / fast) | tunelim_trip 5.14 mV at slow (3.11 / 5.14 / 1.76; at most 10; 23 Dec 07:27-07:31, the version-4 taps) | cmwin_trip 4.24 mV at slow (3.25 / 4.24 / 2.76; at most 5) | pump_match 0.893 % at fast (0.773 / 0.726 / 0.893; at most 5) |

Extracted capacitance
on the nets that had wire estimates (each net's capacitors summed in the pex netlists of the 05:38 run,
before the ceiling and the cmwin resize):
pump yup 46 fF, ydn 26, yun 48, ydp 74, dmn 107, dmp 157, vbp 284, nbn 160, vcgn 196, vcgp 152 fF
(coupling to every other net included; the extraction of 23 Dec 00:43, with the ceiling, gives yup
48.8, ydn 26.3, yun 61.5, ydp 79.9, dmn 110.6, dmp 159.8, vcgn 237.3, vcgp 167.5 fF, as the pump bench
now prints them); cmwin vs 29, vh 10, vl 18, oh 12, ol 20 fF; tunelim xa 15,
ya 18, xb 22, yb 20, ao 10, bo 19 fF. These are well above the schematics' wire estimates (2 to 20 fF).
The pump's pulse inputs carry up 34, upb 35, dn 35, dnb 32 fF, and cmwin's logic nodes 21 to 29 fF
(nud 21, cm_dn 19, cm_up 19, hnb 27, lnb 29 fF in the 19:2x extraction); a good part is the coupling
between a device's gate and drain stubs, which run side by side on Metal2 to the channel (up to yun
12 fF in xsa3n).

## pump_match on the extracted pump
Bench benches/pump_match.sp (DC: two copies of the pump, up held on in one and dn in the other, vp and
vn at 0.50 V +- vd/2, vd 0.12 to 0.66 V, trim code 8, window off), `signoff run signoff/pump.toml`,
22 Dec 19:27 (extracted):

| corner | mismatch_pct (extracted) |
|---|---|
| tt | 0.772 % |
| slow | 0.726 % |
| fast | 0.893 % |

The run of 23 Dec 00:43 gives the same (0.773, 0.726, 0.893 %).

Limit 5 %. The schematic gives the same figures (`tools/devsim benches/pump_match.sp`, 18:0x): the
figure is DC, and a capacitance-only extraction does not move it. The vn ceiling does not act there
(vn at most 0.44 V at 1.14 V against its 0.45 V trip).

## Fault
tests/faults/layout_dn_source_via.patch (a deliberate test bug) leaves out the via from the dn
source's output to its track; `signoff run signoff/pump.toml` (19:27) catches it by pump_match, 69.5 to
69.8 % at the three corners. The patch applies unchanged to the script with the ceiling.

## The drawn block in the Tias benches
With pump, cmwin and tunelim given their layout key in signoff/tias.toml (a working copy, 22 Dec),
the loop, pump and model benches simulate the extraction. What was run (tt unless said; figures in
doc/pump.md, section "Extracted against schematic"):

- The pump bench's "time step too small" at the last point of its trim run was the run ending on its
  10 ps step grid (a last step of 1.25e-23 s that the extracted matrix could not converge in), not a
  floating node, a 0-area device or a model parameter: the runs now end 3.3 ps off the grid
  (doc/failures/pump-extracted-end-step.md). The extracted netlist's floating nets are the resistor
  bodies, which signoff ties to ground through 1e15 ohm; the 0-area devices are dummies with every
  terminal on a rail.
- With the PFD as it is the in-lock up and dn pulses reach 0.59 and 0.56 V under the drawn loads:
  pump_window -0.15 fC (`signoff sim signoff/tias.toml pump_window --corner tt`, 19:31), and the pump
  bench stops at its spur run at tt, slow and fast (no window event; trim at code 15).
- With kit buffers on the PFD's outputs (benches/dev/pump_kitdrive.py) the window's logic was still
  too slow for the drawn nud and cm_dn (0.89 fC); resized (doc/failures/cmwin-drawn-logic.md) it
  gives 10.36 fC.

- With the PFD's buf_8 output stage the pump and pump_window benches meet every row at tt on the
  extraction (doc/pump.md); on 23 Dec the pump bench, with its loads and fallback spur, met every
  row at tt and every row but the stretch row at slow (20.7 ps against 15) on the extraction.

## The two sides (design review K8)
The review asks for the pump's two sides drawn as mirror images, since the extraction loads them
unequally (dmn 107 against dmp 157 fF, ydp 74 against ydn 26 fF). What that costs was measured
before drawing anything (doc/pump.md, section "Side-to-side loads of the drawn pump"): the pump
bench's trim and static-phase runs on the extracted block, as drawn and with each pair's difference
added to the lighter node, at the same trim code. At the lock point the difference moves the static
phase by 0.7 ps (tt), 0.4 ps (slow) and 1.0 ps (fast); at the span's ends by 1.1 and 1.8 ps at tt,
0.3 and 1.8 ps at fast, and by 2.2 ps (vd 0.12 V) and 1.9 ps (vd 0.66 V) at slow, the two ends in
opposite directions (balancing would take 2.2 ps off the 0.12 V end at slow and add 1.9 ps at
0.66 V). So the difference is over 2 ps at one point only: slow, vd 0.12 V. Balancing only the switch nodes (ydn +53.6,
yup +12.7 fF) gives the same figures within 0.04 ps (slow, 01:39 to 01:44), so dmn against dmp
and vcgn against vcgp do not matter; the drain nodes between the current sources and the switches
do.

The sides were not redrawn. They are not mirror images in the circuit: the vp side steers through
transmission gates (vp runs to 0.94 V, and down to 0.15 V in fallback), so yun and ydp reach PMOS
switches in the fourth row as well as NMOS ones in the second, while the vn side's switches are
NMOS alone; and dmp's follower is two amplifiers (one for each mode) where dmn's is one. A mirror
drawing needs a mirror circuit, which the schematic does not have. What the layout could still do
is equalise the drain nodes' wiring (ydn up to ydp, yup up to yun, or ydp down); by the runs above
that moves the worst static phase over the span (the stretch row's figure) from 20.7 to 18.5 ps at
slow, still over the row's 15 ps, from 8.2 to 7.1 ps at tt, and from 2.7 to 4.4 ps at fast. It is open
(signoff/pending, pump-sides).

## Not done
- The two sides are not mirror images (above).
- The whole loop's operating point on the extraction failed at fast (a singular matrix at an
  extracted resistor's internal node, vd 0.25 V against the preset 0.44 V; doc/pump.md), so the
  layout keys are not in signoff/tias.toml and the Tias benches simulate the schematics. The model
  bench was not run on the extraction; the pump bench was run on it at tt and slow (23 Dec).
