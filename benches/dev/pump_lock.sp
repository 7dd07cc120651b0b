pump_lock: Tias pump driven by the real PFD in lock, into the real filter
* cells: pfd pump filter
* Two 200 MHz clocks (50 ohm, 40 ps edges) through kit buffers into the PFD (en high); the
* PFD drives the pump (trim code 8, en high, no window injection) into the real filter,
* started at the search preset point (vp 0.70, vn 0.30; preset off). For each fb-ref offset
* in -20, 0, +20 ps: net charge into vp and vn per cycle over 6 cycles after 3
* cycles of settling, and the up/dn pulse widths at vdd/2. Prints q_diff_fc (charge into vp
* minus charge into vn, a cycle; negative = net up) at each offset, q_diff_0_fc at zero
* offset, and static_phase_ps: the fb-ref offset where the net charge crosses zero
* (least-squares line), negative when fb must lead ref.
.param off=0
.param tr=40p
vdd vdd 0 dc {vdd}
* reference and feedback clocks: 5 ns, 50 % duty, 40 ps edges, 50 ohm
vref refx 0 dc 0 pulse(0 {vdd} 1n {tr} {tr} {2.5n-tr} 5n)
vfb fbx 0 dc 0 pulse(0 {vdd} {1n+off} {tr} {tr} {2.5n-tr} 5n)
rref refx refy 50
rfb fbx fby 50
xbr ref refy vdd 0 sg13g2_buf_1
xbf fb fby vdd 0 sg13g2_buf_1
ven en 0 dc {vdd}
xpfd ref fb en up upb dn dnb ph_ok vdd 0 pfd
* window's gates on up and dn (stand-in for cmwin's inputs, wire included)
cwu up 0 4f
cwd dn 0 4f
* 20 uA from the bias block
iib vdd ibias dc 20u
* vicp ladder tap stand-in: 0.2 vdd through 10 kohm
vicps vicps 0 dc {0.2*vdd}
ricp vicps vicp 10k
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibias vicp vdd 0 pump
* ammeters pump -> node
vap vpp vp dc 0
van vnp vn dc 0
xf vp vn 0 0 vps vns 0 vdd 0 filter
vvps vps 0 dc 0.7
vvns vns 0 dc 0.3
* varactors behind R_ct, ctlbuf input, cmwin and tunelim inputs
cldp vp 0 0.44p
cldn vn 0 0.06p
.option method=trap
.ic v(vp)=0.7 v(vn)=0.3 v(xf.c1p)=0.7 v(xf.c1n)=0.3
.control
set noaskquit
save i(vap) i(van) v(up) v(dn) v(vp) v(vn)
let offs = vector(3)
let offs[0] = -20
let offs[1] = 0
let offs[2] = 20
let qd = vector(3)
let k = 0
while k < 3
  let o = offs[k]*1e-12
  alterparam off = $&o
  reset
  tran 5p 45n 0 5p
  let ivp = i(vap)
  let ivn = i(van)
  meas tran qvp integ ivp from=14n to=44n
  meas tran qvn integ ivn from=14n to=44n
  meas tran wup trig v(up) val=0.6 rise=7 targ v(up) val=0.6 fall=7
  meas tran wdn trig v(dn) val=0.6 rise=7 targ v(dn) val=0.6 fall=7
  let qvpc = qvp/6*1e15
  let qvnc = qvn/6*1e15
  let qd[k] = qvpc - qvnc
  let qcm = (qvpc + qvnc)/2
  let qq = qd[k]
  let wu = wup*1e12
  let wd = wdn*1e12
  let oo = offs[k]
  echo "offset $&oo ps: q_vp $&qvpc fC q_vn $&qvnc fC q_diff $&qq fC q_cm $&qcm fC w_up $&wu ps w_dn $&wd ps"
  if k eq 1
    echo "q_diff_0_fc = $&qq"
    echo "q_cm_0_fc = $&qcm"
    echo "w_up_0_ps = $&wu"
    echo "w_dn_0_ps = $&wd"
  end
  destroy
  let k = k + 1
end
* zero crossing of the net charge against the offset: least-squares line through the three
* points (the charge is linear in the offset while both pulses overlap)
let slope = (qd[2]-qd[0])/40
let qm = (qd[0]+qd[1]+qd[2])/3
let sp = -qm/slope
echo "q_per_ps_fc = $&slope"
echo "static_phase_ps = $&sp"
.endc
.end
