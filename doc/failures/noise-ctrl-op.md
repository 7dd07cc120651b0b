# The control-pair noise deck's second operating point at tt

Seen: clean-clone CI run of 2026-12-23 10:04 UTC, model bench at tt (schematic): the noise
estimate's control-pair deck (model/noise.py, ctrl_noise: the idle op and .noise, then the pump's
up and dn held on with the pair's holding sources at 1 mohm, a second op and .noise) missed its
second operating point by gmin and source stepping; ngspice's transient op ran until the run's
900 s limit and the bench stopped with NoiseError, so the tt model rows had no figure (the same
stage was reached and not passed in the run of 09:13). The deck's point is the 200 MHz lock
point from the model's tuning tables: vd 0.4406 V (vp 0.7203, vn 0.2797) since this session's
model bench sweeps through the filter cell at the window's measured centre; the same deck at vd
0.40 V converges by source stepping and finishes in under a minute (design run, 10:48 UTC), as
it did in earlier CI runs.

Tried after that run (design runs 10:50-10:58 UTC, schematic): an op with the pump held while the
pair is still held through R_HOLD before the 1 mohm holding finds every op, but its gmin stepping
prints "singular matrix" warnings, which the noise runs' check takes as a failure (noise.measure at
tt on the CI run's parameter set, 10:57); an intermediate 1 kohm holding still needed the transient
op. Not taken.

Fixed (model/noise.py): the pump-held runs are a deck of their own with vp and vn on ideal
sources in place of the idle deck's 10 Mohm holding altered to 1 mohm. Run at tt on the same CI
run's header, cells and parameter set (`python3 -m model.noise`, schematic, 2026-12-23 12:26-12:30
UTC): every op by gmin stepping, 2 Icp 153.7 uA, jitter 341.5 fs (estimate), 377 CPU-s for the whole
noise estimate. A fresh op of the old deck with the 1 mohm holding from the start (no alter) ran into
the transient op again. The 900 s limit by seconds is gone: every noise deck cuts ngspice's
transient op to 1 ns and fails when its log shows it (a DC op missed by gmin and source stepping
is a failure, bounded by their step counts).
