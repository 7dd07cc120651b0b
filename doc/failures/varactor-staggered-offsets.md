# varactor: staggered gate offsets, the first sizes

Seen (design runs, 2026-12-22, schematic): the first staggered varactor had four
segments, gates at vn - 0.19, vn, vn + 0.27 and vn + 0.48 V (offsets from 0.8 to 2 uA through
200 to 250 kohm of rhigh). Bands 3 and 4 at tt, 27 C (benches/dev/varactor_sweep.py, the osc
bench's deck and grid) gave a local gain of 222 to 444 MHz/V, rising from low to high vd,
where a model of the segments had given a flat gain.

Cause: above V_GB = +0.35 V the PMOS accumulates and its C rises again. The top segment
(vn + 0.48 V) sat at V_GB = +0.36 V at vd 0.12 V, and the swing took it to +0.66 V: its
C fell as vd rose (-56 fF/V at vd 0.12 V, tt, 27 C, from the large-signal C of the cell
driven by a 6 GHz, 0.30 V sine a side, a design script). The model's C(V) curve had started
at +0.4 V and held its end value beyond it. The 200 to 250 kohm R_g also gave a 120 ns time
constant at the gates, against the osc bench's 15 ns steps.

Fix: the C(V) sweep (benches/dev/varactor_cv.sp) now starts at +1.0 V; three segments
(vn - 0.25, vn, vn + 0.25 V), no offset above +0.25 V; R_g 10 to 13 kohm with 25 uA, so the
gates' time constant is 8 to 12 ns.

Second limit, kept: the low segment's sink needs its gate above about 0.1 V. A larger offset
(R_g 16.5 kohm, nominal vn - 0.30 V) lowered the gain at vd 0.12 to 0.15 V (141 against
154 fF/V of dC/dvd, tt, -40 C, the same large-signal C run): the sink leaves saturation as
vn falls and the swing reaches its drain. The low segment was widened (35 to 45 um a side)
instead.

Band centre: the segments add about 60 fF a side of C at vd 0.40 V, so bands 3 and 4 fell to
5.993 / 5.896 GHz at vd 0.40 V (tt, 27 C, design run). The bank's unit went from 65 to 44 fF
(MIM 6.56 to 5.4 um) and segment H from 40 to 34 um: 6.045 / 5.958 GHz.

Open (design runs 2026-12-22, 20:00 to 20:12): the low segment's NMOS sinks break the common-mode
rejection. cmrr bench at tt (design run, the varactor's vdd port connected): 13.6 dB against
46.8 to 52.9 dB with the first varactor. The cell alone at vd 0.40 V, tt: dC/dvcm -50 fF/V
against dC/dvd 254 fF/V (14.2 dB); with the sinks cut to 1 uA, -1.9 fF/V (42.5 dB). The
sink's drain, at about 0.05 V DC with a 0.28 V swing, leaves saturation and conducts
backwards on each trough, so L's gate DC follows the tank's level. The same effect shrinks
L's offset at large swing (0.270 V with a 0.05 V sine, 0.182 V with 0.36 V; slow, -40 C,
vd 0.12 V) and sets the slow corner's least gain. Not fixed: L's offset needs a source that
the swing cannot reach (the sink behind an RC that keeps the swing off its drain, with the
headroom that the RC's drop leaves, or L's offset made on the well side from a floating
current that nets to zero at vp).
