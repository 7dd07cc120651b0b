# vco: the tail's regulation loop rang, then drifted

Seen (devsim runs of the oscillator group, tt, band 3, vd 0.40 V, 60 ns): with the first
regulation amplifier the core current rang between 3.25 and 3.65 mA with a period of about
20 ns and the frequency by +-15 MHz. Loop gain at the operating point (.ac with the
amplifier's output current shorted and a current injected at pg): unity gain at 41 MHz,
20 deg of phase margin. After the first fix the frequency still drifted 2 to 5 MHz over
40 ns.

Causes: (1) the replica's drain is a high-impedance node, so its pole sat inside the loop;
(2) a 4 um long mirror in the folded cascode put a second pole near 80 MHz; (3) the V/R
amplifier, with 0.55 pF on its output and a 10 uA diode sharing its bias with the folding
sources, settled in tens of ns; (4) a 5 kohm from the replica's drain to the filtered tail
node, through a 5.2 kohm filter, doubled the amplifier's 7 mV systematic offset.

Fix: 5 kohm from the replica's drain to the tail node's filter output, the filter's
resistor 1 kohm (its capacitor 1.8 pF); mirror L = 1 um; the V/R amplifier at 20 uA with
0.2 pF; the folding sources' diode at 40 uA with 0.34 pF to vdd. Loop gain after the fix:
unity gain 29 to 53 MHz, 58 to 71 deg (tt, fast, slow-cold). The group settles within
0.5 MHz of its 60 ns frequency 20 ns after start-up.
