filter: preset and fallback switches (dev bench)
* cells: filter
* Start at vp = 1.0, vn = 0 (all caps); preset high 0..8 us ties vp to vps, vn to vns (ladder
* stand-ins 0.70/0.30 x vdd/1.2 through 20 kohm); then fallback high 10..18 us holds vn at vss
* against the pump's worst sourcing current (80 + 16 uA).
vdd vdd 0 dc {vdd}
vpr preset 0 pwl(0 0 0.1u 0 0.15u {vdd} 8u {vdd} 8.05u 0)
vfb fallback 0 pwl(0 0 10u 0 10.05u {vdd})
vps0 vps0 0 dc {0.70*vdd/1.2}
vns0 vns0 0 dc {0.30*vdd/1.2}
rps vps0 vps 20k
rns vns0 vns 20k
ipmp vdd vn pwl(0 0 12u 0 12.01u 96u)
x1 vp vn preset fallback vps vns 0 filter
.ic v(vp)=1.0 v(vn)=0 v(x1.c1p)=1.0 v(x1.c1n)=0
.option method=trap
.control
set noaskquit
tran 10n 18u uic
meas tran vp8 find v(vp) at=8u
meas tran vn8 find v(vn) at=8u
meas tran vn18 find v(vn) at=18u
let ep = (vp8 - 0.70*v(vdd)[0]/1.2)*1e3
let en = (vn8 - 0.30*v(vdd)[0]/1.2)*1e3
let ef = vn18*1e3
echo "preset_err_vp_mv = $&ep"
echo "preset_err_vn_mv = $&en"
echo "fallback_vn_mv = $&ef"
.endc
.end
