# pfd: reset overlap of half a nanosecond

**Seen.** The first PFD held up and dn together for 490 to 500 ps in lock (benches/pfd.sp,
tt: overlap 499.6 ps), a tenth of the reference period, during which every up/dn mismatch
and the pump's noise act.

**Cause.** The reset loop ran through the flip-flops' Q, a NAND, a dlygate4sd1_1, an AND
and then the kit flip-flop's own reset-to-Q_N path, which is slow: reset reaches Q_N
through the master and the slave's pass gate, 251 to 266 ps at tt (development runs with
the real refbuf and div15, /tmp/pfdh/e1, e3). The pulses ended only after all of it.

**Fix.** One a21oi gate makes the reset (NOT(qu AND qd) AND en), and each output pulse is
gated by the reset net itself through a buf_1 (xu = NAND(NOT Q_N, rsd)), so both pulses
end one gate after the reset, not after the flip-flops' reset-to-Q_N. Tried on the way
(tt, same deck): without the buf_1 the in-lock pulse never formed (the gate's output
reached only 0.57 V: a dead zone); with nand2_1 gates the pulse nodes did not settle in
150 ps and the up-dn offset rose from 13 ps at zero phase to 26 ps at +150 ps
(/tmp/pfdh/n1); nand2_2 gates hold it within 2 ps (/tmp/pfdh/n2). At the slow corner without
the buf_1 (nand2_2 gates, run /tmp/pfdh/n9s) dn never formed at zero or +150 ps phase
error: the buf_1 is the one gate delay that the pulses need. The overlap is now 176 ps
at tt, 251 ps at slow and 131 ps at fast (`signoff sim signoff/tias.toml pfd --corner C`), against 500
before; the bench's dz_gain_ratio (charge a cycle over phase at +-25 ps against +-150 ps)
is 1.08 at tt, 1.07 at slow and 1.06 at fast: no dead zone (a dead zone reads below 1; the 6 to 8 %
above 1 is the up-dn offset's change between the two orders of arrival, 4 to 7 ps at tt and
8 to 9 ps at slow, offset_ps_* in the bench).
