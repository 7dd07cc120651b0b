Tias output buffer bench: outbuf from a tank-like source into adcload
* cells: outbuf adcload
* The tank stand-in: a sine pair of 0.5 V peak a side around 0.35 V through 100 ohm a side,
* at 6.0 GHz. outbuf's 20 uA bias from a source while the bias block is being designed.
* Prints out_swing_mv (differential peak at the ADC), out_rise_ps (20-80 % of the
* differential swing), outbuf_power_mw, outbuf_cin_ff (one side, 6 GHz, AC at the DC point).
.param fin=6.0g
vdd vdd 0 dc {vdd}
ib vdd ib dc 20u
vsp sp 0 dc 0.35 ac 1 sin(0.35 0.5 {fin} 0 0 0)
vsn sn 0 dc 0.35 sin(0.35 0.5 {fin} 0 0 180)
rsp sp tp 100
rsn sn tn 100
xo tp tn outp outn ib vdd 0 outbuf
xl outp outn 0 adcload
.control
ac lin 1 6e9 6e9
let outbuf_cin_ff = imag(-i(vsp)/v(tp))/(2*pi*6e9)*1e15
echo "outbuf_cin_ff = $&outbuf_cin_ff"
tran 2p 4n 0 2p
let vd = v(outp) - v(outn)
meas tran vmax max vd from=2.5n to=4n
meas tran vmin min vd from=2.5n to=4n
let out_swing_mv = (vmax - vmin)/2*1e3
echo "out_swing_mv = $&out_swing_mv"
let l20 = vmin + 0.2*(vmax - vmin)
let l80 = vmin + 0.8*(vmax - vmin)
meas tran t20 when vd=$&l20 rise=1 from=3n
meas tran t80 when vd=$&l80 rise=1 from=$&t20
let out_rise_ps = (t80 - t20)*1e12
echo "out_rise_ps = $&out_rise_ps"
meas tran iav avg i(vdd) from=2.5n to=4n
meas tran vv avg v(vdd) from=2.5n to=4n
let outbuf_power_mw = -iav*vv*1e3
echo "outbuf_power_mw = $&outbuf_power_mw"
.endc
.end
