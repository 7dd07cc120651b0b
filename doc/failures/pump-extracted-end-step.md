# pump bench: "timestep too small" at the last time point on the extracted pump

Seen: `signoff sim` of the pump bench with the drawn pump, cmwin and tunelim (their layout keys in
the Tias configuration) at tt, 22 Dec: the trim run stopped with "Timestep too small; time =
3.65e-08, timestep = 1.25e-23: trouble with node van#branch", at its very last time point (36.5 ns);
the data up to 36.5 ns were complete. The schematic cells ran the same deck to its end.

Cause: each run ended 0.5 ns after its last cycle, on the 10 ps grid of its largest step. The sum
of the steps fell a few ulps short of the end, and ngspice took a last step of 1.25e-23 s; at that
step the filter's 50 pF (C/dt about 4e12 S) and the extraction's coupling capacitors leave a matrix
whose Newton iteration did not converge, and no smaller step exists. It is not a floating node, a
0-area device or a model parameter: the same deck with its end moved 3.3 ps (36.5033 ns) ran to
the end (77 s against 75 s of CPU), and the figures before the end are the same.

Fix: benches/pump.py ends every run 3.3 ps off the step grid (END_PAD), so the last step is a few
picoseconds long. The measured cycles and every check are unchanged.
