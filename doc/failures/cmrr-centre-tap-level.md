# cmrr: unmet at slow and fast; the tank's level moves the frequency

**Seen.** benches/cmrr.py (schematic, nominal, no mismatch; `signoff sim signoff/tias.toml
cmrr --corner C --samples 0`), centre of tuning, band 3: cmrr_db 48.2 at tt, 30.0 at slow,
37.9 at fast, against 40. The bench's split of the common-mode sensitivity into the
varactor's control (w - ct) and the tank's level (ct): kc = +1.6 MHz/V at tt (design run,
64 ns), +22.7 MHz/V at slow, -6.3 MHz/V at fast; kv -648 to -755 MHz/V. ctlbuf's own part
(its finite loop gain, about 50 dB at vn 0.30 V) is about -2 MHz/V at every corner.

**Cause.** The frequency depends on the centre tap's level at fixed varactor voltage: the
oscillator core (its regulated current while oscillating, and the tank's level-dependent
capacitance), not the control buffer. The core's DC current is flat within 0.5 % over
vn 0.27 to 0.33 V at slow (operating point), so the dependence comes while oscillating.

**Fix.** Not yet: it belongs to the oscillator core. ctlbuf's contribution would stay under
1 MHz/V with 60 dB of loop gain, which alone does not reach 40 dB at fast.

**Settling of the bench.** The four points start alike from their operating points; their
common start-up drift cancels in the differences only after about 20 ns: at tt the ratio
read 27 dB over 4-8 ns, 48.2 over 28-40 ns and 48.0 over 40-64 ns; at slow 30.4 over
28-40 ns and 30.5 over 40-64 ns (64 ns design runs, TIAS_CMRR_TSTOP=64e-9). The bench reads
28-40 ns.
