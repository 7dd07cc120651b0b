# Tias blocks: files, ports and conventions

This is the project's table of blocks, after the Tias architecture (sections 1, 2
and 4). Each block is one hand-written SPICE subcircuit in `cells/NAME.spice`,
with the reason for each size in a comment beside the device. The levels above
the blocks (`levels/tias_analog.spice`) are .include'd in
decks and never listed as cells.

## Conventions

- Devices: the kit's `sg13_lv_nmos` and `sg13_lv_pmos` (1.2 V), `rppd` and
  `rhigh` resistors, `cap_cmim` capacitors; kit standard cells (`sg13g2_*`) in
  the PFD and as the logic's output buffers. No `m=` on a subcircuit of the
  project's own: the instance is repeated. Junction areas: the kit's MOS
  subcircuit computes AS/AD/PS/PD from W and NG (pre_layout); estimated wire
  loads are plain capacitors named `cw*` with the comment `wire estimate`.
- Supplies: `vdd` (1.2 V +- 5 %) and `vss` on every block. NMOS bulks on vss,
  PMOS bulks on vdd unless the comment says otherwise (the varactor's well).
- Bias currents: every `ibias` port *receives* 20 uA that the bias block sources
  from vdd through a PMOS mirror, but outbuf's, which receives 24 uA: 10 uA from the
  constant-gm core and 14 uA V/R (the ladder's vicp over a 17.1 kohm rppd, through an
  amplifier and a PMOS mirror), so that its tails do not fall with the constant-gm
  current at ss devices, -40 C and low supply. The block sinks it into its own diode-connected
  NMOS to vss and mirrors it. Block benches may feed that 20 uA from a source
  while designing; the oscillator, loop and sign-off benches use the bias block.
- Logic levels: CMOS 0 / vdd. Signals from the logic (band code, mode, preset,
  pump enable, trim, PFD enable) reach the analog blocks through kit buffers.
- The logic's pins on ref and fb are in the level: each of the logic's two clock inputs
  drives one clock-tree root buffer (sg13g2_buf_8, 8.6 fF in the typical Liberty) through
  the logic's own input route, 20.0 fF on ref_clk and 4.2 fF on fb (the flow's extraction,
  build/flow/results/.../6_final.spef, `signoff sim signoff/tias.toml flow`, 23 Dec 00:40);
  the level has a buf_8 (xlgr, xlgf) and a capacitor (clgr, clgf) for each.
- Sign chain (architecture section 1): vd = vp - vn. The PMOS varactor sees
  V_GB = vn - vp = -vd: capacitance rises and frequency falls as vd rises.
  up (ref leads) sources into vn and sinks from vp, so vd falls and frequency
  rises. Bank code b counts switched-in LSBs: frequency falls as b rises.
- Voltage plan at tt (architecture section 4): vcm = (vp + vn)/2 = 0.50 V,
  usable vd 0.12 to 0.66 V, thresholds vd = 0.22 and 0.50 V, search preset
  vd = 0.36 V (vp 0.68, vn 0.32; architecture section 11, doc/thresholds.md).
  The coil's centre tap follows vn.

## Ports

