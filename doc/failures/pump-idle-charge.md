# pump: first pulse after an idle spell carries the wrong charge

Seen: the whole transistor loop at tt: after the PFD was held in reset for about 65 ns, the
first up/dn pair (ref leading by 97 ps) moved vd up by about 7 mV instead of down by about
3.5 mV, and the loop then lagged as if a slowly decaying charge error were present. The
pump_idle bench (real PFD held in reset 60 ns, enabled 1 ns before a ref edge; real filter
from vp 0.66 V, vn 0.34 V; charge of each pair from ammeters in series with the pump's
outputs, integrated from 0.5 ns before its ref edge to 0.5 ns before the next; q = charge into
vp minus charge into vn, negative = net up) with the pump as it stands:

| corner | off ps | q1 fC | q2 fC | q20 fC | q after a skipped cycle fC |
|--------|--------|-------|-------|--------|----------------------------|
| tt     | +100   | +3.11 | -13.77 | -14.17 | -10.92 |
| tt     | 0      | +16.87 | +0.13 | +0.25 | +3.38 |
| slow   | +100   | +4.55 | -11.11 | -11.47 | see run |
| slow   | 0      | +16.13 | +0.64 | +0.71 | +5.26 |
| fast   | +100   | -1.28 | -16.84 | -17.23 | see run |
| fast   | 0      | +15.14 | -0.28 | -0.13 | +2.18 |

So the first pair after a long idle carries about +15..17 fC (net dn) more than the periodic
pair, at every corner; after one skipped cycle (about 10 ns between pairs) the excess is
+2..5 fC, and the window of the skipped cycle carries a matching -2..-5 fC (the previous
pair's tail keeps draining).

Cause: node voltages at tt just before the first enabled ref edge (idle 60 ns) and just
before the third (periodic, 4.5 ns off): spu 0.81 / 1.01 V, spd 0.81 / 1.01 V, snu 0.44 /
0.21 V, snd 0.34 / 0.20 V, and the up path's cascode nodes pcu 0.41 / 0.64 V (on-state about
0.71 V) and ncu 0.66 / 0.47 V. Every switched node drifts for as long as its switch is off,
and the two cascode nodes of the up path (which the dn path does not have) drift by about
0.2 V more over a long idle than over one cycle. At the next pulse the up devices first have
to recharge pcu and ncu before their current reaches vn and vp: that charge is missing from
the up pulse, so the first pair after an idle spell is net dn. The unequal tail-balance
capacitors (50/73 fF) match the up and dn charge only for the periodic 5 ns spacing.

Tried first: bleeds on the four far-side switched nodes (a PMOS to vss on spu/spd gated by
up/dn, an NMOS from vdd on snu/snd gated by upb/dnb). pump_idle at tt: e1 (q1 - q20) +17.8 fC at
+100 ps and +16.9 fC at 0 ps, unchanged: they do not touch pcu and ncu.

Fix: current steering. The four pump currents run all the time (their far-side series devices
held on, kept only for the reference replicas' drop); each path's drain node is steered between
its output and a dummy node at the output's voltage (dmn follows vn, dmp follows vp, each a
5-transistor follower with 16 uA tail and 1 pF). up-P and dn-N share dmn, up-N and dn-P share
dmp, so the followers carry only the mismatch. No internal node of a pump path moves while it
is steered away. pump_idle with 2 um steering switches (q1, q20, q after the skipped cycle, fC):

| corner | off ps | q1 | q20 | q_skip | q1 - q20 |
|--------|--------|----|-----|--------|----------|
| tt     | +100   | -14.78 | -14.39 | -14.73 | -0.38 |
| tt     | 0      | +0.18 | +0.15 | +0.16 | +0.04 |
| slow   | +100   | -12.73 | -12.08 | -12.42 | -0.65 |
| slow   | 0      | -0.09 | -0.17 | -0.14 | +0.08 |
| fast   | +100   | -17.41 | -17.17 | -17.51 | -0.24 |
| fast   | 0      | +0.29 | +0.27 | +0.28 | +0.02 |

Cost: the pump's supply current rises from 168 uA to 338 uA at tt (all four sources and the two
followers run while idle).

Left weak: the steering switches' drop costs DC match at the compliance corners (pump_dev,
up/dn mismatch over the usable span 3.7 % tt, 4.5 % slow, 2.7 % fast against -2.0 % tt before;
at slow's vn 0.15 V / vp 0.94 V point 9.5 %, the dn sink at 51 uA). Widening the vn-level
switches to 6 um brought slow back to 1.4 % (6.1 % at the corner point) but moved the
periodic balance to +1.06 fC (tt) and +1.26 fC (slow); that needs a re-balance not yet done.
pump_lock at tt with the steering pump: q_diff_0 -0.36 fC, static phase -2.5 ps.
