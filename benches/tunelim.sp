tunelim: trip points of lim_hi and lim_lo in vd against the ladder's taps, with hysteresis
* cells: tunelim
* Differential mode: vp = vcm + vd/2, vn = vcm - vd/2 at vcm 0.48/0.50/0.52 V x vdd/1.2 (the window's
* span); fallback: vn = 0, vp = vd. vd ramps 0 to 0.8 V and back (1.6 mV/us) and the trip points are
* found. Taps at the bias ladder's ratios of vdd through 10 kohm (a tap's impedance). trip_*_err: the
* asserting edge (lim_hi rising with vd, lim_lo rising as vd falls) against the taps' difference
* (100/240 and 44/240 of vdd); hyst_*: the releasing edge's distance from it.
vdd vdd 0 dc {vdd}
iib vdd ibias dc 20u
* output capacitance of the bias block's PMOS mirror and its wire
cib ibias 0 50f
vcm cm 0 dc 0.5
vfb fb 0 dc 0
vvd dd 0 dc 0 pwl(0 0 500u 0.8 1000u 0)
ep vp 0 vol = 'v(fb) > 0.5 ? v(dd) : v(cm) + v(dd)/2'
en vn 0 vol = 'v(fb) > 0.5 ? 0 : v(cm) - v(dd)/2'
vhp hps 0 dc {150/240*vdd}
vhn hns 0 dc {50/240*vdd}
vlp lps 0 dc {116/240*vdd}
vln lns 0 dc {72/240*vdd}
r1 hps thh_p 10k
r2 hns thh_n 10k
r3 lps thl_p 10k
r4 lns thl_n 10k
x1 vp vn lim_hi lim_lo ibias thh_p thh_n thl_p thl_n vdd 0 tunelim
* the logic's input on each flag
c1 lim_hi 0 10f
c2 lim_lo 0 10f
.option method=trap reltol=1e-4
.control
set noaskquit
* every vector is made before the first analysis, in the constants' plot, so the loop sees it
let vs = 0
let thh = 0
let thl = 0
let hu = 0
let hd = 0
let lu = 0
let ld = 0
let ok = 1
let worst = 0
let hmin = 1e3
let hmax = 0
let a = 0
let b = 0
let c = 0
let d = 0
let e = 0
let m = 0
let tend = 0
op
let vs = v(vdd)
let thh = 100/240*vs
let thl = 44/240*vs
* modes 0, 1, 2: vcm 0.48, 0.50, 0.52 V x vdd/1.2; mode 3: fallback
while m < 4
  if m < 3
    let e = (0.48 + 0.02*m)*vs/1.2
    alter vcm dc = e
    set mode = vcm050
    if m < 1
      set mode = vcm048
    end
    if m > 1
      set mode = vcm052
    end
  else
    alter vfb dc = 1.2
    set mode = fallback
  end
  tran 0.2u 1000u
* a run that stops short (the comparators' trips have stopped the kit's models at "timestep too
* small") is run again with a shorter longest step; still short, its edges are missing
  let tend = time[length(time) - 1]
  if tend < 999u
    echo "tunelim: $mode: the run stopped at $&tend s; again with 20 ns steps at most"
    tran 0.2u 1000u 0 20n
    let tend = time[length(time) - 1]
  end
  if tend < 999u
    echo "tunelim: $mode: the run stopped at $&tend s; again with 5 ns steps at most"
    tran 0.2u 1000u 0 5n
  end
  let hu = 0
  let hd = 0
  let lu = 0
  let ld = 0
  meas tran hu when v(lim_hi)=0.6 rise=1
  meas tran hd when v(lim_hi)=0.6 fall=1
  meas tran lu when v(lim_lo)=0.6 fall=1
  meas tran ld when v(lim_lo)=0.6 rise=1
* each edge on its own ramp, or the mode's figures are void
  if hu <= 0 or hu >= 500u or hd <= 500u or lu <= 0 or lu >= 500u or ld <= 500u
    let ok = 0
    echo "tunelim: $mode: an edge is missing (hu $&hu hd $&hd lu $&lu ld $&ld)"
  end
  let a = (hu/500u*0.8 - thh)*1e3
  let b = (2*0.8 - hd/500u*0.8 - thh)*1e3
  let c = (lu/500u*0.8 - thl)*1e3
  let d = (2*0.8 - ld/500u*0.8 - thl)*1e3
  echo "$mode: lim_hi rises at vd err $&a mV, falls at err $&b mV; lim_lo falls at err $&c mV, rises at err $&d mV"
  let e = a - b
  echo "hyst_hi_mv_$mode = $&e"
  if e < hmin
    let hmin = e
  end
  if e > hmax
    let hmax = e
  end
  let e = c - d
  echo "hyst_lo_mv_$mode = $&e"
  if e < hmin
    let hmin = e
  end
  if e > hmax
    let hmax = e
  end
  echo "trip_hi_err_mv_$mode = $&a"
  echo "trip_lo_err_mv_$mode = $&d"
  if abs(a) > worst
    let worst = abs(a)
  end
  if abs(d) > worst
    let worst = abs(d)
  end
  let m = m + 1
end
if ok > 0
  echo "trip_err_max_mv = $&worst"
  echo "hyst_min_mv = $&hmin"
  echo "hyst_max_mv = $&hmax"
end
op
let iq = -i(vdd)*1e6
echo "i_vdd_ua = $&iq"
.endc
.end
