# filter: preset in fallback dragged the bias ladder

**Seen.** With preset and fallback both high, the first filter tied vn to vns through its
preset switch while the fallback switch held vn at vss: vns was pulled to vss through
about 1 kohm, and with it the whole ladder. benches/filter.sp with the old gating (vn's
preset switch on preset alone; development copy, run /tmp/pfdh/f0_tt, tt): vns moved by
-293 mV, the pump's reference tap vicp by -235 mV (Icp with it), and vp landed at 0.146 V
instead of the 0.40 V level. The preset also took vp to 0.70 V in fallback, where vd = vp:
a search then counted at vd = 0.70 V, near the band's low-frequency end.

**Cause.** One preset signal drove both switches whatever the mode, and the cell had no
level for vd = 0.40 V with vn at vss.

**Fix.** The switches' gates are decoded in the cell: pd = preset AND NOT fallback drives
the vp-vps and vn-vns switches, pf = preset AND fallback drives a third switch from vp to
vpf, which the level wires to the bias ladder's thl_n tap (0.3375 vdd, 0.405 V at 1.2 V).
New ports vpf and vdd (the decoding gates' supply). Same bench with the cell as built
(run /tmp/pfdh/f1_tt, tt): vns and vicp move by -0.02 and -0.01 mV, vp settles 1 uV from
thl_n, vn at 0.15 uV.
