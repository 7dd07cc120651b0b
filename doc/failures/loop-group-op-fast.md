# The oscillator group's operating point at fast with the wider core pair

Seen: clean-clone CI run of 2026-12-23 (09:13 UTC), loop bench at fast (schematic), with the
core's cross-coupled pair at 336 um / 0.13 um (the start-up margin's change, doc/vco.md): the
oscillator group's first-guess run (group0: `op`, then 60 ns from the preset) missed its
operating point by Newton, gmin and source stepping, and ngspice's transient op (its default:
100 ns steps up to 10 us, the tank free to oscillate without the preset's .ic) ran for over 25
CPU-minutes without ending; the run was stopped at 09:57 UTC. The same deck's op with 1 Tohm
from every node to ground converges at once and lands where the group sits (vp 0.670, vn 0.330,
ct 0.332 V); with ngspice's transient op cut to 1 ns it "finishes" away from DC (vp 0.418 V).
At tt and slow the group's op converges by gmin stepping (CI run 09:13, group0.log), and with
the shunt at tt it stalls (design run, stopped after 4 CPU-minutes).

Fix: benches/loop.py's batch() probes an op run alone with the transient op cut to 1 ns; where
the probe needed the transient op, the group's run takes the shunt, else it runs as before (tt
and slow unchanged). tests/test_loop_bench.py checks both ways.
