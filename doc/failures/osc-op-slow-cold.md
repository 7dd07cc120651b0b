# Osc bench: no operating point at the slow corner's -40 C point

Seen: `signoff run`, bench osc at the slow corner (ss, 1.14 V, res/cap wcs), band 0
at -40 C, vd = 0.12 V (vn = 0.44 V, near the core's headroom ceiling): ngspice's
gmin stepping, source stepping and transient operating point all failed, so the
bench stopped. The same deck had run before div2's bias diode was halved.

Cause: a hard operating point, with the core at the edge of its headroom and the
kit's models at -40 C; no single node was singular.

Fix: the bench's decks set `.options rshunt=1e10` (1 Tohm from each node to ground,
1 pA a volt, far below any current in the group); the point then converges
(rerun of that deck by hand). gmin = 1e-10 and more gmin or source steps did not help.
Later the same failure came at tt (band 0, 27 C) with 1 Tohm after the VCO's tail filter changed; 10 Gohm converges every point of that deck (rerun by hand).
