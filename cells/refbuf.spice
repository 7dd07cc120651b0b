* refbuf: CMOS receiver of the reference (Tias architecture, section 2).
* The reference arrives from a 50 ohm source: a sine or a square with real edges,
* 196..204 MHz, 0.4..1.2 V peak-to-peak AC-coupled, or a CMOS-level square.
* A MIM coupling capacitor feeds a self-biased inverter (an rhigh feedback
* resistor holds its input at its own trip point, so any input level and common
* mode is sliced at its centre), then three inverters sharpen the edges and drive
* ref: the PFD's ref input and, in the full IP, the logic's clock (about 20 fF).
* Non-inverting overall (four inverters). Sizes from operating-point and
* transient runs with tools/devsim (tools/tables gm/ID tables not used: the
* devices switch).
.subckt refbuf ref_in ref vdd vss
* coupling: 1.0 pF (26 x 26 um MIM at 1.5 fF/um2): 25 times the first inverter's
* input capacitance (about 40 fF with its Miller part), so the 200 MHz swing
* reaches the gate within 4 %
xcc ref_in a cap_cmim w=26u l=26u
* feedback: rhigh w = 0.5 um, l = 30 um, about 100 kohm: with the inverter's gain
* of about 15 it sets a small-signal input corner near 25 MHz with the 1 pF
* (well below 196 MHz); the large-signal bias time constant is 100 ns; the
* feedback current (6 uA) ripples the input by only 15 mV a half cycle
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
* third inverter, minimum length: sharpens (fan-out about 3 to the last stage)
xn3 o3 o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3 o3 o2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* output inverter: 3 um / 4.5 um drives about 40 fF (PFD ref input and the
* logic's clock tree input) with edges near 40 ps
xn4 ref o3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp4 ref o3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
.ends refbuf
