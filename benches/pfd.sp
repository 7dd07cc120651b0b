pfd bench: the PFD driven by the real refbuf and div15, into the real pump
* cells: pfd pump icpsel refbuf div15
* ref: refbuf from a 50 ohm source (0.6 V pp sine, 200 MHz, delayed by refsh); fb and fbs:
* div15 fed as div2 drives it (3 GHz, vdd - 0.25 V +- 0.25 V a side, 660 ohm a side; the
* pair can be frozen at a peak from time tfz on, a stopped oscillator). ref and fb carry the
* level's loads (route estimates and the logic's pins). The outputs drive the real pump (enabled, trim 8, outputs held at vp 0.70 V, vn 0.30 V by
* sources that also measure its charge) with the window's gates (4 fF) on up and dn.
* One transient a case. A first run (probe) gives the phase phi0 at the PFD's pins; each case
* then moves ref by phi0 - e (refbuf's delay does not depend on its start), so that the pins
* see the phase error e: 0, +-25, +-150, +-600, +1500 ps (fb lagging = positive; at +1500 ps
* fb is high at ref + W, the window that a level-reading sampler opens). The measured cycle is
* the PFD's second after en rises (ref's edge near 12 ns). At zero error div15's input is frozen
* after the measured cycle, inside fb's high time where fbs is high too (stop_hi: the case-0
* run itself, frozen after its last reading) and, in one more run, inside fb's low time
* (stop_lo). Figures:
*   width_diff_zero_ps: up width - dn width - phase at the pins, case 0 (and _abs_: magnitude);
*   offset_ps_<case>: up width - dn width - phase at each case (the PFD's static offset);
*   overlap_ps: in-lock overlap of up and dn (later rise to earlier fall), case 0;
*   ph_ok_<case>: ph_ok just before the ref edge that ends the measured cycle;
*   ph_ok_stop_hi, ph_ok_stop_lo: ph_ok three reference cycles after the freeze, with the
*     levels fb and fbs stopped at (stop_fb_*, stop_fbs_*): what the lock detector must catch;
*   fbs_high_ps: fbs's high time, sampler_skew_ps: sck's rise less fck's inside the PFD
*     (fbs must rise first: the sampler's AND gate then rises with fb), case 0;
*   gain_small_ua, gain_large_ua: charge into vn a cycle over phase, from +-25 and +-150 ps;
*   dz_gain_ratio: their ratio (1 = no dead zone);
*   plus edge times, skews, input capacitance, current and the quiet state with en low.
* Run: tools/devsim benches/pfd.sp --corner tt|slow|fast --dir /tmp/NAME/pfd_tt

.param refsh=1.848n
.param tper=5n

vdd vdd 0 dc {vdd}
* separate supply for the PFD, to measure its own current
vpfd vddp 0 dc {vdd}
vss vss 0 dc 0

* ref: 0.6 V pp sine from 50 ohm into the reference buffer (own supply)
vsm sm 0 sin(0 0.3 {1/tper} {refsh})
rsm sm inm 50
vdr vddr 0 dc {vdd}
xrb inm refd vddr vss refbuf
* ammeter into the PFD's ref pin
vmr refd ref dc 0
* fb: div15 (own supply) from a 3 GHz pair with div2's load resistance; the pair's phase
* stops growing at tfz (a stimulus, outside the blocks)
.param tfz=1
bdp dp 0 v = {vdd-0.25} + 0.25*sin(2*pi*{15/tper}*min(time, {tfz}))
bdn dm 0 v = {vdd-0.25} - 0.25*sin(2*pi*{15/tper}*min(time, {tfz}))
rdp dp d2p 660
rdn dm d2n 660
vd15 vdd15 0 dc {vdd}
xd15 d2p d2n fbd fbs vdd15 vss div15
vmf fbd fb dc 0
* loads as the level puts them: the routes between the blocks (5 fF each) and the logic's pins
* on ref and fb (a clock-tree root buffer's input and the logic's input route), beside the
* ammeters so that these measure the PFD's pins alone
cwref refd 0 5f
xlgr lgr refd vdd vss sg13g2_buf_8
clgr refd 0 20f
cwfb fbd 0 5f
xlgf lgf fbd vdd vss sg13g2_buf_8
clgf fbd 0 4.2f
cwfbs fbs 0 5f

* en: low until 3 ns (PFD held off), then high through a kit buffer
ven ens 0 pwl(0 0 3n 0 3.05n {vdd})
xben en ens vdd vss sg13g2_buf_1

xpfd ref fb fbs en up upb dn dnb ph_ok vddp vss pfd

* next stage: the real pump, biased as in the loop (20 uA into ibias, vicp from icpsel at band
* code 3, the 6.0 GHz band's), trim code 8, enabled, differential mode; the window's gates on up and dn
iib vdd ibias dc 20u
xicp vicp icb0 icb1 0 vdd vss icpsel
vicb0 icb0 0 dc {vdd}
vicb1 icb1 0 dc {vdd}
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

* gmin stepping is slow on this deck (at tt it fails); source stepping finds the same operating point
.options method=trap gminsteps=0
* the probe: ref's and fb's first edges after 10 ns
.tran 5p 15n 0 10p

.control
set noaskquit
* every vector that lives across runs is made before the first run
let phi0 = 0
let errs = vector(8)
let errs[0] = 0
let errs[1] = 25
let errs[2] = -25
let errs[3] = 150
let errs[4] = -150
let errs[5] = 600
let errs[6] = -600
let errs[7] = 1500
* the largest step of each case's transient: 5 ps where the charge a cycle gives the gain
* (+-25, +-150 ps), else 10 ps
let fine = vector(8)
let fine[0] = 0
let fine[1] = 1
let fine[2] = 1
let fine[3] = 1
let fine[4] = 1
let fine[5] = 0
let fine[6] = 0
let fine[7] = 0
let qs = vector(8)
let tf0 = 0
let tr0 = 0
let tn = 0
let tz = 0
let tst = 0
let tin = 5e-9 / 15
let soff = vector(2)
let soff[0] = 0.5e-9
let soff[1] = -1.1e-9
let k = 0
* probe: the phase at the pins with ref's start at 1.848 ns; fb's edge (which ref's start does
* not move) also sets the freezes' times
run
let half = 0.5 * v(vdd)[0]
meas tran t_r when v(ref)=$&half rise=1 td=10n
let tfs = t_r - 2.5n
meas tran t_f when v(fb)=$&half rise=1 td=$&tfs
let phi0 = t_f - t_r
let tf0 = t_f
let x = phi0 * 1e12
echo "phase_probe_ps = $&x"
* stopped oscillator after lock: zero error, div15's input frozen at the peak of its sine
* (one every 1/6 GHz) nearest 0.5 ns after the next fb edge (states 100 and 010, 2 ns: fb and
* fbs high) or 1.1 ns before it (state 001, 1 ns: fb low), for a latency from div15's input
* to fb of 0.2 to 1.0 ns; ph_ok, fb and fbs read three reference cycles later. The later
* freeze (hi) comes after every reading of case 0, so case 0's run carries it.
let tn = tf0 + 5e-9
let tst = tf0 + 3 * 5e-9 + 5.3e-9
set names = ( 0 p25 m25 p150 m150 p600 m600 p1500 )
foreach nm $names
  let rs = 1.848e-9 + phi0 - errs[k]*1e-12
  alterparam refsh = $&rs
  if k = 0
    let tz = tn + soff[0]
    let tz = (floor(2 * tz / tin) + 0.5) * tin / 2
    alterparam tfz = $&tz
  end
  if k = 1
    alterparam tfz = 1
  end
  reset
  if k = 0
    tran 5p $&tst 0 10p
  else
    if fine[k] = 1
      tran 2p 19n 0 5p
    else
      tran 5p 19n 0 10p
    end
  end
  let half = 0.5 * v(vdd)[0]
  let lo = 0.2 * v(vdd)[0]
  let hi = 0.8 * v(vdd)[0]
  meas tran t_r when v(ref)=$&half rise=1 td=10n
  let tfs = t_r - 2.5n
  meas tran t_f when v(fb)=$&half rise=1 td=$&tfs
  let phase = t_f - t_r
  let phps = phase * 1e12
  echo "phase_in_ps_$nm = $&phps"
  let t0 = t_r
  if t_f lt t_r
    let t0 = t_f
  end
  let tw = t0 - 0.2n
  meas tran upw trig v(up) val=$&half rise=1 td=$&tw targ v(up) val=$&half fall=1 td=$&tw
  meas tran dnw trig v(dn) val=$&half rise=1 td=$&tw targ v(dn) val=$&half fall=1 td=$&tw
  let upps = upw * 1e12
  let dnps = dnw * 1e12
  echo "up_width_ps_$nm = $&upps"
  echo "dn_width_ps_$nm = $&dnps"
  let wdk = upps - dnps - phps
  echo "offset_ps_$nm = $&wdk"
  * ph_ok where the logic reads it: just before the next ref edge
  let tok = t_r + 4.9n
  meas tran okv find v(ph_ok) at=$&tok
  let okbit = okv gt half
  echo "ph_ok_$nm = $&okbit"
  * charge into vn over the cycle that holds the pulses
  let tq1 = t0 - 1n
  let tq2 = t0 + 4n
  meas tran qvn integ i(vvn) from=$&tq1 to=$&tq2
  let qs[k] = qvn
  if k = 0
    let tr0 = t_r
    * the sampler's short copy: its high time at div15's pin, its edge inside the PFD
    meas tran fbsw trig v(fbs) val=$&half rise=1 td=$&tfs targ v(fbs) val=$&half fall=1 td=$&tfs
    let a = fbsw * 1e12
    echo "fbs_high_ps = $&a"
    meas tran t_fck when v(xpfd.fck)=$&half rise=1 td=$&tfs
    meas tran t_sck when v(xpfd.sck)=$&half rise=1 td=$&tfs
    let a = (t_sck - t_fck) * 1e12
    echo "sampler_skew_ps = $&a"
    let wd = upps - dnps - phps
    echo "width_diff_zero_ps = $&wd"
    let wd = abs(wd)
    echo "width_diff_zero_abs_ps = $&wd"
    echo "up_width_lock_ps = $&upps"
    echo "dn_width_lock_ps = $&dnps"
    * overlap: from the later rising edge of up and dn to the earlier falling one
    meas tran t_upr when v(up)=$&half rise=1 td=$&tw
    meas tran t_dnr when v(dn)=$&half rise=1 td=$&tw
    meas tran t_upf when v(up)=$&half fall=1 td=$&tw
    meas tran t_dnf when v(dn)=$&half fall=1 td=$&tw
    let t_on = t_upr
    if t_dnr gt t_upr
      let t_on = t_dnr
    end
    let t_off = t_upf
    if t_dnf lt t_upf
      let t_off = t_dnf
    end
    let ovlps = (t_off - t_on) * 1e12
    echo "overlap_ps = $&ovlps"
    let d1 = (t_upr - t_r) * 1e12
    let d2 = (t_dnr - t_f) * 1e12
    echo "ref_to_up_ps = $&d1"
    echo "fb_to_dn_ps = $&d2"
    * input edges at the pins, 20 to 80 %
    meas tran rr trig v(ref) val=$&lo rise=1 td=10n targ v(ref) val=$&hi rise=1 td=10n
    meas tran rf trig v(fb) val=$&lo rise=1 td=$&tfs targ v(fb) val=$&hi rise=1 td=$&tfs
    let a = rr * 1e12
    let b = rf * 1e12
    echo "ref_rise_ps = $&a"
    echo "fb_rise_ps = $&b"
    * output edges, 20 to 80 %
    meas tran upr trig v(up) val=$&lo rise=1 td=$&tw targ v(up) val=$&hi rise=1 td=$&tw
    meas tran upf trig v(up) val=$&hi fall=1 td=$&tw targ v(up) val=$&lo fall=1 td=$&tw
    let a = upr * 1e12
    let b = upf * 1e12
    echo "up_rise_ps = $&a"
    echo "up_fall_ps = $&b"
    meas tran ipfd avg i(vpfd) from=10n to=15n
    let pfd_ua = -ipfd * 1e6
    echo "pfd_current_ua = $&pfd_ua"
    * skew of the complementary outputs
    meas tran skew_up trig v(up) val=$&half rise=1 td=$&tw targ v(upb) val=$&half fall=1 td=$&tw
    meas tran skew_dn trig v(dn) val=$&half rise=1 td=$&tw targ v(dnb) val=$&half fall=1 td=$&tw
    meas tran skew_upf trig v(up) val=$&half fall=1 td=$&tw targ v(upb) val=$&half rise=1 td=$&tw
    meas tran skew_dnf trig v(dn) val=$&half fall=1 td=$&tw targ v(dnb) val=$&half rise=1 td=$&tw
    let sku = skew_up * 1e12
    let skd = skew_dn * 1e12
    let skuf = skew_upf * 1e12
    let skdf = skew_dnf * 1e12
    echo "skew_up_upb_rise_ps = $&sku"
    echo "skew_dn_dnb_rise_ps = $&skd"
    echo "skew_up_upb_fall_ps = $&skuf"
    echo "skew_dn_dnb_fall_ps = $&skdf"
    * input capacitance: charge into the pin over its rising edge / vdd
    let tc1 = t_r - 0.15n
    let tc2 = t_r + 0.25n
    meas tran qref integ i(vmr) from=$&tc1 to=$&tc2
    let tc1 = t_f - 0.15n
    let tc2 = t_f + 0.25n
    meas tran qfb integ i(vmf) from=$&tc1 to=$&tc2
    let cref = qref / v(vdd)[0] * 1e15
    let cfb = qfb / v(vdd)[0] * 1e15
    echo "cin_ref_ff = $&cref"
    echo "cin_fb_ff = $&cfb"
    * en low: up, dn and ph_ok must stay low before 3 ns
    meas tran upmax_off max v(up) from=0.1n to=2.9n
    meas tran dnmax_off max v(dn) from=0.1n to=2.9n
    meas tran okmax_off max v(ph_ok) from=0.1n to=2.9n
    let offok = (upmax_off lt half) * (dnmax_off lt half) * (okmax_off lt half)
    echo "en_low_quiet = $&offok"
    * the stopped oscillator, fb high (frozen after the readings above)
    let tok = tr0 + 3 * 5e-9 + 4.9e-9
    meas tran okv find v(ph_ok) at=$&tok
    meas tran fbv find v(fb) at=$&tok
    meas tran fbsv find v(fbs) at=$&tok
    let okbit = okv gt half
    let fbbit = fbv gt half
    let fbsbit = fbsv gt half
    echo "ph_ok_stop_hi = $&okbit"
    echo "stop_fb_hi = $&fbbit"
    echo "stop_fbs_hi = $&fbsbit"
  end
  let k = k + 1
end
* the stopped oscillator, fb low
let rs = 1.848e-9 + phi0
alterparam refsh = $&rs
let tz = tn + soff[1]
let tz = (floor(2 * tz / tin) + 0.5) * tin / 2
alterparam tfz = $&tz
reset
tran 5p $&tst 0 10p
let half = 0.5 * v(vdd)[0]
let tok = tr0 + 3 * 5e-9 + 4.9e-9
meas tran okv find v(ph_ok) at=$&tok
meas tran fbv find v(fb) at=$&tok
meas tran fbsv find v(fbs) at=$&tok
let okbit = okv gt half
let fbbit = fbv gt half
let fbsbit = fbsv gt half
echo "ph_ok_stop_lo = $&okbit"
echo "stop_fb_lo = $&fbbit"
echo "stop_fbs_lo = $&fbsbit"
* gain: charge into vn a cycle over phase error (the pump's up sources into vn)
let gs = (qs[1] - qs[2]) / 50e-12 * 1e6
let gl = (qs[3] - qs[4]) / 300e-12 * 1e6
let gr = gs / gl
let q0 = qs[0] * 1e15
echo "charge_zero_fc = $&q0"
echo "gain_small_ua = $&gs"
echo "gain_large_ua = $&gl"
echo "dz_gain_ratio = $&gr"
quit
.endc
.end
