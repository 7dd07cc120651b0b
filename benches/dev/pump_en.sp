pump_en: Tias pump power-up and power-down on en
* cells: pump
* vp and vn held at the search preset point (0.70 / 0.30 V) by sources through ammeters.
* en rises at 20 ns (40 ps edge through 50 ohm) and falls at 120 ns.
* Run 1: up = dn = 0 throughout: charge into vp and vn over the 50 ns after en rises
* (en_charge_vp_fc, en_charge_vn_fc; en_charge_fc the larger magnitude) and over 50 ns after
* en falls. Runs 2 and 3: up (then dn) held high throughout: time from en's rise until each
* output current stays within 5 % of its final value (t_settle_*_ns), and the current left
* 10 ns after en falls.
.param upon=0
.param dnon=0
vdd vdd 0 dc {vdd}
iib vdd ibias dc 20u
vicps vicps 0 dc {0.2*vdd}
ricp vicps vicp 10k
venx enx 0 dc 0 pulse(0 {vdd} 20n 40p 40p 100n 1u)
ren enx en 50
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
vup up 0 dc {vdd*upon}
vupb upb 0 dc {vdd*(1-upon)}
vdn dn 0 dc {vdd*dnon}
vdnb dnb 0 dc {vdd*(1-dnon)}
xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibias vicp vdd 0 pump
vap vpp vp dc 0
van vnp vn dc 0
* held through 10 ohm and 1 pF (a held node with no resistance made trap integration ring
* point to point in the ammeters' currents at the fast corner)
vvp vpq 0 dc 0.70
vvn vnq 0 dc 0.30
rvp vpq vp 10
rvn vnq vn 10
cvp vp 0 1p
cvn vn 0 1p
* gear: trap rang point to point in the held-on dn PMOS current at the fast corner (numerical,
* alternate samples 83 and 104 uA about a 92 uA mean)
.option method=gear
.control
set noaskquit
save i(vap) i(van) i(vdd)
* ---- run 1: up = dn = 0
tran 10p 180n 0 20p
meas tran qp integ i(vap) from=20n to=70n
meas tran qn integ i(van) from=20n to=70n
meas tran qpf integ i(vap) from=120n to=170n
meas tran qnf integ i(van) from=120n to=170n
meas tran ioff avg i(vdd) from=5n to=19n
meas tran ion avg i(vdd) from=100n to=119n
let a = qp*1e15
let b = qn*1e15
echo "en_charge_vp_fc = $&a"
echo "en_charge_vn_fc = $&b"
let m = abs(a)
if abs(b) > m
  let m = abs(b)
end
echo "en_charge_fc = $&m"
let a = qpf*1e15
let b = qnf*1e15
echo "en_fall_charge_vp_fc = $&a"
echo "en_fall_charge_vn_fc = $&b"
let a = -ioff*1e6
let b = -ion*1e6
echo "i_vdd_en_low_ua = $&a"
echo "i_vdd_idle_ua = $&b"
destroy
* ---- runs 2 and 3: up, then dn, held high
let r = 0
while r < 2
  if r eq 0
    alterparam upon = 1
    alterparam dnon = 0
  else
    alterparam upon = 0
    alterparam dnon = 1
  end
  reset
  tran 10p 180n 0 20p
  linearize
  let ivp = i(vap)
  let ivn = i(van)
  meas tran fvp avg ivp from=100n to=119n
  meas tran fvn avg ivn from=100n to=119n
  meas tran lvp find ivp at=130n
  meas tran lvn find ivn at=130n
  let bp = (abs(ivp - fvp) gt 0.05*abs(fvp)) * (time gt 20e-9) * (time lt 119e-9)
  let bn = (abs(ivn - fvn) gt 0.05*abs(fvn)) * (time gt 20e-9) * (time lt 119e-9)
  let tp = (maximum(bp*time) - 20e-9)*1e9
  let tn = (maximum(bn*time) - 20e-9)*1e9
  let a = fvp*1e6
  let b = fvn*1e6
  let c = lvp*1e6
  let d = lvn*1e6
  if r eq 0
    echo "i_up_vp_ua = $&a"
    echo "i_up_vn_ua = $&b"
    echo "t_settle_up_vp_ns = $&tp"
    echo "t_settle_up_vn_ns = $&tn"
    echo "i_up_after_off_vp_ua = $&c"
    echo "i_up_after_off_vn_ua = $&d"
  else
    echo "i_dn_vp_ua = $&a"
    echo "i_dn_vn_ua = $&b"
    echo "t_settle_dn_vp_ns = $&tp"
    echo "t_settle_dn_vn_ns = $&tn"
    echo "i_dn_after_off_vp_ua = $&c"
    echo "i_dn_after_off_vn_ua = $&d"
  end
  destroy
  let r = r + 1
end
.endc
.end
