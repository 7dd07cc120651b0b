# The model's comparator deck stalled with the bias cell's outputs open

**Seen:** `signoff sim signoff/tias.toml model --corner tt` (schematic, 2026-12-23 22:37 UTC, the
core's wider pair, ib_out's V/R part and version 4's cells together) stopped in the comparator
deck's fast pass at 27 C: "Timestep too small ... trouble with node xbias.nb" at 6.54 us, where
the vp/vn ramp turns.

**Cause:** the deck keeps the bias cell, tunelim and cmwin only, so the bias cell's current
outputs for the core, ctlbuf, pump, div2 and outbuf were left open (rshunt 1e10). Open, ib_out's
new V/R mirror output runs into its rail, and the run lost its time step. With the bias cell
before ib_out's V/R part (version 4's cells alone) the same deck ran.

**Fix:** the deck holds each output that no kept block loads at vdd/2, as its block's input would
(model/characterise.py, BIAS_UNLOADED_COMP). By-hand runs of the failing deck (22:50 UTC): with
the outputs held it runs through; with the earlier bias cell, held and open, the trips of the
fast pass agree within 2 ns of a 13 us ramp (the second pass reads the trips themselves).
