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

Sizes (from the script; areas are signoff's figures): tunelim 128.1 x 170.8 um (21,885 um2), cmwin
111.2 x 185.5 um (20,626 um2), pump 290.4 x 246.1 um (71,471 um2). The window's logic and the pump's
window switches sit at the left, next to the port spines, with their own rows in cmwin. The plot doc/plots/pump_layout.png is the pump, made
from its GDS by the script (`make layout PNG=doc/plots/pump_layout.png`).

## Checks
Configuration signoff/pump.toml (kind analog, the locked pump limits). The three schematics have
held no wire estimates since 22 Dec, 14:25 (the extraction gives the drawn wires instead); `signoff run
signoff/pump.toml` then (22 Dec, 14:27) ended SIGNOFF PASS: drc, lvs and pex pass for all three cells,
pump_match is met on the extracted block at every corner and the layout fault is caught. The counts
below are from the earlier run (22 Dec, 05:38) on copies of the schematics without the wire-estimate
lines, the same netlists that the cells now are:

| item | tunelim | cmwin | pump |
|---|---|---|---|
| drc (kit KLayout deck) | pass | pass | pass |
| lvs | match, 68 devices, 38 nets | match, 82 devices, 43 nets | match, 131 devices, 73 nets |
| pex (capacitance only), sum of the extracted netlist's capacitors | 752 fF | 764 fF | 2392 fF |

Extracted capacitance
on the nets that had wire estimates (each net's capacitors summed in the pex netlists of the 05:38 run):
pump yup 46 fF, ydn 26, yun 48, ydp 74, dmn 107, dmp 157, vbp 284, nbn 160, vcgn 196, vcgp 152 fF
(coupling to every other net included); cmwin vs 29, vh 10, vl 18, oh 12, ol 20 fF; tunelim xa 15,
ya 18, xb 22, yb 20, ao 10, bo 19 fF. These are well above the schematics' wire estimates (2 to 20 fF).
The pump's pulse inputs carry up 34, upb 35, dn 35, dnb 32 fF, and cmwin's logic nodes 21 to 29 fF
(nud, hnb, lnb); a good part is the coupling between a device's gate and drain stubs, which run side by
side on Metal2 to the channel (up to yun 12 fF in xsa3n).

## pump_match on the extracted pump
Bench benches/pump_match.sp (DC: two copies of the pump, up held on in one and dn in the other, vp and
vn at 0.50 V +- vd/2, vd 0.12 to 0.66 V, trim code 8, window off):

| corner | mismatch_pct (extracted) | run |
|---|---|---|
| tt | 0.772 % | `signoff sim signoff/pump.toml pump --corner tt` |
| slow | 0.726 % | `signoff sim signoff/pump.toml pump --corner slow` |
| fast | 0.893 % | `signoff sim signoff/pump.toml pump --corner fast` |

Limit 5 %. The schematic gives the same 0.772 % at tt (`--schematic`): the figure is DC, and a
capacitance-only extraction does not move it.

## Fault
tests/faults/layout_dn_source_via.patch (a deliberate test bug) leaves out the via from the dn
source's output to its track; `signoff run signoff/pump.toml` catches it by pump_match, 69.5 to
69.8 % at the three corners.

## The window in the Tias pump bench, extracted
A copy of signoff/tias.toml with the three cells' layout keys and schematics less their wire
estimates (`signoff sim COPY pump_window --corner tt`, 05:34): window_pull_fc = -0.13 fC, against
6.52 fC on the schematic (`signoff sim signoff/tias.toml pump_window --corner tt --schematic`, 05:27;
row pump_window_pull at least 2 fC). A probe run of the same deck (12 ns, up, dn and the window's
nodes saved) shows why: the PFD's up and dn pulses in lock reach only 0.66 and 0.59 V with the drawn
loads, so nud never falls and cm_dn never rises, although cm_hi is high (1.20 V); the window's static
trip points on the extracted cmwin are met (`signoff sim COPY cmwin --corner tt`, 05:33, on the
placement before the logic got its own rows: trip_err_max_mv 3.25). The same copy's pump bench stops in its trim transient with a time step too small at its
last time point (36.5 ns; again at 36.6 ns with a longer run), so no spur or static phase figure
exists on the extracted pump yet.

## Not done
The drawn cells are not yet in signoff/tias.toml, whose benches still simulate the schematics (now
without wire estimates, so until the layout keys go in they see less wiring than the drawn block has):
the PFD must first drive the drawn pulse loads to full swing (above), and the extracted against
schematic comparison of the pump and loop benches is not run.
