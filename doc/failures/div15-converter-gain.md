# div15: AC-coupled self-biased inverter had no gain at the slow corner

**Seen.** First CML-to-CMOS converter: in_p through 37 fF onto an inverter with a 50 kohm
rhigh feedback resistor, then two inverters. In the div2 + div15 transient at 6.9 GHz,
slow corner, the first inverter's output swung 0.29..0.81 V from 0.34 V at its input and
the clock into the /3 stayed between 0.45 and 1.13 V: the /3 did not count. Longer
(0.26 um) devices in the first two inverters were worse (0.34..0.63 V).

**Cause.** The self-biased inverter sits at its trip point, about 0.57 V, which at 1.14 V
and 125 C is barely above VT of both devices: little current, small gm, and a gain of
about 1.5 at 3.45 GHz.

**Fix.** An NMOS pair DC-coupled to div2's outputs (common mode near vdd - 0.25 V), a PMOS
mirror load and a 1.4 kohm rppd tail resistor: about 0.2 mA that does not depend on VT,
fully steered by div2's swing, then three inverters (1/2, 2/3.5, 4/6 um) to sharpen the
edges. Clock into the /3 now swings rail to rail at every corner up to 6.9 GHz input.
