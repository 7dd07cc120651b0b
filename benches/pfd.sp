pfd bench: in-lock pulses, gain and lock sampler at 200 MHz
* cells: pfd pump
* Tias architecture, sections 2 and 6; design review finding R2.
* ref and fb come from 50 ohm sources with 50 ps edges through two kit buffers
* each (as the reference receiver and the divider's output stage would drive
* them). The outputs drive the real pump (see below). One transient per phase
* error: 0, +150, -150, +600, -600 ps
* (fb lagging = ref leading = positive), 10 cycles each, en low for the first
* 3 ns. ph_ok is read just before the 10th ref rising edge (where the logic,
* clocked by ref, samples it); widths are measured in the 8th cycle.
* Run: tools/devsim benches/pfd.sp --corner tt|slow|fast --dir /tmp/pfd/run1

.param fbdel=0
.param tper=5n

vdd vdd 0 dc {vdd}
* separate supply for the PFD, to measure its own current
vpfd vddp 0 dc {vdd}
vss vss 0 dc 0

* ref: 200 MHz, 50 ps edges, 50 ohm source, then two kit buffers
vrs rs 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
rrs rs rs1 50
xbr1 rb1 rs1 vdd vss sg13g2_buf_1
xbr2 refd rb1 vdd vss sg13g2_buf_1
* ammeter into the PFD's ref pin (input charge)
vmr refd ref dc 0
* fb: the same, delayed by the phase error fbdel
vfs fs 0 pulse(0 {vdd} {1n+fbdel+tper} 50p 50p {tper/2-50p} {tper})
rfs fs fs1 50
xbf1 fb1 fs1 vdd vss sg13g2_buf_1
xbf2 fbd fb1 vdd vss sg13g2_buf_1
vmf fbd fb dc 0

* en: low until 3 ns (PFD held off), then high through a kit buffer
ven ens 0 pwl(0 0 3n 0 3.05n {vdd})
xben en ens vdd vss sg13g2_buf_1

xpfd ref fb en up upb dn dnb ph_ok vddp vss pfd

* next stage: the real pump (its switch gates: upb and dnb a 19.2 um PMOS, up and
* dn an 8 um NMOS), biased as in the loop: 20 uA into ibias, vicp = 0.2 vdd, trim
* code 8, enabled, outputs held at the search preset (vp 0.70 V, vn 0.30 V);
* the window's gates on up and dn (about 4 fF each); wire estimates are in the cell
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
xpump up upb dn dnb vp vn trim0 trim1 trim2 trim3 pen cm_up cm_dn ibias vicp vdd vss pump
cup up 0 4f
cdn dn 0 4f
cok ph_ok 0 2f

.options method=trap
.tran 2p 51n 0 10p

.control
set noaskquit
let half = 0
* case names and phase errors (ps)
set names = ( 0 p150 m150 p600 m600 )
let dels = vector(5)
let dels[0] = 0
let dels[1] = 150
let dels[2] = -150
let dels[3] = 600
let dels[4] = -600
let k = 0
foreach nm $names
  let dd = dels[k] * 1e-12
  alterparam fbdel = $&dd
  reset
  run
  let half = 0.5 * v(vdd)[0]
  meas tran phase_meas trig v(ref) val=$&half rise=1 td=34n targ v(fb) val=$&half rise=1 td=34n
  meas tran okv find v(ph_ok) at=50.8n
  meas tran upw trig v(up) val=$&half rise=1 td=34n targ v(up) val=$&half fall=1 td=34n
  meas tran dnw trig v(dn) val=$&half rise=1 td=34n targ v(dn) val=$&half fall=1 td=34n
  let okbit = okv gt half
  let phps = phase_meas * 1e12
  echo "phase_in_ps_$nm = $&phps"
  echo "ph_ok_$nm = $&okbit"
  let upps = upw * 1e12
  let dnps = dnw * 1e12
  echo "up_width_ps_$nm = $&upps"
  echo "dn_width_ps_$nm = $&dnps"
  if k = 0
    echo "up_width_lock_ps = $&upps"
    echo "dn_width_lock_ps = $&dnps"
    meas tran ipfd avg i(vpfd) from=31n to=46n
    let pfd_ua = -ipfd * 1e6
    echo "pfd_current_ua = $&pfd_ua"
    * skew of the complementary outputs: up rising against upb falling
    meas tran skew_up trig v(up) val=$&half rise=1 td=34n targ v(upb) val=$&half fall=1 td=34n
    meas tran skew_dn trig v(dn) val=$&half rise=1 td=34n targ v(dnb) val=$&half fall=1 td=34n
    meas tran skew_upf trig v(up) val=$&half fall=1 td=34n targ v(upb) val=$&half rise=1 td=34n
    meas tran skew_dnf trig v(dn) val=$&half fall=1 td=34n targ v(dnb) val=$&half rise=1 td=34n
    let sku = skew_up * 1e12
    let skd = skew_dn * 1e12
    let skuf = skew_upf * 1e12
    let skdf = skew_dnf * 1e12
    echo "skew_up_upb_rise_ps = $&sku"
    echo "skew_dn_dnb_rise_ps = $&skd"
    echo "skew_up_upb_fall_ps = $&skuf"
    echo "skew_dn_dnb_fall_ps = $&skdf"
    * overlap: from the later rising edge of up and dn to the earlier falling one
    meas tran t_upr when v(up)=$&half rise=1 td=34n
    meas tran t_dnr when v(dn)=$&half rise=1 td=34n
    meas tran t_upf when v(up)=$&half fall=1 td=34n
    meas tran t_dnf when v(dn)=$&half fall=1 td=34n
    let t_on = t_upr
    if t_dnr gt t_upr
      let t_on = t_dnr
    end
    let t_off = t_upf
    if t_dnf lt t_upf
      let t_off = t_dnf
    end
    let ovlps = (t_off - t_on) * 1e12
    echo "overlap_lock_ps = $&ovlps"
    * input capacitance: charge into the pin over a rising edge (36 ns) / vdd
    meas tran qref integ i(vmr) from=35.9n to=36.6n
    meas tran qfb integ i(vmf) from=35.9n to=36.6n
    let cref = qref / v(vdd)[0] * 1e15
    let cfb = qfb / v(vdd)[0] * 1e15
    echo "cin_ref_ff = $&cref"
    echo "cin_fb_ff = $&cfb"
    * en low: up and dn must stay low before 3 ns
    meas tran upmax_off max v(up) from=0.1n to=2.9n
    meas tran dnmax_off max v(dn) from=0.1n to=2.9n
    meas tran okmax_off max v(ph_ok) from=0.1n to=2.9n
    let offok = (upmax_off lt half) * (dnmax_off lt half) * (okmax_off lt half)
    echo "en_low_quiet = $&offok"
  end
  if k = 1
    let wd = upps - dnps
    echo "width_diff_p150_ps = $&wd"
  end
  let k = k + 1
end
quit
.endc
.end
