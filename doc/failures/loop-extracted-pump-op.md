# loop: the whole loop's operating point on the drawn pump

**Seen.** With the layout keys of pump, cmwin and tunelim in the Tias configuration (a working
copy, 2026-12-22), `signoff sim signoff/tias.toml loop --corner fast` stopped: the whole loop
started at vd 0.2497 V, not the preset 0.4432 V. The closed deck's operating point reported a
singular matrix at n.xip.xpump.x546.nr1#i1 (an internal node of one of the kit's resistors in the
extraction), failed dynamic gmin stepping and ended through true gmin stepping at a point that
had not taken the .ic values. A copy of that deck with rshunt=1e12 and no source stepping failed
its operating point outright ("timestep too small"); the same deck with the schematic cells
(tools/devsim --prepare, fast) took the preset (vd 0.437 V after 50 ps).

**Cause.** Not found. The extraction's resistor bodies are tied to ground only through signoff's
1e15 ohm, and the bench's .nodeset start covers only the oscillator group's nets, none of the
extracted pump's internal ones.

**Fix.** Not made: the layout keys are out of the Tias configuration again (signoff/pending,
layout-pump). Next: give the extracted nets a start (the pump's own operating point from a
pump-only run, as .nodeset), or find which drawn resistor leaves the node without a DC path.
