pfd load bench: the pfd bench with the drawn pump's input capacitance on the PFD's outputs
* cells: pfd pump refbuf div15
* As benches/pfd.sp (real refbuf and div15, the schematic pump, the window's gates), plus cpin
* on each of up, upb, dn and dnb: the drawn pump's pulse inputs (32 to 35 fF in its
* extraction). Cases: phase error 0, +150, -150 ps (fb lagging = positive). Prints the
* in-lock swing (up and dn peaks, upb and dnb troughs), the four outputs' edges (20 to 80 %),
* up against dn and upb against dnb, the width difference and the offsets.
* Run: tools/devsim benches/dev/pfd_load.sp --corner tt|slow|fast --dir DIR

.param refsh=1.848n
.param tper=5n
.param cpin=35f

vdd vdd 0 dc {vdd}
vpfd vddp 0 dc {vdd}
vss vss 0 dc 0

vsm sm 0 sin(0 0.3 {1/tper} {refsh})
rsm sm inm 50
vdr vddr 0 dc {vdd}
xrb inm refd vddr vss refbuf
vmr refd ref dc 0
vdp dp 0 sin({vdd-0.25} 0.25 {15/tper} 0 0 0)
vdn dm 0 sin({vdd-0.25} 0.25 {15/tper} 0 0 180)
rdp dp d2p 660
rdn dm d2n 660
vd15 vdd15 0 dc {vdd}
xd15 d2p d2n fbd fbs vdd15 vss div15
vmf fbd fb dc 0

ven ens 0 pwl(0 0 3n 0 3.05n {vdd})
xben en ens vdd vss sg13g2_buf_1

xpfd ref fb fbs en up upb dn dnb ph_ok vddp vss pfd

iib vdd ibias dc 20u
vicps vicp 0 dc {0.2*vdd}
vpen pen 0 dc {vdd}
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
vvp vp 0 dc 0.7
vvn vn 0 dc 0.3
xpump up upb dn dnb vp vn trim0 trim1 trim2 trim3 pen vss cm_up cm_dn ibias vicp vdd vss pump
cup up 0 4f
cdn dn 0 4f
cok ph_ok 0 2f
* the drawn pump's pulse inputs
clu up 0 {cpin}
club upb 0 {cpin}
cld dn 0 {cpin}
cldb dnb 0 {cpin}

.options method=trap
.tran 2p 24n 0 5p

