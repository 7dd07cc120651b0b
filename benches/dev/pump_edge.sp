pump_edge: Tias pump, charge a pulse of each path alone (dev bench)
* cells: pump filter
* Ideal 50-ohm drivers with 40 ps edges; up alone, then dn alone, each at 0.4 and 1.4 ns
* pulse width, 200 MHz, into the real filter at vp 0.70, vn 0.30. The charge a pulse into
* each node, split by width into current x width (slope) and edge charge (intercept), shows
* which device's switching makes the in-lock mismatch.
.param trimcode=8
.param wup=0.4n
.param wdn=0.4n
.param upon=1
.param dnon=1
vdd vdd 0 dc {vdd}
iib vdd ibias dc 20u
vicps vicps 0 dc {0.2*vdd}
ricp vicps vicp 10k
ven en 0 dc {vdd}
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
vup upx 0 dc 0 pulse(0 {vdd*upon} 1n 40p 40p {wup-40p} 5n)
vupb upbx 0 dc {vdd} pulse({vdd} {vdd*(1-upon)} 1n 40p 40p {wup-40p} 5n)
vdn dnx 0 dc 0 pulse(0 {vdd*dnon} 1n 40p 40p {wdn-40p} 5n)
vdnb dnbx 0 dc {vdd} pulse({vdd} {vdd*(1-dnon)} 1n 40p 40p {wdn-40p} 5n)
rup upx up 50
rupb upbx upb 50
rdn dnx dn 50
rdnb dnbx dnb 50
xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibias vicp vdd 0 pump
vap vpp vp dc 0
van vnp vn dc 0
xf vp vn 0 0 vps vns 0 vdd 0 filter
vvps vps 0 dc 0.7
vvns vns 0 dc 0.3
cldp vp 0 0.44p
cldn vn 0 0.06p
.option method=trap
.ic v(vp)=0.7 v(vn)=0.3 v(xf.c1p)=0.7 v(xf.c1n)=0.3
.control
set noaskquit
save i(vap) i(van)
let res = vector(8)
let j = 0
let m = 0
while m < 2
  let k = 0
  while k < 2
    if m eq 0
      alterparam upon = 1
      alterparam dnon = 0
    else
      alterparam upon = 0
      alterparam dnon = 1
    end
    if k eq 0
      alterparam wup = 0.4n
      alterparam wdn = 0.4n
    else
      alterparam wup = 1.4n
      alterparam wdn = 1.4n
    end
    reset
    tran 5p 40n 0 5p
    let ivp = i(vap)
    let ivn = i(van)
    meas tran qvp integ ivp from=14n to=39n
    meas tran qvn integ ivn from=14n to=39n
    let res[j] = qvp/5*1e15
    let res[j+1] = qvn/5*1e15
    let a = res[j]
    let b = res[j+1]
    echo "path $&m width $&k q_vp $&a q_vn $&b"
    destroy
    let j = j + 2
    let k = k + 1
  end
  let m = m + 1
end
* per path: current (uA) from the slope, edge charge (fC) from the intercept at zero width
let iupn = (res[2]-res[0])
let iupp = (res[3]-res[1])
let idnp = (res[6]-res[4])
let idnn = (res[7]-res[5])
let eupn = res[0] - iupn*0.4
let eupp = res[1] - iupp*0.4
let ednp = res[4] - idnp*0.4
let ednn = res[5] - idnn*0.4
echo "up: i_vp_ua = $&iupn i_vn_ua = $&iupp edge_vp_fc = $&eupn edge_vn_fc = $&eupp"
echo "dn: i_vp_ua = $&idnp i_vn_ua = $&idnn edge_vp_fc = $&ednp edge_vn_fc = $&ednn"
let q04 = (res[4]-res[5]) - (res[1]-res[0])
echo "q_diff_04_fc = $&q04"
.endc
.end
