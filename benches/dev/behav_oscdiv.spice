* behav_oscdiv: a behavioural oscillator and divide-by-30 for development decks only.
* Never a sign-off figure and never in the IP: it stands for the oscillator group and
* the dividers, fitted to the oscillator bench at the corner (f0 at vd0, slope kv),
* so that the loop around the transistor PFD, pump and filter can be closed first.
* The phase node ph counts feedback cycles: C = 1 nF, I = f_fb * 1 nA gives 1 V a cycle.
.subckt behav_oscdiv vp vn fb vdd vss f0=6e9 kv=-5e8 vd0=0.4 nd=30
bph vss ph i = 1e-9 * (f0 + kv * (v(vp) - v(vn) - vd0)) / nd
cph ph vss 1n
* fb: a CMOS square from the phase, sharpened by a kit buffer
bfb fbi vss v = v(vdd) * 0.5 * (1 + tanh(6 * sin(2 * pi * v(ph))))
xbf fb fbi vdd vss sg13g2_buf_1
* the control pair's loads: two varactors (about 6 pF behind 2 x 450 ohm) on vp,
* the buffer's input gate (about 1 pF) on vn
rvp vp vpv 225
cvp vpv vss 6p
cvn vn vss 1p
.ends behav_oscdiv
