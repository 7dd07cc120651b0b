refbuf bench: reference receiver from a 50 ohm source at 200 MHz
* cells: refbuf
* Tias architecture, section 2. Four receivers, each from its own 50 ohm source
* and supply, each loaded with 40 fF (the PFD's ref input and the logic's clock):
*   main: 0.6 V pp sine (the figures refbuf_delay_ps, refbuf_duty_pct,
*         refbuf_power_uw);
*   sq:   CMOS-level square (vdd pp) with 100 ps edges;
*   lo:   0.4 V pp sine; hi: 1.2 V pp sine (the input range's ends).
* Every source starts at its mean value, so the AC coupling starts settled.
* Delay: from the source's rising mid-level crossing to ref rising at vdd/2.
* Measured over cycles 12..19 (55 to 95 ns).
* Run: tools/devsim benches/dev/refbuf.sp --corner tt (or slow, fast) --dir DIR

.param fref=200meg
.param tper={1/fref}

vdd vdd 0 dc {vdd}
vss vss 0 dc 0

* main: 0.6 V pp sine
vsm sm 0 sin(0 0.3 {fref})
rsm sm inm 50
vdm vddm 0 dc {vdd}
xrm inm refm vddm vss refbuf
clm refm 0 40f

* sq: vdd pp square, 100 ps edges; the pwl source in series holds the sum at 0
* until the first edge, so the square starts at its mean
vsq sq1 0 pulse({-vdd/2} {vdd/2} 1n 100p 100p {tper/2-100p} {tper})
vsq0 sq sq1 pwl(0 {vdd/2} 1n {vdd/2} 1.1n 0)
rsq sq ins 50
vds vdds 0 dc {vdd}
xrs ins refs vdds vss refbuf
cls refs 0 40f

* lo: 0.4 V pp sine
vsl sl 0 sin(0 0.2 {fref})
rsl sl inl 50
vdl vddl 0 dc {vdd}
xrl inl refl vddl vss refbuf
cll refl 0 40f

* hi: 1.2 V pp sine
vsh sh 0 sin(0 0.6 {fref})
rsh sh inh 50
vdh vddh 0 dc {vdd}
xrh inh refh vddh vss refbuf
clh refh 0 40f

.options method=trap
.tran 2p 96n 0 20p

.control
set noaskquit
run
let half = 0.5 * v(vdd)[0]
let vd = v(vdd)[0]
let v20 = 0.2 * vd
let v80 = 0.8 * vd
set cases = ( m s l h )
let k = 0
foreach c $cases
  if k = 0
    set src = sm
    set nd = refbuf_delay_ps
    set nu = refbuf_duty_pct
    set np = refbuf_power_uw
    set nr = refbuf_rise_ps
  end
  if k = 1
    set src = sq
    set nd = refbuf_delay_sq_ps
    set nu = refbuf_duty_sq_pct
    set np = refbuf_power_sq_uw
    set nr = refbuf_rise_sq_ps
  end
  if k = 2
    set src = sl
    set nd = refbuf_delay_lo_ps
    set nu = refbuf_duty_lo_pct
    set np = refbuf_power_lo_uw
    set nr = refbuf_rise_lo_ps
  end
  if k = 3
    set src = sh
    set nd = refbuf_delay_hi_ps
    set nu = refbuf_duty_hi_pct
    set np = refbuf_power_hi_uw
    set nr = refbuf_rise_hi_ps
  end
  meas tran dly trig v($src) val=0 rise=1 td=54.5n targ v(ref$c) val=$&half rise=1 td=54.5n
  meas tran thi trig v(ref$c) val=$&half rise=1 td=55n targ v(ref$c) val=$&half fall=1 td=55n
  meas tran tpe trig v(ref$c) val=$&half rise=1 td=55n targ v(ref$c) val=$&half rise=2 td=55n
  meas tran trr trig v(ref$c) val=$&v20 rise=1 td=55n targ v(ref$c) val=$&v80 rise=1 td=55n
  meas tran idd avg i(vd$c) from=55n to=95n
  let dps = dly * 1e12
  let duty = 100 * thi / tpe
  let pw = -idd * vd * 1e6
  let trps = trr * 1e12
  echo "$nd = $&dps"
  echo "$nu = $&duty"
  echo "$np = $&pw"
  echo "$nr = $&trps"
  let k = k + 1
end
quit
.endc
.end
