# Loop: the first correction's sign read from two instants

Seen: the first transistor loop at tt reported correction_ok = 0 with a change of
vd of +0.17 mV over the first enabled cycle, although the loop then locked.

Cause: the measure took vd at the first corrected reference edge and one period
later. The tank's 2f common mode puts millivolts of ripple on vp and vn (design
review R11), much more than the correction's own step, so two instants read the
ripple, not the correction. (The pump's enable kick of the same run made it worse.)

Fix: tias.measure.correction_sign_ok compares the mean of vd over the whole
reference cycle after the first corrected edge with its mean over the cycle before,
so the ripple averages out; its test holds a 5 mV ripple at 12 GHz on a known step.
