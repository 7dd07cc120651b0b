# div15: the /3 divided by 6 at 6.9 GHz

**Seen.** (1) At tt, 6.9 GHz input, the /3 outputs toggled every 1735 ps (six clocks)
because the clock driver (1 um / 1.5 um) could not pull the clock below 0.43 V into its
4.5 um / 3 um load. (2) At the slow corner, 6.9 GHz, with a larger clock chain, flop b
missed edges: a and b toggled every second clock for the first nanoseconds (b stuck low,
so a' = NOR(a, b) = not a), and in one sizing never recovered. The path clock -> a (130 ps)
-> inverter ab (70 ps) -> flop b's first stage (60 ps) took one full 290 ps clock period.

**Cause.** Weak, slow clock edges out of the converter (its output was nearly sinusoidal)
and an undersized inverter between the two flops; a larger precharge device in each flop
also loaded the clock.

**Fix.** A third inverter in the converter chain; the ab inverter 1 um / 1.5 um; the
precharge PMOS of the /3 flops 1 um (it has a whole half period); the clocked NMOS stack
1.5 um. Then /30 holds from 5.5 to 7.3 GHz at tt, slow, fast and the slow-cold crossing
(the divider bench, now benches/div.py). The margin is small: a 1.7 kohm converter tail (0.03 mA less) lost
7.3 GHz at the slow corner and at the crossing, and a 20 % weaker div2 bias on top of it
lost 6.9 GHz at the slow corner.
