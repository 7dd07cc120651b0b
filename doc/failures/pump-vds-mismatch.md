# pump: up/dn mismatch grew with vd (NMOS output conductance)

Seen: pump_dev bench at tt (plain far-side-switched sources, L = 2 um NMOS, L = 1 um PMOS, no
cascodes): the up total (P into vn + N from vp) ran from -4.5 % to +7.7 % against the dn total
over vd 0.12..0.66 V, and +10 % / -7.6 % at the compliance corners. A sweep of ID against VDS
showed the kit's NMOS gaining about 13 % from VDS 0.15 to 0.46 V even at L = 4 um (and in
weak inversion), the PMOS about 1 %.

Cause: in this pump the up devices always sit at the larger |VDS| when vd > 0 (N on vp, P on
vn) and the dn devices at the smaller; both errors add in the differential charge and no
sizing or static trim can follow them across vd.

Fix: a cascode on each up device whose gate follows the other node (NMOS cascode gate = vn +
VSG of a PMOS follower; PMOS cascode gate = vp - VGS of an NMOS follower), so each up device
copies the |VDS| of its dn twin. Result: -2.8 .. 0 % over the usable vd span at tt, slow and
fast. A dummy cascode on the dn devices was tried for symmetry and removed: in triode it ate
35 mV of the dn sink's 0.15 V compliance.

The up PMOS cascode is 24 um: a 96 um one gave a slow up edge and a long charge tail into vn
(a larger internal node to charge at each pulse).