.control
set noaskquit
let phi0 = 0
let errs = vector(3)
let errs[0] = 0
let errs[1] = 150
let errs[2] = -150
let k = 0
run
let half = 0.5 * v(vdd)[0]
meas tran t_r when v(ref)=$&half rise=1 td=15n
let tfs = t_r - 2.5n
meas tran t_f when v(fb)=$&half rise=1 td=$&tfs
let phi0 = t_f - t_r
set names = ( 0 p150 m150 )
foreach nm $names
  let rs = 1.848e-9 + phi0 - errs[k]*1e-12
  alterparam refsh = $&rs
  reset
  run
  let half = 0.5 * v(vdd)[0]
  let lo = 0.2 * v(vdd)[0]
  let hi = 0.8 * v(vdd)[0]
  meas tran t_r when v(ref)=$&half rise=1 td=15n
  let tfs = t_r - 2.5n
  meas tran t_f when v(fb)=$&half rise=1 td=$&tfs
  let phps = (t_f - t_r) * 1e12
  let t0 = t_r
  if t_f lt t_r
    let t0 = t_f
  end
  let tw = t0 - 0.2n
  let te = t0 + 1.2n
  meas tran upw trig v(up) val=$&half rise=1 td=$&tw targ v(up) val=$&half fall=1 td=$&tw
  meas tran dnw trig v(dn) val=$&half rise=1 td=$&tw targ v(dn) val=$&half fall=1 td=$&tw
  let off = (upw - dnw) * 1e12 - phps
  echo "offset_ps_$nm = $&off"
  meas tran upmax max v(up) from=$&tw to=$&te
  meas tran dnmax max v(dn) from=$&tw to=$&te
  meas tran ubmin min v(upb) from=$&tw to=$&te
  meas tran dbmin min v(dnb) from=$&tw to=$&te
  echo "up_peak_v_$nm = $&upmax"
  echo "dn_peak_v_$nm = $&dnmax"
  echo "upb_trough_v_$nm = $&ubmin"
  echo "dnb_trough_v_$nm = $&dbmin"
  let tok = t_r + 4.9n
  meas tran okv find v(ph_ok) at=$&tok
  let okbit = okv gt half
  echo "ph_ok_$nm = $&okbit"
  if k = 0
    let a = upw * 1e12
    let b = dnw * 1e12
    echo "up_width_ps = $&a"
    echo "dn_width_ps = $&b"
    meas tran rr trig v(ref) val=$&lo rise=1 td=15n targ v(ref) val=$&hi rise=1 td=15n
    meas tran rf trig v(fb) val=$&lo rise=1 td=$&tfs targ v(fb) val=$&hi rise=1 td=$&tfs
    let a = rr * 1e12
    let b = rf * 1e12
    echo "ref_rise_ps = $&a"
    echo "fb_rise_ps = $&b"
    meas tran t_upr when v(up)=$&half rise=1 td=$&tw
    meas tran t_dnr when v(dn)=$&half rise=1 td=$&tw
    meas tran t_upf when v(up)=$&half fall=1 td=$&tw
    meas tran t_dnf when v(dn)=$&half fall=1 td=$&tw
    let d1 = (t_upr - t_r) * 1e12
    let d2 = (t_dnr - t_f) * 1e12
    echo "ref_to_up_ps = $&d1"
    echo "fb_to_dn_ps = $&d2"
    let d1 = (t_upf - t_dnf) * 1e12
    echo "up_dn_end_skew_ps = $&d1"
    meas tran e1 trig v(up) val=$&lo rise=1 td=$&tw targ v(up) val=$&hi rise=1 td=$&tw
    meas tran e2 trig v(up) val=$&hi fall=1 td=$&tw targ v(up) val=$&lo fall=1 td=$&tw
    meas tran e3 trig v(dn) val=$&lo rise=1 td=$&tw targ v(dn) val=$&hi rise=1 td=$&tw
    meas tran e4 trig v(dn) val=$&hi fall=1 td=$&tw targ v(dn) val=$&lo fall=1 td=$&tw
    meas tran e5 trig v(upb) val=$&hi fall=1 td=$&tw targ v(upb) val=$&lo fall=1 td=$&tw
    meas tran e6 trig v(upb) val=$&lo rise=1 td=$&tw targ v(upb) val=$&hi rise=1 td=$&tw
    meas tran e7 trig v(dnb) val=$&hi fall=1 td=$&tw targ v(dnb) val=$&lo fall=1 td=$&tw
    meas tran e8 trig v(dnb) val=$&lo rise=1 td=$&tw targ v(dnb) val=$&hi rise=1 td=$&tw
    let a1 = e1 * 1e12
    let a2 = e2 * 1e12
    let a3 = e3 * 1e12
    let a4 = e4 * 1e12
    let a5 = e5 * 1e12
    let a6 = e6 * 1e12
    let a7 = e7 * 1e12
    let a8 = e8 * 1e12
    echo "up_rise_ps = $&a1"
    echo "up_fall_ps = $&a2"
    echo "dn_rise_ps = $&a3"
    echo "dn_fall_ps = $&a4"
    echo "upb_fall_ps = $&a5"
    echo "upb_rise_ps = $&a6"
    echo "dnb_fall_ps = $&a7"
    echo "dnb_rise_ps = $&a8"
    meas tran s1 trig v(up) val=$&half rise=1 td=$&tw targ v(upb) val=$&half fall=1 td=$&tw
    meas tran s2 trig v(dn) val=$&half rise=1 td=$&tw targ v(dnb) val=$&half fall=1 td=$&tw
    meas tran s3 trig v(up) val=$&half fall=1 td=$&tw targ v(upb) val=$&half rise=1 td=$&tw
    meas tran s4 trig v(dn) val=$&half fall=1 td=$&tw targ v(dnb) val=$&half rise=1 td=$&tw
    let a1 = s1 * 1e12
    let a2 = s2 * 1e12
    let a3 = s3 * 1e12
    let a4 = s4 * 1e12
    echo "skew_up_upb_rise_ps = $&a1"
    echo "skew_dn_dnb_rise_ps = $&a2"
    echo "skew_up_upb_fall_ps = $&a3"
    echo "skew_dn_dnb_fall_ps = $&a4"
    meas tran ipfd avg i(vpfd) from=10n to=15n
    let pfd_ua = -ipfd * 1e6
    echo "pfd_current_ua = $&pfd_ua"
  end
  let k = k + 1
end
quit
.endc
.end
