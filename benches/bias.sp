bias bench: output currents, ladder taps, power, compliance and start-up
* cells: bias
* Run: tools/devsim benches/bias.sp --corner tt|slow|fast --dir /tmp/NAME/bias_tt
* Four copies of the bias cell, each with its own supply:
*  xb1  static: vdd = {vdd}, every output into an NMOS diode (W/L = 2/1 um, as the receiving
*       blocks present); currents, taps, ladder current and power from its operating point.
*  xb2  vdd ramped from 0 V to {vdd} in 10 us, all nodes starting at 0 V.
*  xb3  vdd stepped from 0 V to {vdd} in 1 ns, all nodes starting at 0 V.
*  xb4  vdd = {vdd} from the start, core held in its zero-current state (pb = vdd, nb = st = 0)
*       for the initial operating point, then released.
*  xb5  static, ib_vco held at a swept voltage (compliance), the others into diodes.
* startup_ok = 1 when ib_vco of xb2, xb3 and xb4 each reaches > 90 % of its final value
* within 20 us of the start of the ramp (xb2) or of the release (xb3, xb4).

.option noinit

* ---- xb1: static ----
vdd1 vdd1 0 dc {vdd}
xb1 p1vco p1ctl p1pump p1cmw p1lim p1div2 p1out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd1 0 bias
va1 p1vco l1vco 0
va2 p1ctl l1ctl 0
va3 p1pump l1pump 0
va4 p1cmw l1cmw 0
va5 p1lim l1lim 0
va6 p1div2 l1div2 0
va7 p1out l1out 0
xl11 l1vco l1vco 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl12 l1ctl l1ctl 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl13 l1pump l1pump 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl14 l1cmw l1cmw 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl15 l1lim l1lim 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl16 l1div2 l1div2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl17 l1out l1out 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ---- xb2: 10 us ramp from 0 ----
vdd2 vdd2 0 pwl(0 0 10u {vdd})
xb2 p2vco p2ctl p2pump p2cmw p2lim p2div2 p2out t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 vdd2 0 bias
va2vco p2vco l2vco 0
xl21 l2vco l2vco 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl22 p2ctl p2ctl 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl23 p2pump p2pump 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl24 p2cmw p2cmw 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl25 p2lim p2lim 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl26 p2div2 p2div2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl27 p2out p2out 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ---- xb3: 1 ns step from 0 ----
vdd3 vdd3 0 pwl(0 0 1n {vdd})
xb3 p3vco p3ctl p3pump p3cmw p3lim p3div2 p3out t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 vdd3 0 bias
va3vco p3vco l3vco 0
xl31 l3vco l3vco 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl32 p3ctl p3ctl 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl33 p3pump p3pump 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl34 p3cmw p3cmw 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl35 p3lim p3lim 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl36 p3div2 p3div2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl37 p3out p3out 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ---- xb4: zero-current state at the start ----
vdd4 vdd4 0 dc {vdd}
xb4 p4vco p4ctl p4pump p4cmw p4lim p4div2 p4out t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 t4_9 vdd4 0 bias
va4vco p4vco l4vco 0
xl41 l4vco l4vco 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl42 p4ctl p4ctl 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl43 p4pump p4pump 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl44 p4cmw p4cmw 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl45 p4lim p4lim 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl46 p4div2 p4div2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl47 p4out p4out 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ic v(xb4.pb)={vdd} v(xb4.nb)=0 v(xb4.st)=0

