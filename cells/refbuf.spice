* refbuf: CMOS receiver of the 50-ohm-driven reference (sine or square, 0.4 V pp to vdd pp).
.subckt refbuf ref_in ref vdd vss
* AC coupling into a self-biased inverter (sliced at its own trip point), then three
* inverters to ref: the PFD's ref input and the logic's clock (about 36 fF). Non-inverting.
* coupling: 1.0 pF (26 x 26 um MIM at 1.5 fF/um2): 25 times the first inverter's
* input capacitance (about 40 fF with its Miller part), so the 200 MHz swing
* reaches the gate within 4 %
xcc ref_in a cap_cmim w=26u l=26u
* feedback, about 100 kohm: with the inverter's gain of about 15 an input corner near
* 25 MHz with the 1 pF, well below 196 MHz; 6 uA of feedback ripples the input 15 mV
xrf o1 a vss rhigh w=0.5u l=30u
* first inverter, L = 0.26 um: at its trip point (about 0.55 V, self-biased) it
* draws about 45 uA at tt (25 slow, 80 fast, from an operating-point run of the
* same shape) while gaining about 15 on a 0.4 V pp sine; PMOS twice the NMOS
* centres the trip near vdd/2
xn1 o1 a vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xp1 o1 a vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2
* second inverter: same length and P/N ratio as the first, so its trip point
* matches the first stage's output centre (duty cycle kept at slow edges)
xn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.26u ng=1
xp2 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
* third inverter, minimum length: sharpens (fan-out 3 to the last stage, as div15's)
xn3 o3 o2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1
xp3 o3 o2 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
* output inverter: 5.2 um / 7.8 um into about 36 fF (the PFD's ref input, the level's
* route, the logic's clock root buffer and its input route): the load per width of div15's
* fb inverter (about 21 fF on 3 um / 4.5 um), so ref's edge at the PFD matches fb's
xn4 ref o3 vss vss sg13_lv_nmos w=5.2u l=0.13u ng=2
xp4 ref o3 vdd vdd sg13_lv_pmos w=7.8u l=0.13u ng=2
* wire estimate: the input node and the run from the last inverter to the cell's edge
cw1 a vss 2f
cw2 o3 vss 1f
.ends refbuf
