pfd window bench: lock-sampler window swept over the phase error
* cells: pfd
* Tias architecture, section 2; design review finding R2. The phase error (fb
* lagging = positive) steps by 20 ps a cycle from -500 to +500 ps (51 cycles);
* each cycle the two sample bits of the lock sampler (up low at ref + T_rep + W,
* dn low at fb + T_rep + W) are read before the next ref edge. Prints the phase
* errors at the window's edges: the most negative and the most positive phase
* error at which both bits are 1 (the true edge lies within 20 ps beyond).
* Clocks from 50 ohm sources with 50 ps edges through two kit buffers; outputs
* loaded with 12 fF each (the sampler reads the flip-flops' Q_N, ahead of the
* output drivers, so the pump's exact load does not move the window).
* Run: tools/devsim benches/pfd_window.sp --corner tt|slow|fast --dir /tmp/pfd/w1
vdd vdd 0 dc {vdd}
vss vss 0 0
vrs rs 0 pwl(
+ 0 0 7.00000e-09 0 7.05000e-09 {vdd} 9.50000e-09 {vdd} 9.55000e-09 0 1.20000e-08 0 1.20500e-08 {vdd} 1.45000e-08 {vdd}
+ 1.45500e-08 0 1.70000e-08 0 1.70500e-08 {vdd} 1.95000e-08 {vdd} 1.95500e-08 0 2.20000e-08 0 2.20500e-08 {vdd} 2.45000e-08 {vdd}
+ 2.45500e-08 0 2.70000e-08 0 2.70500e-08 {vdd} 2.95000e-08 {vdd} 2.95500e-08 0 3.20000e-08 0 3.20500e-08 {vdd} 3.45000e-08 {vdd}
+ 3.45500e-08 0 3.70000e-08 0 3.70500e-08 {vdd} 3.95000e-08 {vdd} 3.95500e-08 0 4.20000e-08 0 4.20500e-08 {vdd} 4.45000e-08 {vdd}
+ 4.45500e-08 0 4.70000e-08 0 4.70500e-08 {vdd} 4.95000e-08 {vdd} 4.95500e-08 0 5.20000e-08 0 5.20500e-08 {vdd} 5.45000e-08 {vdd}
+ 5.45500e-08 0 5.70000e-08 0 5.70500e-08 {vdd} 5.95000e-08 {vdd} 5.95500e-08 0 6.20000e-08 0 6.20500e-08 {vdd} 6.45000e-08 {vdd}
+ 6.45500e-08 0 6.70000e-08 0 6.70500e-08 {vdd} 6.95000e-08 {vdd} 6.95500e-08 0 7.20000e-08 0 7.20500e-08 {vdd} 7.45000e-08 {vdd}
+ 7.45500e-08 0 7.70000e-08 0 7.70500e-08 {vdd} 7.95000e-08 {vdd} 7.95500e-08 0 8.20000e-08 0 8.20500e-08 {vdd} 8.45000e-08 {vdd}
+ 8.45500e-08 0 8.70000e-08 0 8.70500e-08 {vdd} 8.95000e-08 {vdd} 8.95500e-08 0 9.20000e-08 0 9.20500e-08 {vdd} 9.45000e-08 {vdd}
+ 9.45500e-08 0 9.70000e-08 0 9.70500e-08 {vdd} 9.95000e-08 {vdd} 9.95500e-08 0 1.02000e-07 0 1.02050e-07 {vdd} 1.04500e-07 {vdd}
+ 1.04550e-07 0 1.07000e-07 0 1.07050e-07 {vdd} 1.09500e-07 {vdd} 1.09550e-07 0 1.12000e-07 0 1.12050e-07 {vdd} 1.14500e-07 {vdd}
+ 1.14550e-07 0 1.17000e-07 0 1.17050e-07 {vdd} 1.19500e-07 {vdd} 1.19550e-07 0 1.22000e-07 0 1.22050e-07 {vdd} 1.24500e-07 {vdd}
+ 1.24550e-07 0 1.27000e-07 0 1.27050e-07 {vdd} 1.29500e-07 {vdd} 1.29550e-07 0 1.32000e-07 0 1.32050e-07 {vdd} 1.34500e-07 {vdd}
+ 1.34550e-07 0 1.37000e-07 0 1.37050e-07 {vdd} 1.39500e-07 {vdd} 1.39550e-07 0 1.42000e-07 0 1.42050e-07 {vdd} 1.44500e-07 {vdd}
+ 1.44550e-07 0 1.47000e-07 0 1.47050e-07 {vdd} 1.49500e-07 {vdd} 1.49550e-07 0 1.52000e-07 0 1.52050e-07 {vdd} 1.54500e-07 {vdd}
+ 1.54550e-07 0 1.57000e-07 0 1.57050e-07 {vdd} 1.59500e-07 {vdd} 1.59550e-07 0 1.62000e-07 0 1.62050e-07 {vdd} 1.64500e-07 {vdd}
+ 1.64550e-07 0 1.67000e-07 0 1.67050e-07 {vdd} 1.69500e-07 {vdd} 1.69550e-07 0 1.72000e-07 0 1.72050e-07 {vdd} 1.74500e-07 {vdd}
+ 1.74550e-07 0 1.77000e-07 0 1.77050e-07 {vdd} 1.79500e-07 {vdd} 1.79550e-07 0 1.82000e-07 0 1.82050e-07 {vdd} 1.84500e-07 {vdd}
+ 1.84550e-07 0 1.87000e-07 0 1.87050e-07 {vdd} 1.89500e-07 {vdd} 1.89550e-07 0 1.92000e-07 0 1.92050e-07 {vdd} 1.94500e-07 {vdd}
+ 1.94550e-07 0 1.97000e-07 0 1.97050e-07 {vdd} 1.99500e-07 {vdd} 1.99550e-07 0 2.02000e-07 0 2.02050e-07 {vdd} 2.04500e-07 {vdd}
+ 2.04550e-07 0 2.07000e-07 0 2.07050e-07 {vdd} 2.09500e-07 {vdd} 2.09550e-07 0 2.12000e-07 0 2.12050e-07 {vdd} 2.14500e-07 {vdd}
+ 2.14550e-07 0 2.17000e-07 0 2.17050e-07 {vdd} 2.19500e-07 {vdd} 2.19550e-07 0 2.22000e-07 0 2.22050e-07 {vdd} 2.24500e-07 {vdd}
+ 2.24550e-07 0 2.27000e-07 0 2.27050e-07 {vdd} 2.29500e-07 {vdd} 2.29550e-07 0 2.32000e-07 0 2.32050e-07 {vdd} 2.34500e-07 {vdd}
+ 2.34550e-07 0 2.37000e-07 0 2.37050e-07 {vdd} 2.39500e-07 {vdd} 2.39550e-07 0 2.42000e-07 0 2.42050e-07 {vdd} 2.44500e-07 {vdd}
+ 2.44550e-07 0 2.47000e-07 0 2.47050e-07 {vdd} 2.49500e-07 {vdd} 2.49550e-07 0 2.52000e-07 0 2.52050e-07 {vdd} 2.54500e-07 {vdd}
+ 2.54550e-07 0 2.57000e-07 0 2.57050e-07 {vdd} 2.59500e-07 {vdd} 2.59550e-07 0 )
rrs rs rs1 50
xbr1 rb1 rs1 vdd vss sg13g2_buf_1
xbr2 ref rb1 vdd vss sg13g2_buf_1
vfs fs 0 pwl(
+ 0 0 6.50000e-09 0 6.55000e-09 {vdd} 9.00000e-09 {vdd} 9.05000e-09 0 1.15200e-08 0 1.15700e-08 {vdd} 1.40200e-08 {vdd}
+ 1.40700e-08 0 1.65400e-08 0 1.65900e-08 {vdd} 1.90400e-08 {vdd} 1.90900e-08 0 2.15600e-08 0 2.16100e-08 {vdd} 2.40600e-08 {vdd}
+ 2.41100e-08 0 2.65800e-08 0 2.66300e-08 {vdd} 2.90800e-08 {vdd} 2.91300e-08 0 3.16000e-08 0 3.16500e-08 {vdd} 3.41000e-08 {vdd}
+ 3.41500e-08 0 3.66200e-08 0 3.66700e-08 {vdd} 3.91200e-08 {vdd} 3.91700e-08 0 4.16400e-08 0 4.16900e-08 {vdd} 4.41400e-08 {vdd}
+ 4.41900e-08 0 4.66600e-08 0 4.67100e-08 {vdd} 4.91600e-08 {vdd} 4.92100e-08 0 5.16800e-08 0 5.17300e-08 {vdd} 5.41800e-08 {vdd}
+ 5.42300e-08 0 5.67000e-08 0 5.67500e-08 {vdd} 5.92000e-08 {vdd} 5.92500e-08 0 6.17200e-08 0 6.17700e-08 {vdd} 6.42200e-08 {vdd}
+ 6.42700e-08 0 6.67400e-08 0 6.67900e-08 {vdd} 6.92400e-08 {vdd} 6.92900e-08 0 7.17600e-08 0 7.18100e-08 {vdd} 7.42600e-08 {vdd}
+ 7.43100e-08 0 7.67800e-08 0 7.68300e-08 {vdd} 7.92800e-08 {vdd} 7.93300e-08 0 8.18000e-08 0 8.18500e-08 {vdd} 8.43000e-08 {vdd}
+ 8.43500e-08 0 8.68200e-08 0 8.68700e-08 {vdd} 8.93200e-08 {vdd} 8.93700e-08 0 9.18400e-08 0 9.18900e-08 {vdd} 9.43400e-08 {vdd}
+ 9.43900e-08 0 9.68600e-08 0 9.69100e-08 {vdd} 9.93600e-08 {vdd} 9.94100e-08 0 1.01880e-07 0 1.01930e-07 {vdd} 1.04380e-07 {vdd}
+ 1.04430e-07 0 1.06900e-07 0 1.06950e-07 {vdd} 1.09400e-07 {vdd} 1.09450e-07 0 1.11920e-07 0 1.11970e-07 {vdd} 1.14420e-07 {vdd}
+ 1.14470e-07 0 1.16940e-07 0 1.16990e-07 {vdd} 1.19440e-07 {vdd} 1.19490e-07 0 1.21960e-07 0 1.22010e-07 {vdd} 1.24460e-07 {vdd}
+ 1.24510e-07 0 1.26980e-07 0 1.27030e-07 {vdd} 1.29480e-07 {vdd} 1.29530e-07 0 1.32000e-07 0 1.32050e-07 {vdd} 1.34500e-07 {vdd}
+ 1.34550e-07 0 1.37020e-07 0 1.37070e-07 {vdd} 1.39520e-07 {vdd} 1.39570e-07 0 1.42040e-07 0 1.42090e-07 {vdd} 1.44540e-07 {vdd}
+ 1.44590e-07 0 1.47060e-07 0 1.47110e-07 {vdd} 1.49560e-07 {vdd} 1.49610e-07 0 1.52080e-07 0 1.52130e-07 {vdd} 1.54580e-07 {vdd}
+ 1.54630e-07 0 1.57100e-07 0 1.57150e-07 {vdd} 1.59600e-07 {vdd} 1.59650e-07 0 1.62120e-07 0 1.62170e-07 {vdd} 1.64620e-07 {vdd}
+ 1.64670e-07 0 1.67140e-07 0 1.67190e-07 {vdd} 1.69640e-07 {vdd} 1.69690e-07 0 1.72160e-07 0 1.72210e-07 {vdd} 1.74660e-07 {vdd}
+ 1.74710e-07 0 1.77180e-07 0 1.77230e-07 {vdd} 1.79680e-07 {vdd} 1.79730e-07 0 1.82200e-07 0 1.82250e-07 {vdd} 1.84700e-07 {vdd}
+ 1.84750e-07 0 1.87220e-07 0 1.87270e-07 {vdd} 1.89720e-07 {vdd} 1.89770e-07 0 1.92240e-07 0 1.92290e-07 {vdd} 1.94740e-07 {vdd}
+ 1.94790e-07 0 1.97260e-07 0 1.97310e-07 {vdd} 1.99760e-07 {vdd} 1.99810e-07 0 2.02280e-07 0 2.02330e-07 {vdd} 2.04780e-07 {vdd}
+ 2.04830e-07 0 2.07300e-07 0 2.07350e-07 {vdd} 2.09800e-07 {vdd} 2.09850e-07 0 2.12320e-07 0 2.12370e-07 {vdd} 2.14820e-07 {vdd}
+ 2.14870e-07 0 2.17340e-07 0 2.17390e-07 {vdd} 2.19840e-07 {vdd} 2.19890e-07 0 2.22360e-07 0 2.22410e-07 {vdd} 2.24860e-07 {vdd}
+ 2.24910e-07 0 2.27380e-07 0 2.27430e-07 {vdd} 2.29880e-07 {vdd} 2.29930e-07 0 2.32400e-07 0 2.32450e-07 {vdd} 2.34900e-07 {vdd}
+ 2.34950e-07 0 2.37420e-07 0 2.37470e-07 {vdd} 2.39920e-07 {vdd} 2.39970e-07 0 2.42440e-07 0 2.42490e-07 {vdd} 2.44940e-07 {vdd}
+ 2.44990e-07 0 2.47460e-07 0 2.47510e-07 {vdd} 2.49960e-07 {vdd} 2.50010e-07 0 2.52480e-07 0 2.52530e-07 {vdd} 2.54980e-07 {vdd}
+ 2.55030e-07 0 2.57500e-07 0 2.57550e-07 {vdd} 2.60000e-07 {vdd} 2.60050e-07 0 )
rfs fs fs1 50
xbf1 fb1 fs1 vdd vss sg13g2_buf_1
xbf2 fb fb1 vdd vss sg13g2_buf_1
ven ens 0 pwl(0 0 3n 0 3.05n {vdd})
xben en ens vdd vss sg13g2_buf_1
xpfd ref fb en up upb dn dnb ph_ok vdd vss pfd
cup up 0 12f
cupb upb 0 12f
cdn dn 0 12f
cdnb dnb 0 12f
cok ph_ok 0 2f
.options method=trap
* 10 ps maximum step: with 20 ps this deck stopped with "timestep too small" at tt
.tran 2p 2.6200e-07 0 10p
.control
set noaskquit
run
let hh = 0.5 * v(vdd)[0]
let wneg = 999
let wpos = -999
meas tran u0 find v(xpfd.oku) at=9.40000e-09
meas tran d0 find v(xpfd.okd) at=9.40000e-09
let okk = (u0 gt hh) * (d0 gt hh)
if okk gt 0
  let wpos = -500
  if wneg gt 998
    let wneg = -500
  end
end
meas tran u1 find v(xpfd.oku) at=1.44000e-08
meas tran d1 find v(xpfd.okd) at=1.44000e-08
let okk = (u1 gt hh) * (d1 gt hh)
if okk gt 0
  let wpos = -480
  if wneg gt 998
    let wneg = -480
  end
end
meas tran u2 find v(xpfd.oku) at=1.94000e-08
meas tran d2 find v(xpfd.okd) at=1.94000e-08
let okk = (u2 gt hh) * (d2 gt hh)
if okk gt 0
  let wpos = -460
  if wneg gt 998
    let wneg = -460
  end
end
meas tran u3 find v(xpfd.oku) at=2.44000e-08
meas tran d3 find v(xpfd.okd) at=2.44000e-08
let okk = (u3 gt hh) * (d3 gt hh)
if okk gt 0
  let wpos = -440
  if wneg gt 998
    let wneg = -440
  end
end
meas tran u4 find v(xpfd.oku) at=2.94000e-08
meas tran d4 find v(xpfd.okd) at=2.94000e-08
let okk = (u4 gt hh) * (d4 gt hh)
if okk gt 0
  let wpos = -420
  if wneg gt 998
    let wneg = -420
  end
end
meas tran u5 find v(xpfd.oku) at=3.44000e-08
meas tran d5 find v(xpfd.okd) at=3.44000e-08
let okk = (u5 gt hh) * (d5 gt hh)
if okk gt 0
  let wpos = -400
  if wneg gt 998
    let wneg = -400
  end
end
meas tran u6 find v(xpfd.oku) at=3.94000e-08
meas tran d6 find v(xpfd.okd) at=3.94000e-08
let okk = (u6 gt hh) * (d6 gt hh)
if okk gt 0
  let wpos = -380
  if wneg gt 998
    let wneg = -380
  end
end
meas tran u7 find v(xpfd.oku) at=4.44000e-08
meas tran d7 find v(xpfd.okd) at=4.44000e-08
let okk = (u7 gt hh) * (d7 gt hh)
if okk gt 0
  let wpos = -360
  if wneg gt 998
    let wneg = -360
  end
end
meas tran u8 find v(xpfd.oku) at=4.94000e-08
meas tran d8 find v(xpfd.okd) at=4.94000e-08
let okk = (u8 gt hh) * (d8 gt hh)
if okk gt 0
  let wpos = -340
  if wneg gt 998
    let wneg = -340
  end
end
meas tran u9 find v(xpfd.oku) at=5.44000e-08
meas tran d9 find v(xpfd.okd) at=5.44000e-08
let okk = (u9 gt hh) * (d9 gt hh)
if okk gt 0
  let wpos = -320
  if wneg gt 998
    let wneg = -320
  end
end
meas tran u10 find v(xpfd.oku) at=5.94000e-08
meas tran d10 find v(xpfd.okd) at=5.94000e-08
let okk = (u10 gt hh) * (d10 gt hh)
if okk gt 0
  let wpos = -300
  if wneg gt 998
    let wneg = -300
  end
end
meas tran u11 find v(xpfd.oku) at=6.44000e-08
meas tran d11 find v(xpfd.okd) at=6.44000e-08
let okk = (u11 gt hh) * (d11 gt hh)
if okk gt 0
  let wpos = -280
  if wneg gt 998
    let wneg = -280
  end
end
meas tran u12 find v(xpfd.oku) at=6.94000e-08
meas tran d12 find v(xpfd.okd) at=6.94000e-08
let okk = (u12 gt hh) * (d12 gt hh)
if okk gt 0
  let wpos = -260
  if wneg gt 998
    let wneg = -260
  end
end
meas tran u13 find v(xpfd.oku) at=7.44000e-08
meas tran d13 find v(xpfd.okd) at=7.44000e-08
let okk = (u13 gt hh) * (d13 gt hh)
if okk gt 0
  let wpos = -240
  if wneg gt 998
    let wneg = -240
  end
end
meas tran u14 find v(xpfd.oku) at=7.94000e-08
meas tran d14 find v(xpfd.okd) at=7.94000e-08
let okk = (u14 gt hh) * (d14 gt hh)
if okk gt 0
  let wpos = -220
  if wneg gt 998
    let wneg = -220
  end
end
meas tran u15 find v(xpfd.oku) at=8.44000e-08
meas tran d15 find v(xpfd.okd) at=8.44000e-08
let okk = (u15 gt hh) * (d15 gt hh)
if okk gt 0
  let wpos = -200
  if wneg gt 998
    let wneg = -200
  end
end
meas tran u16 find v(xpfd.oku) at=8.94000e-08
meas tran d16 find v(xpfd.okd) at=8.94000e-08
let okk = (u16 gt hh) * (d16 gt hh)
if okk gt 0
  let wpos = -180
  if wneg gt 998
    let wneg = -180
  end
end
meas tran u17 find v(xpfd.oku) at=9.44000e-08
meas tran d17 find v(xpfd.okd) at=9.44000e-08
let okk = (u17 gt hh) * (d17 gt hh)
if okk gt 0
  let wpos = -160
  if wneg gt 998
    let wneg = -160
  end
end
meas tran u18 find v(xpfd.oku) at=9.94000e-08
meas tran d18 find v(xpfd.okd) at=9.94000e-08
let okk = (u18 gt hh) * (d18 gt hh)
if okk gt 0
  let wpos = -140
  if wneg gt 998
    let wneg = -140
  end
end
meas tran u19 find v(xpfd.oku) at=1.04400e-07
meas tran d19 find v(xpfd.okd) at=1.04400e-07
let okk = (u19 gt hh) * (d19 gt hh)
if okk gt 0
  let wpos = -120
  if wneg gt 998
    let wneg = -120
  end
end
meas tran u20 find v(xpfd.oku) at=1.09400e-07
meas tran d20 find v(xpfd.okd) at=1.09400e-07
let okk = (u20 gt hh) * (d20 gt hh)
if okk gt 0
  let wpos = -100
  if wneg gt 998
    let wneg = -100
  end
end
meas tran u21 find v(xpfd.oku) at=1.14400e-07
meas tran d21 find v(xpfd.okd) at=1.14400e-07
let okk = (u21 gt hh) * (d21 gt hh)
if okk gt 0
  let wpos = -80
  if wneg gt 998
    let wneg = -80
  end
end
meas tran u22 find v(xpfd.oku) at=1.19400e-07
meas tran d22 find v(xpfd.okd) at=1.19400e-07
let okk = (u22 gt hh) * (d22 gt hh)
if okk gt 0
  let wpos = -60
  if wneg gt 998
    let wneg = -60
  end
end
meas tran u23 find v(xpfd.oku) at=1.24400e-07
meas tran d23 find v(xpfd.okd) at=1.24400e-07
let okk = (u23 gt hh) * (d23 gt hh)
if okk gt 0
  let wpos = -40
  if wneg gt 998
    let wneg = -40
  end
end
meas tran u24 find v(xpfd.oku) at=1.29400e-07
meas tran d24 find v(xpfd.okd) at=1.29400e-07
let okk = (u24 gt hh) * (d24 gt hh)
if okk gt 0
  let wpos = -20
  if wneg gt 998
    let wneg = -20
  end
end
meas tran u25 find v(xpfd.oku) at=1.34400e-07
meas tran d25 find v(xpfd.okd) at=1.34400e-07
let okk = (u25 gt hh) * (d25 gt hh)
if okk gt 0
  let wpos = 0
  if wneg gt 998
    let wneg = 0
  end
end
meas tran u26 find v(xpfd.oku) at=1.39400e-07
meas tran d26 find v(xpfd.okd) at=1.39400e-07
let okk = (u26 gt hh) * (d26 gt hh)
if okk gt 0
  let wpos = 20
  if wneg gt 998
    let wneg = 20
  end
end
meas tran u27 find v(xpfd.oku) at=1.44400e-07
meas tran d27 find v(xpfd.okd) at=1.44400e-07
let okk = (u27 gt hh) * (d27 gt hh)
if okk gt 0
  let wpos = 40
  if wneg gt 998
    let wneg = 40
  end
end
meas tran u28 find v(xpfd.oku) at=1.49400e-07
meas tran d28 find v(xpfd.okd) at=1.49400e-07
let okk = (u28 gt hh) * (d28 gt hh)
if okk gt 0
  let wpos = 60
  if wneg gt 998
    let wneg = 60
  end
end
meas tran u29 find v(xpfd.oku) at=1.54400e-07
meas tran d29 find v(xpfd.okd) at=1.54400e-07
let okk = (u29 gt hh) * (d29 gt hh)
if okk gt 0
  let wpos = 80
  if wneg gt 998
    let wneg = 80
  end
end
meas tran u30 find v(xpfd.oku) at=1.59400e-07
meas tran d30 find v(xpfd.okd) at=1.59400e-07
let okk = (u30 gt hh) * (d30 gt hh)
if okk gt 0
  let wpos = 100
  if wneg gt 998
    let wneg = 100
  end
end
meas tran u31 find v(xpfd.oku) at=1.64400e-07
meas tran d31 find v(xpfd.okd) at=1.64400e-07
let okk = (u31 gt hh) * (d31 gt hh)
if okk gt 0
  let wpos = 120
  if wneg gt 998
    let wneg = 120
  end
end
meas tran u32 find v(xpfd.oku) at=1.69400e-07
meas tran d32 find v(xpfd.okd) at=1.69400e-07
let okk = (u32 gt hh) * (d32 gt hh)
if okk gt 0
  let wpos = 140
  if wneg gt 998
    let wneg = 140
  end
end
meas tran u33 find v(xpfd.oku) at=1.74400e-07
meas tran d33 find v(xpfd.okd) at=1.74400e-07
let okk = (u33 gt hh) * (d33 gt hh)
if okk gt 0
  let wpos = 160
  if wneg gt 998
    let wneg = 160
  end
end
meas tran u34 find v(xpfd.oku) at=1.79400e-07
meas tran d34 find v(xpfd.okd) at=1.79400e-07
let okk = (u34 gt hh) * (d34 gt hh)
if okk gt 0
  let wpos = 180
  if wneg gt 998
    let wneg = 180
  end
end
meas tran u35 find v(xpfd.oku) at=1.84400e-07
meas tran d35 find v(xpfd.okd) at=1.84400e-07
let okk = (u35 gt hh) * (d35 gt hh)
if okk gt 0
  let wpos = 200
  if wneg gt 998
    let wneg = 200
  end
end
meas tran u36 find v(xpfd.oku) at=1.89400e-07
meas tran d36 find v(xpfd.okd) at=1.89400e-07
let okk = (u36 gt hh) * (d36 gt hh)
if okk gt 0
  let wpos = 220
  if wneg gt 998
    let wneg = 220
  end
end
meas tran u37 find v(xpfd.oku) at=1.94400e-07
meas tran d37 find v(xpfd.okd) at=1.94400e-07
let okk = (u37 gt hh) * (d37 gt hh)
if okk gt 0
  let wpos = 240
  if wneg gt 998
    let wneg = 240
  end
end
meas tran u38 find v(xpfd.oku) at=1.99400e-07
meas tran d38 find v(xpfd.okd) at=1.99400e-07
let okk = (u38 gt hh) * (d38 gt hh)
if okk gt 0
  let wpos = 260
  if wneg gt 998
    let wneg = 260
  end
end
meas tran u39 find v(xpfd.oku) at=2.04400e-07
meas tran d39 find v(xpfd.okd) at=2.04400e-07
let okk = (u39 gt hh) * (d39 gt hh)
if okk gt 0
  let wpos = 280
  if wneg gt 998
    let wneg = 280
  end
end
meas tran u40 find v(xpfd.oku) at=2.09400e-07
meas tran d40 find v(xpfd.okd) at=2.09400e-07
let okk = (u40 gt hh) * (d40 gt hh)
if okk gt 0
  let wpos = 300
  if wneg gt 998
    let wneg = 300
  end
end
meas tran u41 find v(xpfd.oku) at=2.14400e-07
meas tran d41 find v(xpfd.okd) at=2.14400e-07
let okk = (u41 gt hh) * (d41 gt hh)
if okk gt 0
  let wpos = 320
  if wneg gt 998
    let wneg = 320
  end
end
meas tran u42 find v(xpfd.oku) at=2.19400e-07
meas tran d42 find v(xpfd.okd) at=2.19400e-07
let okk = (u42 gt hh) * (d42 gt hh)
if okk gt 0
  let wpos = 340
  if wneg gt 998
    let wneg = 340
  end
end
meas tran u43 find v(xpfd.oku) at=2.24400e-07
meas tran d43 find v(xpfd.okd) at=2.24400e-07
let okk = (u43 gt hh) * (d43 gt hh)
if okk gt 0
  let wpos = 360
  if wneg gt 998
    let wneg = 360
  end
end
meas tran u44 find v(xpfd.oku) at=2.29400e-07
meas tran d44 find v(xpfd.okd) at=2.29400e-07
let okk = (u44 gt hh) * (d44 gt hh)
if okk gt 0
  let wpos = 380
  if wneg gt 998
    let wneg = 380
  end
end
meas tran u45 find v(xpfd.oku) at=2.34400e-07
meas tran d45 find v(xpfd.okd) at=2.34400e-07
let okk = (u45 gt hh) * (d45 gt hh)
if okk gt 0
  let wpos = 400
  if wneg gt 998
    let wneg = 400
  end
end
meas tran u46 find v(xpfd.oku) at=2.39400e-07
meas tran d46 find v(xpfd.okd) at=2.39400e-07
let okk = (u46 gt hh) * (d46 gt hh)
if okk gt 0
  let wpos = 420
  if wneg gt 998
    let wneg = 420
  end
end
meas tran u47 find v(xpfd.oku) at=2.44400e-07
meas tran d47 find v(xpfd.okd) at=2.44400e-07
let okk = (u47 gt hh) * (d47 gt hh)
if okk gt 0
  let wpos = 440
  if wneg gt 998
    let wneg = 440
  end
end
meas tran u48 find v(xpfd.oku) at=2.49400e-07
meas tran d48 find v(xpfd.okd) at=2.49400e-07
let okk = (u48 gt hh) * (d48 gt hh)
if okk gt 0
  let wpos = 460
  if wneg gt 998
    let wneg = 460
  end
end
meas tran u49 find v(xpfd.oku) at=2.54400e-07
meas tran d49 find v(xpfd.okd) at=2.54400e-07
let okk = (u49 gt hh) * (d49 gt hh)
if okk gt 0
  let wpos = 480
  if wneg gt 998
    let wneg = 480
  end
end
meas tran u50 find v(xpfd.oku) at=2.59400e-07
meas tran d50 find v(xpfd.okd) at=2.59400e-07
let okk = (u50 gt hh) * (d50 gt hh)
if okk gt 0
  let wpos = 500
  if wneg gt 998
    let wneg = 500
  end
end
echo "pfd_window_neg_ps = $&wneg"
echo "pfd_window_pos_ps = $&wpos"
quit
.endc
.end