* ---- xb5: compliance of ib_vco ----
vdd5 vdd5 0 dc {vdd}
xb5 p5vco p5ctl p5pump p5cmw p5lim p5div2 p5out t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t5_7 t5_8 t5_9 vdd5 0 bias
vport p5vco 0 dc 0.5
xl52 p5ctl p5ctl 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl53 p5pump p5pump 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl54 p5cmw p5cmw 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl55 p5lim p5lim 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl56 p5div2 p5div2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl57 p5out p5out 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set noaskquit
save all @n.xb1.xrl1.nr1[ibody]
op
let vd = v(vdd1)
let i1 = i(va1)*1e6
let i2 = i(va2)*1e6
let i3 = i(va3)*1e6
let i4 = i(va4)*1e6
let i5 = i(va5)*1e6
let i6 = i(va6)*1e6
let i7 = i(va7)*1e6
echo "ib_vco_ua = $&i1"
echo "ib_ctl_ua = $&i2"
echo "ib_pump_ua = $&i3"
echo "ib_cmw_ua = $&i4"
echo "ib_lim_ua = $&i5"
echo "ib_div2_ua = $&i6"
echo "ib_out_ua = $&i7"
let imin = min(min(min(i1,i2),min(i3,i4)),min(min(i5,i6),i7))
let imax = max(max(max(i1,i2),max(i3,i4)),max(max(i5,i6),i7))
echo "ib_min_ua = $&imin"
echo "ib_max_ua = $&imax"
let port = v(p1vco)
echo "ib_port_v = $&port"
let x = v(vicp)
echo "vicp_v = $&x"
let x = v(vwl)
echo "vwl_v = $&x"
let x = v(vwh)
echo "vwh_v = $&x"
let x = v(thh_p)
echo "thh_p_v = $&x"
let x = v(thh_n)
echo "thh_n_v = $&x"
let x = v(thl_p)
echo "thl_p_v = $&x"
let x = v(thl_n)
echo "thl_n_v = $&x"
let x = v(vps)
echo "vps_v = $&x"
let x = v(vns)
echo "vns_v = $&x"
let x = v(thh_p) - v(thh_n)
echo "thr_high_v = $&x"
let x = v(thl_p) - v(thl_n)
echo "thr_low_v = $&x"
let x = v(vwh) - v(vwl)
echo "window_v = $&x"
let x = v(vicp)/vd
echo "vicp_ratio = $&x"
let x = abs(@n.xb1.xrl1.nr1[ibody])*1e6
echo "ladder_ua = $&x"
let x = -i(vdd1)*1e6
echo "bias_supply_ua = $&x"
let x = -i(vdd1)*vd*1e6
echo "bias_power_uw = $&x"
let x = v(xb1.st)
echo "startup_node_v = $&x"
let x = v(xb1.nb)
echo "core_nb_v = $&x"
let x = v(xb1.pb)
echo "core_pb_v = $&x"
let i1ref = i1
set i1refv = "$&i1"

* compliance: ib_vco against its port voltage, reference at 0.5 V
dc vport 0 $&vd 0.01
let ip = i(vport)*1e6
let iref = ip[50]
let ok = abs(ip - iref) lt 0.05*iref
let n = length(ip)
let k = 50
let vhi = 0.5
while k < n
  if ok[k] > 0.5
    let vhi = v(p5vco)[k]
  else
    break
  end
  let k = k + 1
end
let k = 50
let vlo = 0.5
while k >= 0
  if ok[k] > 0.5
    let vlo = v(p5vco)[k]
  else
    break
  end
  let k = k - 1
end
echo "ib_at_0v5_ua = $&iref"
echo "compliance_high_v = $&vhi"
echo "compliance_low_v = $&vlo"
let x = ip[70]/iref
echo "ib_at_0v7_rel = $&x"
let x = ip[40]/iref
echo "ib_at_0v4_rel = $&x"

* start-up
tran 20n 30u
let f2 = i(va2vco)
let f3 = i(va3vco)
let f4 = i(va4vco)
let n = length(f2)
let fin2 = f2[n-1]
let fin3 = f3[n-1]
let fin4 = f4[n-1]
meas tran t2 when i(va2vco)=$&fin2*0.9 rise=1
meas tran t3 when i(va3vco)=$&fin3*0.9 rise=1
meas tran t4 when i(va4vco)=$&fin4*0.9 rise=1
let x = fin2*1e6
echo "startup_ramp_final_ua = $&x"
let x = fin4*1e6
echo "startup_zero_final_ua = $&x"
let ok2 = (t2 lt 20e-6) * (abs(fin2*1e6 - $i1refv) lt 0.02*$i1refv)
let ok3 = (t3 lt 20e-6) * (abs(fin3*1e6 - $i1refv) lt 0.02*$i1refv)
let ok4 = (t4 lt 20e-6) * (abs(fin4*1e6 - $i1refv) lt 0.02*$i1refv)
let x = t2*1e6
echo "startup_ramp_t90_us = $&x"
let x = t3*1e9
echo "startup_step_t90_ns = $&x"
let x = t4*1e9
echo "startup_zero_t90_ns = $&x"
let sok = ok2*ok3*ok4
echo "startup_ok = $&sok"
.endc
.end
