pump_dev: Tias pump into the real filter (dev bench)
* cells: pump filter
* DC: each pump current with its switch held on, at vn = 0.15/0.30/0.46 V and vp = 0.94/0.70/0.40 V
* (paired as vd = 0.79, 0.40, -0.06 V); mismatch of the up total (P into vn + N from vp) against the
* dn total (P into vp + N from vn); then a transient of 20 cycles of 200 MHz with 400 ps
* overlapping up/dn pulses (in lock) into the filter at the preset point vp = 0.70, vn = 0.30.
.param trimcode=8
vdd vdd 0 dc {vdd}
* 20 uA from the bias block (a PMOS mirror from vdd in the real chip)
iib vdd ibias dc 20u
* vicp ladder tap stand-in: 0.2 vdd through 10 kohm
vicps vicps 0 dc {0.2*vdd}
ricp vicps vicp 10k
ven en 0 dc {vdd}
vt0 trim0 0 dc {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 dc {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 dc {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 dc {vdd*floor(trimcode/8)}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
* PFD stand-in: 50 ohm drivers, 40 ps edges; up and dn high together for 400 ps every 5 ns
vup upx 0 dc 0 pulse(0 {vdd} 1n 40p 40p 360p 5n)
vupb upbx 0 dc {vdd} pulse({vdd} 0 1n 40p 40p 360p 5n)
vdn dnx 0 dc 0 pulse(0 {vdd} 1n 40p 40p 360p 5n)
vdnb dnbx 0 dc {vdd} pulse({vdd} 0 1n 40p 40p 360p 5n)
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibias vicp vdd 0 pump
* ammeters pump -> node
vap vpp vp dc 0
van vnp vn dc 0
* DC forcing sources (removed for the transient by setting their series switch-resistor huge)
* vp is forced to vfp - vn, so one sweep of vn walks vd at constant vcm = vfp/2
vfp vpx 0 dc 1.0
efp vpf vpx vnf 0 -1
vfn vnf 0 dc 0.30
rfp vpf vp {rf}
rfn vnf vn {rf}
.param rf=1m
* filter and the other loads: varactors behind R_ct (0.4 pF), ctlbuf input (20 fF), cmwin and
* tunelim inputs (20 fF each)
xf vp vn 0 0 vps vns 0 vdd 0 filter
vvps vps 0 dc 0.7
vvns vns 0 dc 0.3
cldp vp 0 0.44p
cldn vn 0 0.06p
.option method=trap
* start of the transient at the search preset point (vp 0.70, vn 0.30)
.ic v(vp)=0.7 v(vn)=0.3 v(xf.c1p)=0.7 v(xf.c1n)=0.3
.control
set noaskquit
let vnl = vector(3)
let vpl = vector(3)
let vnl[0] = 0.15
let vnl[1] = 0.30
let vnl[2] = 0.46
let vpl[0] = 0.94
let vpl[1] = 0.70
let vpl[2] = 0.40
let iuvn = vector(3)
let iuvp = vector(3)
let idvn = vector(3)
let idvp = vector(3)
let iq = vector(3)
let vcml = vector(3)
let vcml[0] = 0.48
let vcml[1] = 0.50
let vcml[2] = 0.52
let vx = 0
let vlo = 0
let vhi = 0
let mmu = 0
let mmx = 0
let mmn = 0
let mmc = 0
let vc = 0
let m = 0
let k = 0
while k < 3
  alter vfn dc = vnl[k]
  let vx = vpl[k] + vnl[k]
  alter vfp dc = vx
  alter vup dc = 1.2
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = 1.2
  op
  let iuvn[k] = i(van)*1e6
  let iuvp[k] = -i(vap)*1e6
  let iq[k] = -i(vdd)*1e6
  alter vup dc = 0
  alter vupb dc = 1.2
  alter vdn dc = 1.2
  alter vdnb dc = 0
  op
  let idvn[k] = -i(van)*1e6
  let idvp[k] = i(vap)*1e6
  let k = k + 1
end
alter vdn dc = 0
alter vdnb dc = 1.2
op
let iidle = -i(vdd)*1e6
echo "i_idle_ua = $&iidle"
let k = 0
while k < 3
  let a = vnl[k]
  let b = vpl[k]
  echo "point vn = $&a vp = $&b"
  let a = iuvn[k]
  let b = idvn[k]
  let c = iuvp[k]
  let d = idvp[k]
  let q = iq[k]
  echo "i_up_vn_ua = $&a"
  echo "i_dn_vn_ua = $&b"
  echo "i_up_vp_ua = $&c"
  echo "i_dn_vp_ua = $&d"
  echo "i_vdd_up_on_ua = $&q"
  let k = k + 1
end
* mismatch: up total against dn total at the paired points and over all nine pairings
let mmp = 0
let mma = 0
let k = 0
while k < 3
  let j = 0
  while j < 3
    let upt = iuvn[k] + iuvp[j]
    let dnt = idvn[k] + idvp[j]
    let mm = 200*(upt-dnt)/(upt+dnt)
    if k eq j
      echo "mismatch_at_vn_$&k = $&mm"
      if abs(mm) > abs(mmp)
        let mmp = mm
      end
    end
    if abs(mm) > abs(mma)
      let mma = mm
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "mismatch_compliance_pct = $&mmp"
echo "mismatch_all_pct = $&mma"
* usable range: vd 0.12 .. 0.66 V at vcm 0.48, 0.50, 0.52 V: sweep vn, vp = 2 vcm - vn
let mmu = 0
let m = 0
while m < 3
  setplot const
  let vx = 2*vcml[m]
  let vlo = vcml[m] - 0.33
  let vhi = vcml[m] - 0.06
  alter vfp dc = vx
  alter vup dc = 1.2
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = 1.2
  dc vfn $&vlo $&vhi 0.01
  let upt = i(van) - i(vap)
  set pl1 = $curplot
  alter vup dc = 0
  alter vupb dc = 1.2
  alter vdn dc = 1.2
  alter vdnb dc = 0
  dc vfn $&vlo $&vhi 0.01
  let dnt = -i(van) + i(vap)
  let mmv = 200*({$pl1}.upt - dnt)/({$pl1}.upt + dnt)
  set pl2 = $curplot
  print v(vp)-v(vn) {$pl1}.upt*1e6 dnt*1e6 mmv
  setplot const
  let mmx = maximum({$pl2}.mmv)
  let mmn = minimum({$pl2}.mmv)
  let mmc = {$pl2}.mmv[13]
  let vc = vcml[m]
  echo "mismatch at vcm $&vc: max $&mmx min $&mmn at vd 0.40: $&mmc"
  if abs(mmx) > abs(mmu)
    let mmu = mmx
  end
  if abs(mmn) > abs(mmu)
    let mmu = mmn
  end
  destroy $pl1 $pl2
  let m = m + 1
end
echo "mismatch_pct = $&mmu"
* ---- output capacitance of the idle pump (switches off) at the preset point, 10 MHz
alter vup dc = 0
alter vupb dc = 1.2
alter vdn dc = 0
alter vdnb dc = 1.2
alter vfn dc = 0.3
alter vfp dc = 1.0
alter vfp ac = 1
ac lin 1 10meg 10meg
let cvp = abs(imag(i(vap)))/(2*3.14159265*1e7)*1e15
echo "c_out_vp_ff = $&cvp"
alter vfp ac = 0
alter vfn ac = 1
ac lin 1 10meg 10meg
let cvn = abs(imag(i(van)))/(2*3.14159265*1e7)*1e15
echo "c_out_vn_ff = $&cvn"
alter vfn ac = 0
* ---- transient in lock
alter rfp r = 1e12
alter rfn r = 1e12
alter vup pulse = [ 0 1.2 1n 40p 40p 360p 5n ]
alter vupb pulse = [ 1.2 0 1n 40p 40p 360p 5n ]
alter vdn pulse = [ 0 1.2 1n 40p 40p 360p 5n ]
alter vdnb pulse = [ 1.2 0 1n 40p 40p 360p 5n ]
tran 5p 101n
let ivp = i(vap)
let ivn = i(van)
meas tran qvp integ ivp from=51n to=101n
meas tran qvn integ ivn from=51n to=101n
let qvp_fc = qvp/10*1e15
let qvn_fc = qvn/10*1e15
let qdiff_fc = qvp_fc - qvn_fc
let qcm_fc = (qvp_fc + qvn_fc)/2
echo "q_vp_per_cycle_fc = $&qvp_fc"
echo "q_vn_per_cycle_fc = $&qvn_fc"
echo "net_charge_diff_fc = $&qdiff_fc"
echo "net_charge_cm_fc = $&qcm_fc"
let vd = v(vp) - v(vn)
meas tran vdmax max vd from=51n to=101n
meas tran vdmin min vd from=51n to=101n
meas tran vd1 find vd at=51n
meas tran vd2 find vd at=101n
let rip = (vdmax - vdmin)*1e3
let drift = (vd2 - vd1)*1e3/10
echo "vd_ripple_mv = $&rip"
echo "vd_drift_per_cycle_mv = $&drift"
meas tran qpk max ivp from=96n to=101n
meas tran iavg avg i(vdd) from=51n to=101n
let ia = -iavg*1e6
echo "i_vdd_avg_lock_ua = $&ia"
wrdata tr.txt v(vp) v(vn) i(vap) i(van) v(xp.vbp) v(xp.nbn)
.endc
.end
