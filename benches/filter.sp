filter bench: preset in both modes and the fallback hold from the real bias ladder; C1 of each node
* cells: filter bias
* The filter's taps come from the bias cell as the level wires them (vps, vns, and thl_n as
* vpf, the vd = 0.36 V level); the bias outputs go into NMOS diodes. preset and fallback
* come from the logic through kit buffers. Start: vp and C1p at 1.0 V, vn and C1n at 0 (x2's C1
* at its sources' levels).
*   0.1 to 8 us   preset, differential: vp to vps (0.68 V), vn to vns (0.32 V)
*   10 us         fallback on (vn to vss)
*   12 to 20 us   preset again, now in fallback: vp to the 0.36 V level, vn's preset switch off
*   22 to 26 us   preset off, the pump's worst source into vn (80 + 16 uA) against the hold
* Figures (mV unless named): preset_err_vp_mv, preset_err_vn_mv (at 8 us, against the taps);
* fb_preset_vp_v and fb_preset_err_mv (vp at 20 us, against the 0.36 V level, thl_n);
* fb_preset_vn_mv (vn at 20 us); fb_vns_drag_mv and fb_vicp_drag_mv (vns and the pump's
* reference tap vicp at 19.9 us against 9.9 us: what preset in fallback pulls from the
* ladder); fallback_hold_vn_mv (vn at 26 us with 96 uA into it); _abs_ figures are magnitudes.
* C1 of each node, from a second, idle instance (x2) whose vp and vn sit at the lock point (0.68
* and 0.32 V) on AC sources: the capacitance at 1 kHz (C1 + C2 + wires) less that at 1 GHz (C2
* and wires; R's 4.5 kohm hides C1 there): c1p_pf, c1n_pf, and c1_err_max_pct, the larger
* distance of the two from the design's 50 pF (the kit's MIM corners move it by 10 %).
* Run: tools/devsim benches/filter.sp --corner tt|slow|fast --dir /tmp/NAME/filter_tt
vdd vdd 0 dc {vdd}
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=1u ng=1
* logic: kit buffers from pwl levels
vprs prs 0 pwl(0 0 0.1u 0 0.15u {vdd} 8u {vdd} 8.05u 0 12u 0 12.05u {vdd} 20u {vdd} 20.05u 0)
vfbs fbs 0 pwl(0 0 10u 0 10.05u {vdd})
xbp preset prs vdd 0 sg13g2_buf_1
xbf fallback fbs vdd 0 sg13g2_buf_1
* the pump's worst source into vn in fallback (dn and the window), 22 us on
ipmp vdd vn pwl(0 0 22u 0 22.01u 96u)
x1 vp vn preset fallback vps vns thl_n vdd 0 filter
* the loads on the pair: the level's wire estimates
cwvp vp 0 20f
cwvn vn 0 20f
* C1 probe: x2 idle (preset and fallback low), its taps on sources at their levels
vcp2 vp2 0 dc 0.68 ac 1
vcn2 vn2 0 dc 0.32 ac 1
vps2 vps2 0 dc 0.68
vns2 vns2 0 dc 0.32
vpf2 vpf2 0 dc 0.36
x2 vp2 vn2 0 0 vps2 vns2 vpf2 vdd 0 filter
.ic v(vp)=1.0 v(vn)=0 v(x1.c1p)=1.0 v(x1.c1n)=0 v(x2.c1p)=0.68 v(x2.c1n)=0.32
.option method=trap
.control
set noaskquit
tran 10n 26u uic
meas tran vp8 find v(vp) at=8u
meas tran vn8 find v(vn) at=8u
meas tran vps8 find v(vps) at=8u
meas tran vns8 find v(vns) at=8u
meas tran vp20 find v(vp) at=20u
meas tran vn20 find v(vn) at=20u
meas tran thl20 find v(thl_n) at=20u
meas tran vns99 find v(vns) at=9.9u
meas tran vns199 find v(vns) at=19.9u
meas tran vicp99 find v(vicp) at=9.9u
meas tran vicp199 find v(vicp) at=19.9u
meas tran vn26 find v(vn) at=26u
let x = (vp8 - vps8)*1e3
echo "preset_err_vp_mv = $&x"
let x = (vn8 - vns8)*1e3
echo "preset_err_vn_mv = $&x"
echo "fb_preset_vp_v = $&vp20"
let x = (vp20 - thl20)*1e3
echo "fb_preset_err_mv = $&x"
let x = abs(x)
echo "fb_preset_err_abs_mv = $&x"
let x = vn20*1e3
echo "fb_preset_vn_mv = $&x"
let x = (vns199 - vns99)*1e3
echo "fb_vns_drag_mv = $&x"
let x = abs(x)
echo "fb_vns_drag_abs_mv = $&x"
let x = (vicp199 - vicp99)*1e3
echo "fb_vicp_drag_mv = $&x"
let x = vn26*1e3
echo "fallback_hold_vn_mv = $&x"
* C1 probe: node capacitance -imag(i)/w at 1 kHz less that at 1 GHz
ac dec 1 1k 1g
let np = length(frequency) - 1
let w = 2*pi*frequency
let cp = -imag(i(vcp2))/w
let cn = -imag(i(vcn2))/w
let c1p = (cp[0] - cp[np])*1e12
let c1n = (cn[0] - cn[np])*1e12
echo "c1p_pf = $&c1p"
echo "c1n_pf = $&c1n"
let ep = abs(c1p/50 - 1)*100
let en = abs(c1n/50 - 1)*100
let x = ep
if en > ep
  let x = en
end
echo "c1_err_max_pct = $&x"
.endc
.end