| cell | ports | notes |
|---|---|---|
| coil | a b ct vss | pi model, L = 1.0 nH x coil_l differential, Q = 10 at 6 GHz; outside any drawn block |
| vco | tank_p tank_n ct ibias vdd vss | PMOS cross-coupled core; its PMOS tail regulated by a replica at the tail's own V_DS against a V/R reference built in the cell (vdd/5 over rppd); decoupling at ct; ibias biases the amplifiers only |
| varactor | g_p g_n vp vdd vss | both sides: three segments of PMOS in their own n-well on one shared source/drain/well node w that vp reaches through R_ct (about 1 kohm), one C_f of 1 pF to vss there; segment A's gates on the tank, L's and H's AC-coupled with their DC about 0.20 V below and 0.25 V above the tank's level, from a 100 uA string that a level loop holds on the sensed tank level (vdd feeds the string, the loop and its reference) |
| bank | tank_p tank_n b0 b1 b2 vdd vss | 3-bit binary cap_cmim (44 fF units a side) with NMOS switches, b0 the LSB; an off switch's nodes pulled to vdd from the inverted bit |
| ctlbuf | vn ct en ibias vdd vss | two-stage Miller buffer; second stage is the NMOS whose drain is ct; en low holds ct at vss |
| pfd | ref fb fbs en up upb dn dnb ph_ok vdd vss | both inputs through equal buffers; kit flip-flops, a21oi reset, about 189 ps overlap at tt; each output through a buf_8, full swing in lock into 45 fF (the drawn pump's 35 fF and its switch gates); en low holds both flops reset; lock sampler comparing the two input edges against W (ph_ok): its fb side reads fb AND fbs (div15's short copy), high two of the five /5 clocks from fb's rising edge, so no second window opens where fb alone is high |
| pump | up upb dn dnb vp vn trim0 trim1 trim2 trim3 en fallback cm_up cm_dn ibias vicp vdd vss | Icp = 80 uA = vicp / R; current steering into dummies held by two-stage followers; en low: no current; fallback bypasses the up sink's cascode and switches dmp's follower to a PMOS pair |
| cmwin | vp vn up dn cm_up cm_dn cm_hi cm_lo en ibias vwl vwh vdd vss | common-mode window, offset current only while up or dn |
| tunelim | vp vn lim_hi lim_lo ibias thh_p thh_n thl_p thl_n vdd vss | lim_hi when vd > thh_p - thh_n, lim_lo when vd < thl_p - thl_n |
| filter | vp vn preset fallback vps vns vpf vdd vss | per node R 4.5 kohm + C1 50 pF to vss, C2 to vss (0.5 pF on vp, 1.0 pF on vn, so both nodes carry equal loads); preset ties vp to vps and vn to vns in differential mode; in fallback vn is held at vss, preset takes vp to vpf (the 0.36 V tap) and vn's preset switch stays off; vdd feeds the two kit gates that decode it |
| div2 | in_p in_n out_p out_n ibias vdd vss | CML master-slave divide-by-2, AC-coupled from the tank inside the cell |
| div15 | in_p in_n fb fbs vdd vss | CML-to-CMOS converter, then TSPC divide-by-15 (/3 then /5), retimed; fb through refbuf's last two inverters, so its edge matches ref's at the PFD; fbs (to the PFD's lock sampler only): a sixth TSPC flop, high in the two /5 states after fb's rising edge (2/5 of the period, rising about 90 ps ahead of fb at the sampler) |
| outbuf | in_p in_n out_p out_n ibias vdd vss | two-stage CML buffer, AC-coupled from the tank inside the cell, 100 ohm rppd loads |
| refbuf | ref_in ref vdd vss | CMOS receiver of the 50-ohm-driven reference; its output inverter (5.2/7.8 um) drives about 36 fF: the PFD's ref pin, the level's route and the logic's clock root (a buf_8 and 20 fF of the logic's input route) |
| bias | ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd vss | constant-gm core with start-up, 20 uA out of each ib_* (ib_out 24 uA: 10 uA constant-gm plus 14 uA V/R from vicp); rppd ladder on vdd for the rest |
| icpsel | vicp b0 b1 b2 vdd vss | the pump's reference by band code: an 84 kohm rppd string on vdd with taps at (0.27 + b x 0.06/7) vdd, one chosen by a tree of NMOS pass devices (b0, b1, b2), 0.3 pF on vicp; band 0 (highest frequency) gets the lowest current |
| adcload | a b vss | the ADC clock input: 150 fF a side + 50 fF wire, 2 kohm differential |

Ladder taps at vdd = 1.2 V (all proportional to vdd): vps 0.68, vns 0.32,
vwh 0.52, vwl 0.48, thh_p 0.75, thh_n 0.25 (threshold 0.50 V), thl_p 0.58,
thl_n 0.36 (threshold 0.22 V; also the filter's fallback preset vpf), vicp 0.24 (the level leaves this tap unused, vicp_lad: the pump's vicp comes from icpsel, 0.324 to 0.396 V at 1.2 V by band code; Icp = vicp / 3.0 kohm of rppd).
