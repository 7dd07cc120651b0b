pump_trim: Tias pump trim code against the up/dn balance (DC)
* cells: pump
* vp 0.70, vn 0.30 held by sources through ammeters. For each trim code 0..15: the up total
* (P into vn + N from vp, each with its switch held on) against the dn total at the same point;
* prints the up/dn mismatch at each code, trim_mm_8_pct (code 8, nominal), trim_lo_pct and
* trim_hi_pct (codes 0 and 15 relative to code 8), trim_step_pct (mean step) and
* trim_monotonic (1 when every step raises the up total).
.param trimcode=8
vdd vdd 0 dc {vdd}
iib vdd ibias dc 20u
vicps vicps 0 dc {0.2*vdd}
ricp vicps vicp 10k
ven en 0 dc {vdd}
vt0 trim0 0 dc {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 dc {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 dc {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 dc {vdd*floor(trimcode/8)}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
vup up 0 dc {vdd}
vupb upb 0 dc 0
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibias vicp vdd 0 pump
vap vpp vp dc 0
van vnp vn dc 0
vvp vp 0 dc 0.70
vvn vn 0 dc 0.30
.control
set noaskquit
let upt = vector(16)
let dnt = 0
let vv = 0
let k = 0
let u = 0
let mm = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
* dn total once (trim acts on the up PMOS source only)
op
let vv = v(vdd)
alter vup dc = 0
alter vupb dc = $&vv
alter vdn dc = $&vv
alter vdnb dc = 0
op
let dnt = (-i(van) + i(vap))*1e6
echo "i_dn_total_ua = $&dnt"
alter vup dc = $&vv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&vv
let k = 0
while k < 16
  let b0 = vv*(k - 2*floor(k/2))
  let b1 = vv*(floor(k/2) - 2*floor(k/4))
  let b2 = vv*(floor(k/4) - 2*floor(k/8))
  let b3 = vv*floor(k/8)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  op
  let upt[k] = (i(van) - i(vap))*1e6
  let u = upt[k]
  let mm = 100*(u - dnt)/dnt
  echo "code $&k up_total_ua $&u mismatch_pct $&mm"
  let k = k + 1
end
let mm8 = 100*(upt[8]-dnt)/dnt
let lo = 100*(upt[0]-upt[8])/upt[8]
let hi = 100*(upt[15]-upt[8])/upt[8]
let st = 100*(upt[15]-upt[0])/15/upt[8]
let mono = 1
let k = 1
while k < 16
  if upt[k] le upt[k-1]
    let mono = 0
  end
  let k = k + 1
end
echo "trim_mm_8_pct = $&mm8"
echo "trim_lo_pct = $&lo"
echo "trim_hi_pct = $&hi"
echo "trim_step_pct = $&st"
echo "trim_monotonic = $&mono"
.endc
.end
