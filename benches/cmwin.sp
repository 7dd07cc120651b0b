cmwin: sensed against true vcm, window trip points and the outputs' polarity
* cells: cmwin
* vp = vcm + vd/2, vn = vcm - vd/2 (vcm 0.46, 0.50, 0.54 V x vdd/1.2); vwh/vwl ladder stand-ins 0.52/0.48 x vdd/1.2 through 10 kohm
* (ladder tap impedance); up held high so cm_up/cm_dn show the decisions; 10 fF loads.
* cmwin_polarity_ok = 1 when, at every vd, cm_dn alone fires at vcm 0.54, cm_up alone at 0.46 and
* neither at 0.50 (x vdd/1.2); fires: above 0.8 vdd, quiet: under 0.2 vdd; any other level is 0.
vdd vdd 0 dc {vdd}
iib vdd ibias dc 20u
* output capacitance of the bias block's PMOS mirror and its wire
cib ibias 0 50f
vcm cm 0 dc 0.5
vvd dd 0 dc 0.4
ep vp 0 vol = 'v(cm) + v(dd)/2'
en vn 0 vol = 'v(cm) - v(dd)/2'
vwhs vwhs 0 dc {0.52*vdd/1.2}
vwls vwls 0 dc {0.48*vdd/1.2}
rwh vwhs vwh 10k
rwl vwls vwl 10k
ven en 0 dc {vdd}
vup up 0 dc {vdd}
vdn dn 0 dc 0
x1 vp vn up dn cm_up cm_dn cm_hi cm_lo en ibias vwl vwh vdd 0 cmwin
c1 cm_up 0 10f
c2 cm_dn 0 10f
c3 cm_hi 0 10f
c4 cm_lo 0 10f
.control
set noaskquit
let vdl = vector(5)
let vdl[0] = 0.12
let vdl[1] = 0.19
let vdl[2] = 0.40
let vdl[3] = 0.61
let vdl[4] = 0.66
let vcl = vector(3)
let vcl[0] = 0.46
let vcl[1] = 0.50
let vcl[2] = 0.54
let errmax = 0
let serrmax = 0
let vnorm = 1
let errs = 0
let k = 0
let j = 0
let a = 0
let b = 0
let c = 0
let d = 0
let e = 0
let f = 0
let g = 0
let ok = 1
let pol = 1
let fhi = 0
let flo = 0
* sensed against true vcm (sensed minus the mean of the two sensed references, which
* should equal vcm less the window's centre, 0.50 V x vdd/1.2)
op
let vnorm = v(vdd)/1.2
while k < 5
  let j = 0
  while j < 3
    let a = vdl[k]
    let b = vcl[j]*vnorm
    alter vvd dc = a
    alter vcm dc = b
    op
    let c = (v(x1.vs) - (v(x1.vh) + v(x1.vl))/2 - (b - 0.5*vnorm))*1e3
    let d = v(cm_hi)
    let e = v(cm_lo)
    let f = v(cm_dn)
    let g = v(cm_up)
    echo "vd $&a vcm $&b sense_err_mv $&c cm_hi $&d cm_lo $&e cm_dn $&f cm_up $&g"
* polarity: above the window only cm_dn, below it only cm_up, inside it neither
    let fhi = 0.8*v(vdd)
    let flo = 0.2*v(vdd)
    if j = 0
      if f > flo or g < fhi
        let pol = 0
        echo "cmwin: vd $&a vcm $&b (below the window): cm_dn $&f cm_up $&g, want cm_up alone"
      end
    end
    if j = 1
      if f > flo or g > flo
        let pol = 0
        echo "cmwin: vd $&a vcm $&b (inside the window): cm_dn $&f cm_up $&g, want neither"
      end
    end
    if j = 2
      if f < fhi or g > flo
        let pol = 0
        echo "cmwin: vd $&a vcm $&b (above the window): cm_dn $&f cm_up $&g, want cm_dn alone"
      end
    end
    if abs(c) > serrmax
      let serrmax = abs(c)
    end
    let j = j + 1
  end
  let k = k + 1
end
* trip points: sweep vcm at each vd; the window references scale with vdd (ladder)
op
let vnorm = v(vdd)/1.2
let k = 0
while k < 5
  let a = vdl[k]
  alter vvd dc = a
  dc vcm 0.40 0.60 0.0005
  let thi = 0
  let tlo = 0
  meas dc thi when v(cm_hi)=0.6 rise=1
  meas dc tlo when v(cm_lo)=0.6 fall=1
* a trip that the sweep did not find voids the figure
  if thi <= 0.40 or tlo <= 0.40
    let ok = 0
    echo "cmwin: vd $&a: a trip point is missing (thi $&thi tlo $&tlo)"
  end
  let c = (thi - 0.52*vnorm)*1e3
  let d = (tlo - 0.48*vnorm)*1e3
  echo "vd $&a trip_hi_err_mv $&c trip_lo_err_mv $&d"
  if abs(c) > errmax
    let errmax = abs(c)
  end
  if abs(d) > errmax
    let errmax = abs(d)
  end
  let k = k + 1
end
echo "sense_err_max_mv = $&serrmax"
echo "cmwin_polarity_ok = $&pol"
if ok > 0
  echo "trip_err_max_mv = $&errmax"
end
op
let iq = -i(vdd)*1e6
echo "i_vdd_ua = $&iq"
.endc
.end
