# div2: no headroom for a tail device at 1.14 V

**Seen.** First cut of div2 (tail NMOS under each latch, clock pair, latch pairs, rppd
loads; 0.6 mA a latch). Quick transient of div2 alone at 6.9 GHz, 0.5 V a side, 10 fF
loads: at tt the outputs swung 80 mV and the tail node sat at 0.08..0.13 V; with the clock
and latch devices widened it divided at tt, but at the slow corner (ss, 1.14 V, 125 C) the
output swing collapsed to 60 mV around 0.95 V at 5.5, 6.2 and 6.9 GHz: both sides of each
latch carried about the same current.

**Cause.** Four levels (load, latch pair, clock pair, tail) at 1.14 V with the kit's
0.13 um VT of about 0.5 V: the latch pair's source sits about 0.7 V below the outputs, which
leaves about 0.25 V for the clock device and the tail together. The clock device ran in
triode with its source near 0.16 V, so the "off" side (gate 0.5 V) still conducted and the
clock no longer steered the current.

**Fix.** No tail: the clock devices' sources go to vss and their gates are biased, through
24 kohm rhigh resistors, at the voltage of the diode that sinks the 20 uA from ibias. At
rest the clock devices mirror that current; with the tank swing they carry more (1.51 mA
in all at tt with 0.5 V a side, 1.19 mA at slow, 1.74 mA at fast). With that, div2 divided
correctly at tt, slow, fast and the slow-cold crossing from 5.5 to 7.3 GHz
(the divider bench, now benches/div.py).
