# vco: slow regulation after start-up at the slow-cold crossing, vn 0.44 V

Seen (devsim run, ss, 1.14 V, -40 C, band 7, vd 0.12 V so vn 0.44 V, started from the
operating point): the core drew 5.0 to 5.7 mA for the first 30 ns, the amplitude was
0.9 V and the tuning curve of a sweep that began there rose and fell.

Cause: the tail has about 0.03 V there. When the tank starts, the pair's common source
drops by about 0.05 V (rectification of the swing), the triode tail's current doubles, and
the regulation loop slews (its amplifier gives 40 uA into about 5 pF on pg) for tens of ns.

Fix: none in the cell yet (the loop's start preset is vd 0.40 V, vn 0.30 V, where the core
starts regulated). The oscillator bench sweeps each band from the lowest vn up, so that
the core enters the low-headroom end already regulated.
