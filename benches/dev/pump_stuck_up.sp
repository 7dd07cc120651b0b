pump_stuck_up: the pump with up held high (the oscillator stopped, review S1), vn's highest level
* cells: pump cmwin filter bias
* The PFD's up held high and dn low (static levels, as when fb has stopped); the pump, window and
* filter from the search preset (vp 0.70, vn 0.30 V) for 1200 ns. Prints vn_max_v (the highest vn),
* vn_lp_max_v (vn through an ideal 63 MHz low-pass: the level the centre tap follows through ctlbuf),
* vn_mean_early_v (vn's mean over 200 to 400 ns, while the ceiling still toggles), vn_mean_v (its mean
* over the last 400 ns, the held level), vn_end_v, vp_end_v, vcm_end_v and vcref_v (the ceiling's
* reference).
vdd vdd 0 dc {vdd}
xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias
xdv1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u
xdv2 ib_ctl ib_ctl 0 0 sg13_lv_nmos w=2u l=1u
xdv3 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u
xdv4 ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u
xdv5 ib_lim ib_lim 0 0 sg13_lv_nmos w=2u l=1u
vup up 0 dc {vdd}
vupb upb 0 dc 0
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
ven pump_en 0 dc {vdd}
vfb fallback 0 dc 0
vdm diffmode 0 dc {vdd}
vpr preset 0 dc 0
xpump up upb dn dnb vp vn trim0 trim1 trim2 trim3 pump_en fallback cm_up cm_dn ib_pump vicp vdd 0 pump
xcmw vp vn up dn cm_up cm_dn cm_hi cm_lo diffmode ib_cmw vwl vwh vdd 0 cmwin
xflt vp vn preset fallback vps vns thl_n vdd 0 filter
* varactor and ctlbuf input loads (stand-ins)
cldp vp 0 0.44p
cldn vn 0 0.06p
* probe: vn through an ideal 63 MHz low-pass (ctlbuf's closed-loop bandwidth at slow), no load on vn
evb vnb 0 vn 0 1
rlp vnb vnlp 1k
clp vnlp 0 2.5p
.ic v(vp)=0.7 v(vn)=0.3
.options method=trap
.control
set noaskquit
tran 1n 1200n 0 1n
meas tran vn_max max v(vn)
meas tran vn_lp_max max v(vnlp)
meas tran vn_mean_early avg v(vn) from=200n to=400n
meas tran vn_mean avg v(vn) from=800n to=1200n
meas tran vcref find v(xpump.vcref) at=1200n
meas tran vn_end find v(vn) at=1200n
meas tran vp_end find v(vp) at=1200n
let vcm = (v(vp) + v(vn))/2
meas tran vcm_end find vcm at=1200n
echo "vn_max_v = $&vn_max"
echo "vn_lp_max_v = $&vn_lp_max"
echo "vn_mean_early_v = $&vn_mean_early"
echo "vn_mean_v = $&vn_mean"
echo "vcref_v = $&vcref"
echo "vn_end_v = $&vn_end"
echo "vp_end_v = $&vp_end"
echo "vcm_end_v = $&vcm_end"
.endc
.end
