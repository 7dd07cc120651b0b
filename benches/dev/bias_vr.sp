bias V/R loop (ib_out's 14 uA part): loop gain broken at av's input from rv, and ib_out's parts
* cells: adcload
* Run: mkdir -p DIR; sed -e 's/^\.subckt bias /.subckt biasx /' -e 's/^xva va rv vt vt /xva va rvx vt vt /'
*   -e 's/^\.ends bias/lbrk rv rvx 1g\ncbrk rvx rva 1\nvbrk rva vss dc 0 ac 1\n.ends biasx/' cells/bias.spice
*   > DIR/biasx.spice; tools/devsim benches/dev/bias_vr.sp --corner tt|slow|fast [--temp T --vdd V] --dir DIR
* The bias cell as built, but for av's input device xva, whose gate (rvx) takes rv at DC through
* 1 GH and an AC source through 1 F: T = -v(rv) / v(rvx) is the loop gain; ib_out into an NMOS
* diode as the receiving block presents. For design only.
.include biasx.spice
vdd vdd 0 dc {vdd}
xb ibv ibc ibp ibw ibl ibd ibo vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 biasx
vao ibo lo 0
xlo lo lo 0 0 sg13_lv_nmos w=2u l=1u ng=1
* the other outputs into diodes
xl1 ibv ibv 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl2 ibc ibc 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl3 ibp ibp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl4 ibw ibw 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl5 ibl ibl 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl6 ibd ibd 0 0 sg13_lv_nmos w=2u l=1u ng=1
.control
op
let iout = i(vao) * 1e6
let ivr = abs(@n.xb.xvo.nsg13_lv_pmos[ids]) * 1e6
let icg = abs(@n.xb.xmo7.nsg13_lv_pmos[ids]) * 1e6
let off = (v(xb.rv) - v(vicp)) * 1000
let vg = v(xb.vg)
let vt = v(xb.vt)
echo "ib_out_ua = $&iout"
echo "vr_part_ua = $&ivr"
echo "cgm_part_ua = $&icg"
echo "av_offset_mv = $&off"
echo "vg_v = $&vg"
echo "vt_v = $&vt"
ac dec 20 1k 10g
let t = -v(xb.rv) / v(xb.rvx)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let t0 = tdb[0]
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
let pm = 180 + phu
let uu = ugf / 1e6
echo "loop_gain_db = $&t0"
echo "ugf_mhz = $&uu"
echo "pm_deg = $&pm"
.endc
.end
