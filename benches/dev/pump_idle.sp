pump_idle: charge per pulse pair against the idle time before it (real PFD, pump, filter)
* cells: pfd pump filter
* The loop's start sequence: the PFD held in reset (en low) for 60 ns while both 200 MHz
* clocks run (50 ohm, 40 ps edges, through kit buffers), then en high 1 ns before a ref edge
* (ref edges at 1 + 5k ns, the first enabled one at 61 ns). The pump (trim code 8, its own en
* high throughout, no window injection) drives the real filter started at vp 0.66 V,
* vn 0.34 V. After the 20th pulse pair (156 ns) en drops again for one reference cycle
* (158..165 ns): the pair at 166 ns follows about 10 ns of idle instead of 5 ns.
* Charge of a pulse pair: zero-volt ammeters in series with the pump's outputs, integrated
* from 0.5 ns before its ref edge to 0.5 ns before the next ref edge (so each pair owns its
* own tail). q = charge into vp minus charge into vn (negative = net up, ref leading).
* Cases: fb lagging ref by off = 100 ps and 0 ps. Printed per case (suffix _100 / _0):
* q1 (first pair after 60 ns idle), q2, q20 (periodic), q_skip (pair after the 10 ns gap),
* q_idle (charge in the 5 ns window before the first pair, leakage), and the errors
* e1 = q1 - q20 and e_skip = q_skip - q20 (the idle-time dependence), all in fC.
.param off=100p
.param tr=40p
vdd vdd 0 dc {vdd}
vref refx 0 dc 0 pulse(0 {vdd} 1n {tr} {tr} {2.5n-tr} 5n)
vfb fbx 0 dc 0 pulse(0 {vdd} {1n+off} {tr} {tr} {2.5n-tr} 5n)
rref refx refy 50
rfb fbx fby 50
xbr ref refy vdd 0 sg13g2_buf_1
xbf fb fby vdd 0 sg13g2_buf_1
* PFD enable through a kit buffer as in the loop: low until 60 ns, low again 158..165 ns
venl enl 0 dc 0 pwl(0 0 60n 0 60.05n {vdd} 158n {vdd} 158.05n 0 165n 0 165.05n {vdd})
xben en enl vdd 0 sg13g2_buf_1
xpfd ref fb en up upb dn dnb ph_ok vdd 0 pfd
* window's gates on up and dn (stand-in for cmwin's inputs)
cwu up 0 4f
cwd dn 0 4f
iib vdd ibias dc 20u
vicps vicps 0 dc {0.2*vdd}
ricp vicps vicp 10k
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
* the pump's own enable is high throughout (the loop powers the pump before it closes)
vpen pen 0 dc {vdd}
xp up upb dn dnb vpp vnp trim0 trim1 trim2 trim3 pen 0 cm_up cm_dn ibias vicp vdd 0 pump
* ammeters pump -> node
vap vpp vp dc 0
van vnp vn dc 0
xf vp vn 0 0 vps vns 0 vdd 0 filter
vvps vps 0 dc 0.66
vvns vns 0 dc 0.34
* varactors behind R_ct, ctlbuf input, cmwin and tunelim inputs
cldp vp 0 0.44p
cldn vn 0 0.06p
.option method=trap
.ic v(vp)=0.66 v(vn)=0.34 v(xf.c1p)=0.66 v(xf.c1n)=0.34
.control
set noaskquit
save i(vap) i(van) v(up) v(dn) v(vp) v(vn) v(en)
let offs = vector(2)
let offs[0] = 100
let offs[1] = 0
let k = 0
while k < 2
  let o = offs[k]*1e-12
  alterparam off = $&o
  reset
  tran 5p 172n 0 5p
  let idf = i(vap) - i(van)
  meas tran qi integ idf from=55.5n to=60.5n
  meas tran q1 integ idf from=60.5n to=65.5n
  meas tran q2 integ idf from=65.5n to=70.5n
  meas tran q3 integ idf from=70.5n to=75.5n
  meas tran q20 integ idf from=155.5n to=160.5n
  meas tran qgap integ idf from=160.5n to=165.5n
  meas tran qs integ idf from=165.5n to=170.5n
  let oo = offs[k]
  let a1 = q1*1e15
  let a2 = q2*1e15
  let a3 = q3*1e15
  let a20 = q20*1e15
  let ag = qgap*1e15
  let as = qs*1e15
  let ai = qi*1e15
  let e1 = a1 - a20
  let es = as - a20
  echo "q1_$&oo = $&a1"
  echo "q2_$&oo = $&a2"
  echo "q3_$&oo = $&a3"
  echo "q20_$&oo = $&a20"
  echo "q_gap_$&oo = $&ag"
  echo "q_skip_$&oo = $&as"
  echo "q_idle_$&oo = $&ai"
  echo "e1_$&oo = $&e1"
  echo "e_skip_$&oo = $&es"
  destroy
  let k = k + 1
end
.endc
.end
