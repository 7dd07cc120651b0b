ctlbuf bench: centre-tap buffer with the oscillator group as its load (design decision D1)
* cells: ctlbuf vco coil varactor bank bias filter
* The buffer drives the coil's centre tap; its load is the oscillator core at its DC
* operating point (the tail's 4 mA through the pair and coil into ct, the vco's ct
* decoupling, the tank). The control nodes vp and vn carry the filter cell as the Tias level
* wires it (preset and fallback low through kit buffers) and the level's wire estimates; each
* is set by a bench source through 1 Mohm in the pump's place (its outputs are current sources).
* Figures: ct_err_max_mv (max |ct - vn| over vn 0.15..0.46 V, .dc), loop_gain_db (DC loop
* gain, lowest of vn = 0.15, 0.30, 0.46 V), ugbw_mhz and pm_deg (the buffer loop's
* unity-gain frequency and phase margin, lowest of the three), off_ct_mv (ct with en low).
* The loop gain comes from the closed-loop response H = ct/g1 of the unity-gain
* follower (g1: the input pair's gate, behind the cell's input low-pass):
* ct = A (g1 - ct) gives A = H / (1 - H), with every load in place.
vdd vdd 0 dc {vdd}
xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias
vnsrc vn_s 0 dc 0.30 ac 1
rns vn_s vn 1meg
vpsrc vp_s 0 dc 0.70
rps vp_s vp 1meg
xflt vp vn preset fallback vps vns thl_n vdd 0 filter
cwvp vp 0 20f
cwvn vn 0 20f
vpre prel 0 dc 0
xbpre preset prel vdd 0 sg13g2_buf_1
vfbk fbkl 0 dc 0
xbfbk fallback fbkl vdd 0 sg13g2_buf_1
ven en 0 dc {vdd}
vb0 b0 0 dc {vdd}
vb1 b1 0 dc {vdd}
vb2 b2 0 dc 0
xctl vn ct en ib_ctl vdd 0 ctlbuf
xvco tank_p tank_n ct ib_vco vdd 0 vco
xcoil tank_p tank_n ct 0 coil
xvar tank_p tank_n vp vdd 0 varactor
xbank tank_p tank_n b0 b1 b2 vdd 0 bank
.control
dc vnsrc 0.15 0.46 0.005
let e = abs(v(ct) - v(vn))
let em = vecmax(e) * 1000
echo "ct_err_max_mv = $&em"
alter vnsrc dc = 0.15
ac dec 20 1 10g
let h = v(ct) / v(xctl.g1)
let a = h / (1 - h)
let adb = db(a)
let aph = 180 / pi * cph(a)
let g0 = adb[0]
meas ac ugbw when adb=0 fall=1
meas ac phu find aph at=ugbw
let pm = 180 + phu
let uu = ugbw / 1e6
echo "note: vn = 0.15 V: loop gain $&g0 dB, ugbw $&uu MHz, pm $&pm deg"
alter vnsrc dc = 0.30
ac dec 20 1 10g
let h = v(ct) / v(xctl.g1)
let a = h / (1 - h)
let adb = db(a)
let aph = 180 / pi * cph(a)
let g0 = adb[0]
meas ac ugbw when adb=0 fall=1
meas ac phu find aph at=ugbw
let pm = 180 + phu
let uu = ugbw / 1e6
echo "note: vn = 0.30 V: loop gain $&g0 dB, ugbw $&uu MHz, pm $&pm deg"
alter vnsrc dc = 0.46
ac dec 20 1 10g
let h = v(ct) / v(xctl.g1)
let a = h / (1 - h)
let adb = db(a)
let aph = 180 / pi * cph(a)
let g0 = adb[0]
meas ac ugbw when adb=0 fall=1
meas ac phu find aph at=ugbw
let pm = 180 + phu
let uu = ugbw / 1e6
echo "note: vn = 0.46 V: loop gain $&g0 dB, ugbw $&uu MHz, pm $&pm deg"
let gg = vector(3)
let gu = vector(3)
let gp = vector(3)
let gg[0] = ac1.g0
let gg[1] = ac2.g0
let gg[2] = ac3.g0
let gu[0] = ac1.uu
let gu[1] = ac2.uu
let gu[2] = ac3.uu
let gp[0] = ac1.pm
let gp[1] = ac2.pm
let gp[2] = ac3.pm
let gmin = vecmin(gg)
let umin = vecmin(gu)
let pmin = vecmin(gp)
echo "loop_gain_db = $&gmin"
echo "ugbw_mhz = $&umin"
echo "pm_deg = $&pmin"
alter vnsrc dc = 0.30
alter ven dc = 0
op
let off = v(ct) * 1000
echo "off_ct_mv = $&off"
.endc
.end
