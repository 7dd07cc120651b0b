# div2: no division from 0.7 of the slow corner's smallest tank swing

**Seen.** Review L9: the divider bench drove 0.33 V a side, but the tank gives less. With
the regulated oscillator the smallest swing at slow (ss, 1.14 V, 125 C; band 7, vd 0.66 V)
is 0.41 V differential peak, so the bench drives 0.29 V (0.146 V a side). The first div2
(660 ohm loads, 12 um clock devices) gave no fb edge at slow from 0.20 or 0.22 V a side,
and at 0.25 V a side it lost 6.9 and 7.3 GHz. With 1.0 kohm loads it divided from 0.15 V
a side at 7.3 GHz but not at 5.5 GHz: there the balanced state (both outputs equal) stayed
stable from the operating point, and a kick started it (bistable).

**Cause.** The latches are tail-less: the clock devices' sources sit on vss, so a small
clock swing steers only part of their current, and the latches' regenerative gain
(gm x R) was below what the hold phase needs at 125 C.

**Fix.** Loads 1.0 kohm (rppd 2 x 7.5 um, from 660 ohm) for gain; clock devices 20 um
(from 12 um) with the bias diode 1.25 um (ratio 16, about 0.32 mA a clock device at rest),
so the clock steers more current. On the way: with a 1.67 um diode (ratio 12) the latches
stayed balanced at 5.5 GHz at the fast-hot crossing (a 2 uA, 20 ps kick decayed); 8 and
10 um latch pairs cured that but lost 7.3 GHz at slow-cold. Result, benches/div.py
(schematic): divides by 30 from 5.5 to 7.3 GHz at tt, slow, fast, slow-cold, fast-hot and
ff with wcs passives; not with ss devices and bcs passives (signoff/pending, crossings-div2).
Cost: div2's input is 42 to 44 fF a side (was 32 fF), which lowers the tank's frequency by
about 0.3 %; power 1.2 to 2.2 mW.
