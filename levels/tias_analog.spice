* tias_analog: every analog block of Tias wired as in the Tias architecture,
* section 1 (block diagram and sign chain) and section 2 (ports). A level, not a
* cell: decks .include it after the cells' netlist; it is never listed as a cell.
*
* Inputs from the logic (CMOS, through kit buffers in the decks): b0..b2 band code,
* fallback (mode 1), preset, pump_en, pfd_en, trim0..3. Outputs to the logic:
* ph_ok, lim_hi, lim_lo, cm_hi, cm_lo and fb (the divided clock).
.subckt tias_analog ref_in out_p out_n b0 b1 b2 fallback preset pump_en pfd_en
+ trim0 trim1 trim2 trim3 ph_ok lim_hi lim_lo cm_hi cm_lo fb vdd vss
* bias: 20 uA into each block's ibias, the rppd ladder's taps (its vicp tap, vicp_lad, no longer
* feeds the pump)
xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp_lad vwl vwh thh_p thh_n thl_p thl_n vps vns vdd vss bias
* the pump's reference: a ratio of vdd set by the band code (Icp scaled by band)
xicp vicp b0 b1 b2 vdd vss icpsel
* reference path
xref ref_in ref vdd vss refbuf
xpfd ref fb fbs pfd_en up upb dn dnb ph_ok vdd vss pfd
* differential pump with its window and tuning-limit comparators; up sources into vn
xpump up upb dn dnb vp vn trim0 trim1 trim2 trim3 pump_en fallback cm_up cm_dn ib_pump vicp vdd vss pump
xcmw vp vn up dn cm_up cm_dn cm_hi cm_lo diffmode ib_cmw vwl vwh vdd vss cmwin
xlim vp vn lim_hi lim_lo ib_lim thh_p thh_n thl_p thl_n vdd vss tunelim
* the filter's preset level in fallback (vpf): the ladder's thl_n tap, 0.3375 vdd (vd = 0.40 V)
xflt vp vn preset fallback vps vns thl_n vdd vss filter
* differential mode enables the control buffer and the window: the inverse of fallback
xmode diffmode fallback vdd vss sg13g2_inv_1
* oscillator: vp drives the varactors directly, ctlbuf makes the centre tap follow vn
xctl vn ct diffmode ib_ctl vdd vss ctlbuf
xvco tank_p tank_n ct ib_vco vdd vss vco
xcoil tank_p tank_n ct vss coil
xvar tank_p tank_n vp vdd vss varactor
xbank tank_p tank_n b0 b1 b2 vdd vss bank
* feedback divider and output buffer, both AC-coupled from the tank inside their cells
xd2 tank_p tank_n d2p d2n ib_div2 vdd vss div2
* fbs: div15's short copy of fb, to the PFD's lock sampler only
xd15 d2p d2n fb fbs vdd vss div15
xob tank_p tank_n out_p out_n ib_out vdd vss outbuf
* wire estimates between blocks (before layout): control pair from pump to filter,
* varactors, buffer and comparators, about 300 um each; tank taps to div2 and outbuf
cwvp vp vss 20f $ wire estimate
cwvn vn vss 20f $ wire estimate
cwref ref vss 5f $ wire estimate
cwfb fb vss 5f $ wire estimate
cwfbs fbs vss 5f $ wire estimate: beside fb's route
cwup up vss 3f $ wire estimate
cwdn dn vss 3f $ wire estimate
cwupb upb vss 3f $ wire estimate
cwdnb dnb vss 3f $ wire estimate
* the logic's pins on ref (its clock) and fb: in the logic as the flow builds it, each port
* drives one clock-tree root buffer (sg13g2_buf_8, 8.6 fF) through the logic's own input route
* (extracted: 20.0 fF on ref_clk, 4.2 fF on fb); the buffers' outputs are the trees', not here
xlgr lgr ref vdd vss sg13g2_buf_8
clgr ref vss 20f $ the logic's input route to its clock root (flow extraction), with its pin
xlgf lgf fb vdd vss sg13g2_buf_8
clgf fb vss 4.2f $ the logic's input route to fb's clock root (flow extraction), with its pin
.ends tias_analog
