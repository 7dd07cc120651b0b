tunelim: trip points of lim_hi and lim_lo in vd, with hysteresis (dev bench)
* cells: tunelim
* Differential mode: vp = vcm + vd/2, vn = vcm - vd/2 at vcm 0.48/0.50/0.52; fallback: vn = 0,
* vp = vd. vd ramps up then down (slow triangle, 1 mV/us) and the trip points are found.
* Ladder taps x vdd/1.2 through 10 kohm. trip_*_err: the asserting edge (lim_hi rising with vd,
* lim_lo rising as vd falls) against the threshold; hyst_*: the releasing edge's distance.
vdd vdd 0 dc {vdd}
iib vdd ibias dc 20u
* output capacitance of the bias block's PMOS mirror and its wire
cib ibias 0 50f
vcm cm 0 dc 0.5
vfb fb 0 dc 0
vvd dd 0 dc 0 pwl(0 0 500u 0.8 1000u 0)
ep vp 0 vol = 'v(fb) > 0.5 ? v(dd) : v(cm) + v(dd)/2'
en vn 0 vol = 'v(fb) > 0.5 ? 0 : v(cm) - v(dd)/2'
vhp hps 0 dc {0.805*vdd/1.2}
vhn hns 0 dc {0.195*vdd/1.2}
vlp lps 0 dc {0.595*vdd/1.2}
vln lns 0 dc {0.405*vdd/1.2}
r1 hps thh_p 10k
r2 hns thh_n 10k
r3 lps thl_p 10k
r4 lns thl_n 10k
x1 vp vn lim_hi lim_lo ibias thh_p thh_n thl_p thl_n vdd 0 tunelim
c1 lim_hi 0 10f
c2 lim_lo 0 10f
.option method=trap
.control
set noaskquit
let thh = 0.61
let thl = 0.19
let a = 0
let b = 0
let c = 0
let d = 0
let e = 0
let vs = 0
let worst = 0
foreach mode 0.48 0.50 0.52 fb
  if $mode eq fb
    alter vfb dc = 1.2
  else
    alter vcm dc = $mode
  end
  tran 0.2u 1000u
  let vs = v(vdd)[0]
  meas tran hu when v(lim_hi)=0.6 rise=1
  meas tran hd when v(lim_hi)=0.6 fall=1
  meas tran lu when v(lim_lo)=0.6 fall=1
  meas tran ld when v(lim_lo)=0.6 rise=1
  let a = (hu/500u*0.8 - thh*vs/1.2)*1e3
  let b = (2*0.8 - hd/500u*0.8 - thh*vs/1.2)*1e3
  let c = (lu/500u*0.8 - thl*vs/1.2)*1e3
  let d = (2*0.8 - ld/500u*0.8 - thl*vs/1.2)*1e3
  echo "mode $mode: lim_hi rises at vd err $&a mV, falls at err $&b mV; lim_lo falls at err $&c mV, rises at err $&d mV"
  let e = a - b
  echo "hyst_hi_mv_$mode = $&e"
  let e = c - d
  echo "hyst_lo_mv_$mode = $&e"
  echo "trip_hi_err_mv_$mode = $&a"
  if abs(a) > abs(worst)
    let worst = a
  end
  echo "trip_lo_err_mv_$mode = $&d"
  if abs(d) > abs(worst)
    let worst = d
  end
end
echo "trip_err_worst_mv = $&worst"
op
let iq = -i(vdd)*1e6
echo "i_vdd_ua = $&iq"
.endc
.end
