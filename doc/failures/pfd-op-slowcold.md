# pfd: operating point failed at the slow-cold crossing

**Seen.** benches/pfd.sp at slow process, 1.14 V, -40 C (tools/devsim --corner
slow --temp -40, run /tmp/pfd/b5_slowcold): "Transient op failed, timestep too
small"; gmin and source stepping both failed, so no figure came out. tt, slow
and fast ran.

**Cause.** The lock sampler's replica flip-flops reset themselves through their
own NAND, delay and AND, and the sample flip-flops had RESET_B tied high: at the
operating point these latches had no defined state, and the homotopy steps did
not settle them at the cold, slow corner.

**Fix.** en (low at start-up) now also drives the replicas' AND and the sample
flip-flops' RESET_B, so every flip-flop in the cell is held reset while en is
low. The operating point then converges at the crossing (gmin stepping still
fails there, source stepping succeeds). A side benefit: the sampler is idle and
ph_ok is 0 while the PFD is off. Adding `.options rshunt=1e12` also made the
old cell converge, but was not kept: the loop deck would need it too.

Also seen while designing: a phase-sweep deck stopped with "timestep too small"
at 167 ns at tt with a 20 ps maximum step, and ran with 10 ps; benches/pfd.sp
uses a 10 ps maximum step.
