Tias divider bench: div2 then div15, fed like the tank
* cells: div2 div15
* The tank stand-in: a sine pair of 0.33 V peak a side around 0.35 V through 100 ohm a side
* (the tank's smallest swing, about 0.36 V a side at the slow corner in the whole loop).
* fb is loaded like the PFD's fb input (flip-flop clock pin plus the lock sampler): 12 fF.
* Each input frequency is a separate transient (alterparam + reset): 5 ns warm-up from the
* DC point (any start-up state of the counters), then 4 fb periods are timed.
* Prints fb_ratio_5p5 .. fb_ratio_7p3 (input frequency / fb frequency), div_ok (1 when the
* ratios 5.5..6.9 GHz are 30 within 0.1 %), div2_power_mw, div15_power_mw (at 6.0 GHz; the
* same with _6p9 at 6.9 GHz), div_cin_ff (div2's input capacitance a side at 6 GHz, from an AC run), and
* fb_delay_ps (input zero crossing to fb's rising edge, at 6.0 GHz).
.param fin=6.0g
vdd2 vdd2 0 dc {vdd}
vdd15 vdd15 0 dc {vdd}
ib vdd2 ib dc 20u
vsp sp 0 dc 0.35 ac 1 sin(0.35 0.33 {fin} 0 0 0)
vsn sn 0 dc 0.35 sin(0.35 0.33 {fin} 0 0 180)
rsp sp tp 100
rsn sn tn 100
xd tp tn op on ib vdd2 0 div2
xe op on fb vdd15 0 div15
* fb load: the PFD's flip-flop clock pin and the lock sampler
cl fb 0 12f
.control
set ok = 1
* --- input capacitance of div2, one side, at 6 GHz (small signal at the DC point)
ac lin 1 6e9 6e9
let div_cin_ff = imag(-i(vsp)/v(tp))/(2*pi*6e9)*1e15
echo "div_cin_ff = $&div_cin_ff"
* --- 5.5 GHz
alterparam fin = 5.5e9
reset
tran 2.5p 33.36n 0 2.5p
let r = 0
meas tran tf1 when v(fb)=0.6 rise=1 from=5n
let tf1s = tf1 + 10p
meas tran tf2 when v(fb)=0.6 rise=4 from=$&tf1s
let r = (tf2 - tf1)/4*5.5e9
echo "fb_ratio_5p5 = $&r"
if abs(r - 30) > 0.03
  set ok = 0
end
* --- 6.0 GHz
alterparam fin = 6.0e9
reset
tran 2.5p 31.00n 0 2.5p
let r = 0
meas tran tf1 when v(fb)=0.6 rise=1 from=5n
let tf1s = tf1 + 10p
meas tran tf2 when v(fb)=0.6 rise=4 from=$&tf1s
let r = (tf2 - tf1)/4*6.0e9
echo "fb_ratio_6p0 = $&r"
if abs(r - 30) > 0.03
  set ok = 0
end
meas tran i2 avg i(vdd2) from=5n
meas tran i15 avg i(vdd15) from=5n
meas tran vv avg v(vdd2) from=5n
let div2_power_mw = -i2*vv*1e3
let div15_power_mw = -i15*vv*1e3
echo "div2_power_mw = $&div2_power_mw"
echo "div15_power_mw = $&div15_power_mw"
* delay chain, each step searched in the one period before the next event
let fr = tf1 - 1.000000e-09
meas tran tck5 when v(xe.ck5)=0.6 rise=1 from=$&fr
let fr = tck5 - 3.333333e-10
meas tran tck when v(xe.ck)=0.6 rise=1 from=$&fr
let fr = tck - 3.333333e-10
meas tran tdo when v(op)=v(on) rise=1 from=$&fr
let fr = tdo - 1.666667e-10
meas tran tin when v(tp)=v(tn) fall=1 from=$&fr
let fb_delay_ps = (tf1 - tin)*1e12
let d_div2_ps = (tdo - tin)*1e12
let d_conv_ps = (tck - tdo)*1e12
let d_div3_ps = (tck5 - tck)*1e12
let d_div5_ps = (tf1 - tck5)*1e12
echo "fb_delay_ps = $&fb_delay_ps"
echo "note: div2 $&d_div2_ps ps, converter $&d_conv_ps ps, /3 and clock buffer $&d_div3_ps ps, /5 and fb inverter $&d_div5_ps ps"
* --- 6.5 GHz
alterparam fin = 6.5e9
reset
tran 2.5p 29.00n 0 2.5p
let r = 0
meas tran tf1 when v(fb)=0.6 rise=1 from=5n
let tf1s = tf1 + 10p
meas tran tf2 when v(fb)=0.6 rise=4 from=$&tf1s
let r = (tf2 - tf1)/4*6.5e9
echo "fb_ratio_6p5 = $&r"
if abs(r - 30) > 0.03
  set ok = 0
end
* --- 6.9 GHz
alterparam fin = 6.9e9
reset
tran 2.5p 27.61n 0 2.5p
let r = 0
meas tran tf1 when v(fb)=0.6 rise=1 from=5n
let tf1s = tf1 + 10p
meas tran tf2 when v(fb)=0.6 rise=4 from=$&tf1s
let r = (tf2 - tf1)/4*6.9e9
echo "fb_ratio_6p9 = $&r"
if abs(r - 30) > 0.03
  set ok = 0
end
meas tran i2 avg i(vdd2) from=5n
meas tran i15 avg i(vdd15) from=5n
meas tran vv avg v(vdd2) from=5n
let div2_power_mw_6p9 = -i2*vv*1e3
let div15_power_mw_6p9 = -i15*vv*1e3
echo "div2_power_mw_6p9 = $&div2_power_mw_6p9"
echo "div15_power_mw_6p9 = $&div15_power_mw_6p9"
* --- 7.3 GHz
alterparam fin = 7.3e9
reset
tran 2.5p 26.37n 0 2.5p
let r = 0
meas tran tf1 when v(fb)=0.6 rise=1 from=5n
let tf1s = tf1 + 10p
meas tran tf2 when v(fb)=0.6 rise=4 from=$&tf1s
let r = (tf2 - tf1)/4*7.3e9
echo "fb_ratio_7p3 = $&r"
echo "div_ok = $ok"
.endc
.end
