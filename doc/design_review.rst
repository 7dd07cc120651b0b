Tias design review
==================

The plan (the Tias architecture) was reviewed before design work by reviewers who
had no part in it, given only the requirements and the plan; they worked
concrete cases by hand and recomputed the budgets. A second reading of the plan
found four more cases (S1-S4). This table keeps each finding with its failing
case, severity, the fix, and the test or run that covers it. A finding whose test
or run does not exist yet is **open** here and stands in ``signoff/pending``.

Status words: *covered* means the named test or run exists and ran in sign-off;
*open* means it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - Loop sign inverted: up sourced into vp, vd rose, the PMOS varactor's
       capacitance rose and frequency fell: positive feedback, vd to the rail.
     - blocks lock
     - Sign chain of the Tias architecture, section 1: up sources into vn and
       sinks from vp; lim_hi steps b up, lim_lo down; a high count steps b up.
     - Loop bench ``correction_ok`` (rows lock_tt_sign, lock_sign) and the lock
       rows: covered at every corner (the first correction read the wrong sign
       until the pump steered its currents, doc/failures/loop-first-pulse.md).
       Osc bench ``dfdvd_sign`` (row osc_dfdvd_negative): covered.
       cocotb case for each drift direction: open (logic not built).
   * - R2
     - Lock sampler inside the PFD's own reset pulse: sampling up OR dn at
       ref + 300 ps reads 1 at any phase; lock is never declared.
     - blocks the lock flag
     - Sample up at ref + T_rep + W and dn at fb + T_rep + W, T_rep a replica of
       the in-lock pulse from the same kit cells, W = 300 ps.
     - PFD bench at every corner: ph_ok 1 at 0 and +-150 ps, 0 at +-600 ps
       (rows pfd_ok_*, pfd_off_*): covered.
   * - R3
     - Sticky loss-of-lock starts searches after each bank step; a failed
       search repeats forever.
     - misses ramp_no_search
     - Sticky bit in STATUS only; automatic search after 10,000 live unlocked
       cycles and no search_fail; lock detector blanked 512 cycles after a bank
       step; a mode change clears lol.
     - Model rows ramp_no_search, ramp_relock; cocotb cases: open (model and
       logic not built).
   * - R4
     - Band step wider than the tuning between the thresholds: the bank
       ping-pongs; bands leave gaps at the slow-cold crossing.
     - misses ramp rows, band_overlap
     - Varactor sized for at least 1.6 steps between the thresholds at every
       corner and at -40, 27, 125 C; two varactor lengths; 0.1 % search
       resolution.
     - Osc bench ``span_steps_min`` at -40, 27 and 125 C at each corner (row
       osc_span_steps): covered; band_overlap row: covered.
   * - R5
     - Constant-gm pump current spreads the loop gain beyond the bandwidth and
       margin rows at slow/204 MHz and fast/196 MHz.
     - misses loop_bandwidth, phase_margin
     - Icp = V/R, V from the rppd ladder on vdd, R an rppd matched to the
       filter's: Icp x R tracks vdd alone.
     - Pump built so. Model rows loop_bandwidth, phase_margin at 196, 200,
       204 MHz at every corner: open (model not built).
   * - R6
     - The window's PMOS follower on vp runs out of headroom at the slow-cold
       crossing; the window runs away.
     - misses range rows at the crossing
     - NMOS follower on vp, PMOS on vn; references through an equal follower
       pair; vcm 0.50 +- 0.02 V.
     - cmwin built so; its development deck (benches/cmwin.sp) ran at tt, slow,
       fast and the slow-cold crossing: trip points within 1.74 mV of the
       ladder's window over vd 0.12 to 0.66 V (schematic). A sign-off row at
       every corner: open.
   * - R7
     - Fallback: vn an open integrator, lim flags persist, wrong bank steps;
       switching back crushes the tail.
     - misses fallback_lock
     - In fallback vn held at vss through the filter's switch, cmwin off; a
       mode change clears lol and starts no search.
     - Filter's fallback switch and ctlbuf power-down built. Model row
       fallback_lock and the cocotb mode-change case: open.
   * - R8
     - COUNT cannot hold the expected count of 256 in 8 bits; the search goes
       the wrong way.
     - can break the search
     - 11-bit counter, expected 1024; COUNT reads count - expected, saturating
       signed, plus COUNT_HI.
     - Logic bench register case: open (logic not built).
   * - R9
     - CPU time of the transistor loop had no margin against the CI budget.
     - threatens the lock rows' run
     - Measure the loop's CPU time a corner in the first loop and record it;
       split runs if over 30 minutes; CI aims at 30 minutes on 8 cores.
     - Loop bench prints ``cpu_band_s``, ``cpu_settle_s``, ``cpu_closed_s``;
       recorded in doc/loop.md (25 to 26 minutes a corner, under the 30 that
       would call for the split runs): covered.
   * - R10
     - Near a band's edge at the fast corner the bandwidth fell below 2.5 MHz.
     - misses loop_bandwidth
     - R4's flatter gain and R5's Icp x R.
     - Model bandwidth row at each lock point: open.
   * - R11
     - The tank's 2f common mode couples through the varactors onto vp.
     - degrades spur, window, CMRR above DC
     - vp reaches the varactors through R_ct with C_f to ground (a low-pass
       matched to ctlbuf's bandwidth).
     - Varactor cell built so. 2f ripple on vp in the loop bench and the cmrr
       bench at DC and 1 MHz: open.
   * - D1
     - A source follower after the op-amp cannot carry the core's 4 mA at the
       centre tap within the slow-cold headroom.
     - decision
     - The buffer's second stage is the NMOS whose drain is the centre tap,
       Miller-compensated, as in the paper's circuit.
     - ctlbuf bench at every corner: centre tap against vn over the usable
       span, loop gain, unity-gain bandwidth (rows ctlbuf_*): covered. cmrr
       row under mismatch: open.
   * - S1
     - Closing the loop at a bad phase after a search can drive vn above its
       ceiling (slow, -40 C, 1.14 V) and stop the oscillator; up then stays high.
     - can block lock
     - The PFD is held in reset by its enable until the loop closes (built in
       the PFD). A ceiling on the pump's source into vn: open.
     - A closing-transient run at the slow-cold crossing from a 0.9-cycle phase
       error: open.
   * - S2
     - The phase-margin figure leaves out the lag of both control paths (ctlbuf
       and R_ct-C_f at 40 MHz: 5 degrees at 3.5 MHz crossover).
     - can miss phase_margin
     - Both paths aimed at 100 MHz or more; the model is to take ctlbuf's
       measured response, R_ct and C_f. Confirmed by the loop runs: the two
       varactor cells put 2 x 3 pF of C_f behind 2 x 450 ohm on vp, so vp sees
       about 8.4 pF against 3.4 pF on vn; a behavioural-oscillator run with that
       load cut to 0.6 pF undershot 41 ps instead of 47 ps. A shared C_f on one
       node of both varactors (a differential virtual ground at f0) would let it
       shrink: open.
     - ctlbuf bench ugbw at every corner (row ctlbuf_ugbw); model with both
       lags: open.
   * - S3
     - Bandwidth and margin checked only where a search lands, not across the
       whole span between the thresholds where the loop can stay.
     - can miss loop_bandwidth
     - The model is to linearise the loop across the span between the
       thresholds for every band and temperature and print the worst.
     - Model rows: open.
   * - S4
     - A search trial above 6.3 GHz can make the /3 stage miss edges; the count
       reads low and the search walks away from lock.
     - can block lock
     - The dividers must divide by 30 up to 6.9 GHz at every corner and the
       crossing.
     - Divider bench at 5.5, 6.0, 6.5, 6.9 and 7.3 GHz at every corner, driven
       with the tank's smallest swing, 0.33 V a side (row div_ratio): covered;
       the slow-cold crossing ran once by hand, ratio 30 at every frequency.
