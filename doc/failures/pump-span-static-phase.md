# pump: static phase 28 ps at the low end of the span (vd 0.12 V)

Seen: pump bench at tt with the trim at the lock point (vd 0.45 V): static phase +0.1 ps
there, +28.5 ps at vd 0.12 V and -6.0 ps at 0.66 V; at slow +3.5 / +44.2 / -27.2 ps. The
balance runs showed vn losing about 5 fC a cycle more at vn 0.44 V than at the lock point,
with the DC currents matched within 0.8 %. Pulses alone at vp 0.56, vn 0.44 V (200 ps, tt):
the up source put 12.7 fC into vn against 15.0 fC at vn 0.30 V.

Cause: at vd 0.12 V the up source's cascode keeps only vd less the vn-level steering
switch's drop (about 70 mV at 80 uA through a 2 um switch at vn 0.44 V) as VSD, so it sits
at the edge of saturation and its pulse charge falls short.

Fix: the four vn-level steering switches 4 um (two fingers): the drop halves. Balance runs
at tt (code 8, net charge centre at vd 0.12 / 0.45 / 0.66 V): 2.9 / 0.5 / -0.2 fC against
4.9 / 0.2 / -1.0 fC before; 8 um switches gave no further gain (3.1 fC at 0.12 V). A wider
follower for the PMOS cascode's gate (lower VGS, more cascode VSD) helped at 0.12 V but took
VSD from the up source's main device at the top of the span: up/dn mismatch -6 % at vd 0.66
V, slow corner; it was not kept.
