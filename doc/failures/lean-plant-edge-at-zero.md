# The ramp runner's compiled plant left the model's plant at a settled zero phase error

**Seen:** the clean-clone CI run of 2026-12-23 23:14 UTC stopped the model bench at fast in its
ramp runner: "the compiled plant departs from model.plant.Plant at cycle 397: ... 1 against 2
feedback edges". In that run's fast parameter set the loop of the runner's own check settles with
its feedback edge on the reference edge (0.00002 ps at cycle 396).

**Cause:** where a feedback edge falls within a femtosecond of the next reference edge, both
plants hand it to the next period, leaving the count of oscillator cycles a hair below zero.
model.plant clamps the first Newton guess of the next edge at zero; the compiled plant
(benches/logic/lean_plant.cpp) did not, so it put the edge at -0.77 fs and a second one just
before the period's end.

**Fix:** the compiled plant clamps that guess at zero as model.plant does. The runner's check
(benches/logic/lean.py, check_plant) on that run's parameter sets at tt, slow and fast, by hand
at 23:45 UTC: 6000 cycles each, flags alike, feedback edges within 1.1e-23 s.
