# pfd: the lock sampler cost half the loop's devices

**Seen.** The lock sampler (a replica flip-flop, NAND, delay and AND a side, two delay
gates a side, two sample flip-flops, an AND, an inverter and an output flip-flop) held 248
of the PFD's 358 transistors, about half of the transistor loop's CPU time.

**Cause.** It rebuilt the in-lock pulse (the replica) to sample up and dn after it, so it
repeated the costliest cells of the core.

**Fix.** The sampler compares the two input edges directly: a flip-flop clocked W after
ref samples fb (high if fb rose within W before), one clocked W after fb samples ref; ph_ok
(their AND, through a latch transparent while ref is low) is 1 when |phase error| < W,
whatever the overlap. W is one dlygate4sd3_1 a side. 108 transistors instead of 248; the
whole cell 232 instead of 358 (counted from the kit cells' netlists). Rows pfd_ok_* and pfd_off_* hold (sign-off runs).
