Tias design review
==================

The plan (the Tias architecture) was reviewed before design work by reviewers who
had no part in it, given only the requirements and the plan; they worked
concrete cases by hand and recomputed the budgets. A second reading of the plan
found four more cases (S1-S4). The first loop on transistors was then read as a
review (L1-L17), the changes it brought were reviewed once more (V1-V4), and the loop at
every corner was read and measured again (K1-K8). This table keeps each finding with its failing
case, severity, the fix, and the test or run that covers it. A finding whose test
or run does not exist yet is **open** here and stands in ``signoff/pending``.

Status words: *covered* means the named test or run exists and ran in sign-off;
*open* means it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 28

   * - R1
     - Loop sign inverted: up sourced into vp, vd rose, the PMOS varactor's
       capacitance rose and frequency fell: positive feedback, vd to the rail.
     - blocks lock
     - Sign chain of the Tias architecture, section 1: up sources into vn and
       sinks from vp; lim_hi steps b up, lim_lo down; a high count steps b up.
     - Loop bench correction_ok (rows lock_tt_sign, lock_sign) and the lock rows at
       every corner; correction_ok is now net of C1's drift (L13). Osc bench
       dfdvd_sign and dfdvd_sign_full (rows osc_dfdvd_negative,
       osc_dfdvd_full). Logic bench cases drift_up and drift_down check each
       step's sign: covered.
   * - R2
     - Lock sampler inside the PFD's own reset pulse: sampling up OR dn at
       ref + 300 ps reads 1 at any phase; lock is never declared.
     - blocks the lock flag
     - Sample up at ref + T_rep + W and dn at fb + T_rep + W, T_rep a replica of
       the in-lock pulse from the same kit cells, W = 300 ps.
     - PFD bench at every corner, driven by the real refbuf and div15: ph_ok 1 at 0
       and +-150 ps, 0 at +-600 ps (rows pfd_ok_*, pfd_off_*): covered. The
       sampler as built compares the two input edges directly (a delay of W
       and a flip-flop on each side) instead of sampling up and dn after a
       replica of the in-lock pulse: the same function, with no replica to
       drift from the PFD's new overlap (doc/failures/pfd-sampler-cost.md).
       This departs from the architecture's words and has not had a review
       of its own.
   * - R3
     - Sticky loss-of-lock starts searches after each bank step; a failed
       search repeats forever.
     - misses ramp_no_search
     - Sticky bit in STATUS only; automatic search after 10,000 live unlocked
       cycles and no search_fail; lock detector blanked 512 cycles after a bank
       step; a mode change clears lol.
     - Logic bench cases drift_up, drift_down, search_cannot_land (no retry),
       mode_change, lol_sticky_no_search (rows logic_bench, logic_cases) and
       the fault logic_sticky_lol_search; model bench rows ramp_no_search
       and ramp_relock (the RTL in Icarus under cocotb around the model at
       each corner): covered.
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
     - Pump built so. Model bench rows loop_bandwidth and phase_margin at the lock
       points of 196, 200 and 204 MHz at every corner, and the project's row
       model_lock_pm: covered (the two locked rows are unmet over the span
       between the thresholds, S3 and V2).
   * - R6
     - The window's PMOS follower on vp runs out of headroom at the slow-cold
       crossing; the window runs away.
     - misses range rows at the crossing
     - NMOS follower on vp, PMOS on vn; references through an equal follower
       pair; vcm 0.50 +- 0.02 V.
     - cmwin bench at every corner (row cmwin_trip: trip points against the
       ladder's window over vd 0.12 to 0.66 V; row cmwin_polarity: cm_dn alone
       fires above the window and cm_up alone below it, the window fault's
       row) and the window's pull in the pump_window bench (row
       pump_window_pull); crossings recorded in doc/crossings.md: covered.
   * - R7
     - Fallback: vn an open integrator, lim flags persist, wrong bank steps;
       switching back crushes the tail.
     - misses fallback_lock
     - In fallback vn held at vss through the filter's switch, cmwin off; a
       mode change clears lol and starts no search.
     - Filter holds vn at vss in fallback, ctlbuf powers down; model bench row
       fallback_lock from the pump's measured fallback currents; logic bench
       case mode_change both ways: covered.
   * - R8
     - COUNT cannot hold the expected count of 256 in 8 bits; the search goes
       the wrong way.
     - can break the search
     - 11-bit counter, expected 1024; COUNT reads count - expected, saturating
       signed, plus COUNT_HI.
     - Logic bench case registers: every register read and written, COUNT
       saturating both ways: covered.
   * - R9
     - CPU time of the transistor loop had no margin against the CI budget.
     - threatens the lock rows' run
     - Measure the loop's CPU time a corner in the first loop and record it;
       split runs if over 30 minutes; CI aims at 30 minutes on 8 cores.
     - Loop bench prints cpu_*_s (17 to 20 minutes of one core a corner,
       doc/loop.md); CI prints its wall and CPU time; split runs not needed:
       covered. The 15-minute aim of a later plan is not reached.
   * - R10
     - Near a band's edge at the fast corner the bandwidth fell below 2.5 MHz.
     - misses loop_bandwidth
     - R4's flatter gain and R5's Icp x R.
     - Model bench bandwidth at each lock point and over the span (bw_min_mhz):
       covered; unmet over the span (S3, V2).
   * - R11
     - The tank's 2f common mode couples through the varactors onto vp.
     - degrades spur, window, CMRR above DC
     - vp reaches the varactors through R_ct with C_f to ground (a low-pass
       matched to ctlbuf's bandwidth).
     - Varactor cell built so (one shared node, R_ct about 1 kohm, C_f 1 pF). Loop
       bench prints vp_2f_mv; cmrr bench prints cmrr_1mhz_db and
       vp_ripple_mv: covered. Open in signoff/pending: the ratio at 1 MHz is
       under 40 dB at tt and slow (37.4 to 38.1 dB tt, 36.0 to 36.5 slow, 39.1
       to 40.1 fast over 10 samples; cmrr bench, sign-off runs by hand
       2026-12-22): the paths' lags differ.
   * - D1
     - A source follower after the op-amp cannot carry the core's 4 mA at the
       centre tap within the slow-cold headroom.
     - decision
     - The buffer's second stage is the NMOS whose drain is the centre tap,
       Miller-compensated, as in the paper's circuit.
     - ctlbuf bench at every corner (rows ctlbuf_tracking, ctlbuf_ugbw, ctlbuf_pm)
       and at the crossings; cmrr row under mismatch at every corner:
       covered and met (the core's tail capacitor and cascoded reference took
       the centre-tap sensitivity from +23 MHz/V at slow to under 3 in
       magnitude; doc/failures/cmrr-centre-tap-level.md).
   * - S1
     - Closing the loop at a bad phase after a search can drive vn above its
       ceiling (slow, -40 C, 1.14 V) and stop the oscillator; up then stays high.
     - can block lock
     - The PFD is held in reset by its enable until the loop closes (built in
       the PFD). A ceiling on the pump's source into vn: a comparator on vn
       against 0.395 vdd stops the up source and the window's source into vn.
     - Pump bench step 6, row pump_vn_ceiling at every corner: covered; with
       up held high at the slow-cold crossing vn holds at 0.451 V (was 0.53;
       schematic, benches/dev/pump_stuck_up.sp) but peaks up to 0.504 V for a
       few ns while C1 charges (doc/failures/pump-vn-ceiling.md). The
       0.9-cycle closing at the slow-cold crossing was run twice by hand
       (doc/crossings.md): the PFD took the feedback edge first both times
       and the loop closed from 0.1 cycle with dn first (vn peak 0.244 V); a
       closing that starts with up held is not yet shown. Open in
       signoff/pending.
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
     - ctlbuf bench ugbw at every corner (63 MHz at slow, 89 tt, 124 fast); the
       model takes both control paths' measured .ac response (model bench,
       tests/test_model.py's lag test): covered. The 100 MHz aim is not
       reached: open in signoff/pending.
   * - S3
     - Bandwidth and margin checked only where a search lands, not across the
       whole span between the thresholds where the loop can stay.
     - can miss loop_bandwidth
     - The model is to linearise the loop across the span between the
       thresholds for every band and temperature and print the worst.
     - Model bench linearises the loop over the span between the thresholds for
       every band and temperature (bw_min_mhz, bw_max_mhz, pm_deg): covered;
       the locked rows are unmet there (band 7's ends, V2).
   * - S4
     - A search trial above 6.3 GHz can make the /3 stage miss edges; the count
       reads low and the search walks away from lock.
     - can block lock
     - The dividers must divide by 30 up to 6.9 GHz at every corner and the
       crossing.
     - Divider bench (command bench div) at 5.5, 6.0, 6.5, 6.9 and 7.3 GHz at every
       corner, driven at 0.7 of the corner's own smallest tank swing (row
       div_ratio): covered; crossings in doc/crossings.md (fails with ss
       devices and bcs passives at 125 C, 1.14 V: pending crossings-div2).
   * - L1
     - The loop bench predicted the lock point without the filter's C2 and wires;
       the loop closed on a 7 MHz frequency step.
     - blocks the lock rows
     - Lock point from the oscillator group with the real filter cell on the pair,
       checked on the whole deck's own open phase (restart at a secant step
       if more than 0.5 MHz off); RC at ctlbuf's input (2 kohm, 0.5 pF).
     - Loop bench open_ferr_mhz, row loop_open_ferr (within +-1 MHz) at every
       corner; lock rows: covered.
   * - L2
     - Nothing checked that the run had settled; a row could pass by chance.
     - a pass by chance
     - Run until the mean of the last ten cycles is within 5 ps of the ten before,
       checked every 5 cycles from cycle 30, capped at 100 cycles (ngspice
       pipe mode).
     - Loop bench settle_drift_ps and cycles_run; row loop_settle_drift at every
       corner: covered.
   * - L3
     - count_err = -1 was the window's ends falling between output edges.
     - false figure
     - Whole output periods between the output edges nearest each end of the
       window.
     - tests/test_measure.py: edges 1 ps either side of both ends, in all four
       orders: covered.
   * - L4
     - The osc bench read frequency 3.5 to 5.5 ns into each run; settled runs
       differ by 10 to 18 MHz.
     - misses the model's gain
     - One transient a band and temperature, vd stepped from a settled first point;
       a 60 ns check run a corner.
     - Osc bench settle_err_mhz, row osc_settle: covered and met (0.82 MHz tt,
       0.34 slow: signoff sim osc by hand on the final cells, 2026-12-22; each
       step settles by its size, the bias cell's currents as DC sources in the
       sweeps, doc/failures/osc-bench-settling.md).
   * - L5
     - At slow and -40 C the top bands' df/dvd reversed below vd = 0.17 V.
     - can block lock at slow-cold
     - Varactor and voltage plan keep df/dvd negative over vd 0.12 to 0.66 V with
       at least a third of the band's mean gain.
     - Osc bench rows osc_dfdvd_full (met) and osc_gain_min (>= 0.33): covered;
       osc_gain_min unmet at slow (band 7 at -40 C flat over vd 0.12 to 0.15
       V; pending). Six attempts in doc/vco.md; the sixth, staggered gate
       offsets (candidate cells in benches/dev), reaches 0.30 at slow and
       breaks cmrr, so it is not in the cells.
   * - L6
     - The VCO tail left saturation over most of the vn span; core current fell up
       to 39 %; it followed the constant-gm bias 2.5 to 6.6 mA.
     - can block lock at slow-cold; misses cmrr
     - Core current regulated by a replica at the tail's own V_DS against a V/R
       reference built in the cell.
     - vco bench rows osc_tail_var (<= 5 %), osc_core_ratio (<= 1.5), osc_core_max
       at every corner: covered; crossings in doc/crossings.md (with the pair
       at 336 um / 0.13 um: 0.73 to 4.54 % over the four, most at slow-cold;
       gm margin 2.59 to 3.11; runs of 2026-12-23 20:38-20:54 UTC; the
       attempts before it in doc/failures/vco-crossing-tail-var.md).
   * - L7
     - Two varactor cells put 2 x 3 pF of C_f on vp; PM 46.5 to 49 deg.
     - misses phase_margin
     - One C_f of 1 pF on the varactors' shared node; C2 0.5 pF on vp and 1.0 pF on
       vn so both nodes carry about 1.6 pF; filter re-derived (R 4.5 kohm,
       C1 50 pF) for PM >= 60 deg with both lags.
     - vco bench prints the nodes' loads; benches/dev/ctlnet.py (.ac of the control
       network on transistors, doc/filter.md); filter bench row filter_c1 (C1
       of each node within the MIM corners of 50 pF, the C1 fault's row);
       model rows loop_bandwidth and phase_margin: covered (met at the lock
       points, unmet over the span: V2).
   * - L8
     - Fallback starved the up sink (vn at vss left its cascode no V_DS): 290 to
       550 ps of static offset.
     - misses fallback_lock
     - In fallback the up sink's cascode becomes a switch.
     - Pump bench fallback charge a pulse pair at vp 0.19, 0.30, 0.45, 0.61 V, row
       pump_fallback_phase at every corner; model row fallback_lock:
       covered.
   * - L9
     - div2 was tested at 0.33 V a side; the slow-cold tank gives 0.23 V.
     - can block lock at slow-cold
     - div2 resized (1 kohm loads, 20 um clock devices); the div bench drives 0.7
       of the corner's smallest swing, measured in the bench.
     - div bench, row div_ratio at every corner; crossings: covered (no division
       with ss devices and bcs passives: pending crossings-div2).
   * - L10
     - ctlbuf's output device was in triode at fast-hot; ct - vn -11 to -13 mV.
     - misses tracking at the crossing
     - Output NMOS 720/0.36 um, saturated at the vn floor with the largest core
       current; Miller 0.43 pF with 600 ohm, now 0.73 pF with 3.4 kohm for the
       core's wider pair (K4).
     - ctlbuf bench rows at every corner and the crossings (tracking 0.4 to 3.8
       mV, runs of 2026-12-23 20:24-20:57 UTC): covered.
   * - L11
     - The output buffer's tails were in triode at slow; 0.2 V differential into
       the ADC.
     - degrades the output
     - Tails with headroom (stage 2 at 6.5 mA, now 7.8 mA at tt from ib_out of
       10 uA constant-gm plus 14 uA V/R).
     - div bench row outbuf_swing (>= 300 mV) at every corner (390 to 597 mV)
       and the four crossings (363 to 516 mV; doc/crossings.md, runs of
       2026-12-23 20:24-20:57 UTC; 243 mV at slow-cold before the V/R part):
       covered.
   * - L12
     - Off bank switches conducted at fast-hot.
     - degrades tank Q and jitter
     - Off switches' nodes pulled to vdd from the inverted bit.
     - vco bench prints tank_q at every corner (7.0 to 7.2 with the pair at
       336 um / 0.13 um) and at the crossings: covered.
   * - L13
     - correction_ok could read 1 from C1's drift alone.
     - a pass by chance
     - The drift of the cycles before the enable is subtracted.
     - tests/test_measure.py: drift alone reads 0 in both signs; a wrong-signed
       correction smaller than the drift reads 0: covered.
   * - L14
     - Missing wire estimates, doubled ones, wrong figures in comments, row
       osc_span_steps at 1.43.
     - degrades the estimates
     - Wire estimates on every cell; comments true; osc_span_steps at 1.6.
     - Every cell re-read and edited with its wire estimates and comments (the
       cells as committed); row osc_span_steps >= 1.6: covered. vp and vn
       still carry a wire estimate in both the filter cell and the level.
       The drawn cells pump, cmwin and tunelim have held none since their
       layout passed LVS (its extraction gives their wires), but the Tias
       benches still simulate those schematics, so until the drawn block is
       back in the loop these three cells run without wire loads: open
       (signoff/pending, layout-pump: the pump benches meet their rows on the
       extraction at tt, the whole loop's operating point on it failed at
       fast).
   * - L15
     - Unequal PFD input edges: up 24.6 ps wider than dn at zero error.
     - lock_phase margin; spur
     - Both inputs through equal buffers in the PFD.
     - pfd bench with the real refbuf and div15 edges, row pfd_width_diff (<= 5
       ps): covered and met (1.36 / 1.70 / 0.90 ps at tt / slow / fast,
       sign-off runs by hand 2026-12-22; div15's fb through refbuf's last two
       inverters).
   * - L16
     - The pump's dummy followers sat 25 mV off; -12 ps at the lock point's low vn.
     - lock_phase margin; spur
     - Two-stage dummy followers.
     - Pump bench row pump_dummy_tracking (<= 5 mV) at every corner; static phase
       over vd 0.12 to 0.66 V printed: covered (stretch row
       static_phase_stretch 25.5 ps at slow).
   * - L17
     - PFD reset overlap 490 to 500 ps.
     - spur and in-band noise
     - Reset through one a21oi and a buffer: 176 ps at tt, 251 at slow, 131 at
       fast.
     - pfd bench overlap_ps and dz_gain_ratio at every corner; pump bench spur with
       window events (row ref_spur); jitter estimate weights the pump's
       noise by the overlap: covered.
   * - V1
     - The stack does not close by saturation alone at slow-cold.
     - blocks the L6 rows
     - Core current regulated (replica at the tail's V_DS, amplifier).
     - vco bench rows osc_tail_var and osc_core_ratio; gm margin at slow-cold
       3.11 with the pair at 336 um / 0.13 um (1.94 before; K4): covered.
   * - V2
     - The loop was centred on 450 MHz/V against 532 to 777 measured.
     - misses loop_bandwidth
     - Filter centred on 600 MHz/V; gain spread to be bounded to 1.9.
     - Osc bench row osc_kvco_spread (<= 1.9): covered, unmet (3.1 to 3.7;
       pending); model rows over the span unmet for the same cause.
   * - V3
     - Fallback's dmp follower did not reach vp 0.19 V; the up cascode needed vp
       0.21 to 0.36 V.
     - can hold off the lock flag in fallback
     - dmp follower with a PMOS pair in fallback; up cascode bypassed.
     - Pump bench fallback charge at vp 0.19 to 0.61 V (row pump_fallback_phase) at
       every corner; model row fallback_lock: covered.
   * - V4
     - A fallback search counted at vd 0.70 V; vn's preset switch dragged the
       ladder.
     - degrades fallback; moves Icp
     - In fallback the preset takes vp to the 0.40 V tap and vn's preset switch
       stays off.
     - filter bench rows filter_fb_vns and filter_fb_preset at every corner; logic
       bench case fallback_search: covered.
   * - K1
     - The loop gain is right at the lock points and wrong where the loop sits
       after a temperature change: |K| between the circuit's thresholds spreads
       3.9 / 11.8 / 6.0 (tt / slow / fast); bandwidth 0.63 MHz and margin 33 deg
       at slow, band 7, -40 C.
     - misses loop_bandwidth, phase_margin
     - Tias architecture, section 11: staggered varactor segments with floating
       offsets, thresholds re-centred on the widened step, thresholds that
       follow the varactor and a band-scaled pump current where the analysis
       shows that they help.
     - doc/loop_gain.md (tools/loop_gain.py on the model bench's parameter sets
       of 2026-12-23, with tests/test_loop_gain.py) works every measure at each
       corner; model rows loop_bandwidth and phase_margin over the span and
       own rows osc_kvco_spread and loop_gain_spread, at every corner. The
       section's measures 1 and 2 are in cells/: the staggered varactor with
       floating offsets (doc/vco.md, attempts 8 and 10) and the thresholds at
       vd 0.22 / 0.50 V with the presets at 0.36 V (doc/thresholds.md). Model
       bench, schematic, 2026-12-23 evening (tt / slow / fast): loop_gain_spread
       1.60 / 1.59 / 1.734 (394: band 7, 125 C, vd 0.523 V / 682: band 0, -40 C, vd 0.345 V), kvco_spread 1.46 / 1.52 / 1.561 (373 / 582), least bw over
       the span 2.44 / 2.62 / 2.24 MHz, pm 59.0 / 62.4 / 53.4 deg; cmrr
       bench on 10 samples 55.9 / 50.5 / 44.8 dB least (doc/vco.md, attempt 10; doc/loop_gain.md). loop_bandwidth is missed at tt and fast (2.44 / 2.24 MHz at band 7, 125 C, the upper threshold) and phase_margin at fast (53.4 deg): open.
       The band-scaled pump current is in cells/ (icpsel: the pump's reference
       at (0.27 + b x 0.06/7) vdd by band code; doc/pump.md). With it and the
       core's wider pair together (model bench, schematic, 2026-12-23: slow
       22:37-23:05, fast 21:40-22:20 UTC): least bw over the span 2.69 MHz at
       fast, greatest 5.53 at slow, pm 62.1 / 56.6 deg (slow / fast),
       loop_gain_spread 1.35 / 1.71; at the pump's highest code the dummy
       tracking misses (signoff/pending, pump_dummy_tracking). Thresholds that follow the
       varactor are not built: open (signoff/pending, review-K1).
   * - K2
     - The lock sampler reads levels and fb is high four fifths of each period:
       ph_ok is 1 at e = +1.3 to +2.2 ns, and lock stays 1 when fb stops high.
     - false lock; no recovery from a stopped oscillator
     - The sampler's fb copy is high for at most two of the five /5 clocks; the
       lock detector counts a miss when no fb/8 edge has come for 16 reference
       cycles.
     - div15 gives fbs (high two of five /5 clocks from fb's edge); the sampler's
       fb-side input is fb AND fbs, the reference side and both sampling clocks
       through equal AND gates; the lock detector (rtl/tias_lockdet.sv) counts
       a miss every cycle after 16 with no fb/8 rising edge. pfd bench row
       pfd_off_p1500 (ph_ok 0 at e = +1.5 ns with div15's fb, every corner),
       ph_ok with fb stopped high and stopped low printed; the model's sampler
       characterised over the whole period with div15's fb and fbs
       (tests/test_pfd_sampler.py); logic bench cases loss_of_fb_high and
       loss_of_fb_low (lock falls, lol set; the high case fails without the
       missed-edge count): covered. In the circuit ph_ok still reads 1 with fb
       and fbs stopped high; the lock detector is what catches it.
   * - K3
     - ramp_relock read 0 us at fast with no drift step in either ramp: a pass on
       nothing.
     - a pass on nothing
     - A ramp with no step prints no relock figure; the ramps start at the lock
       points of 196, 200 and 204 MHz from both ends of the range, and near
       each threshold after a BAND write.
     - Model bench (the lean ramp runner, benches/logic/lean.py, the verilated
       RTL around the plant, checked against model.plant each run): own row
       ramp_steps (at least one step for each start) with each step's relock
       printed; tests in tests/test_logic.py (no step gives no relock figure,
       a step never relocked counts to the ramp's end): covered. Unmet at slow
       and fast with the core's wider pair, where lock-point starts make no
       step (signoff/pending, ramp_steps).
   * - K4
     - Start-up margin of the core 1.49 at slow, 1.92 at tt; only the slow-cold
       crossing had a target.
     - the oscillator may not start at a slow part
     - gm margin at least 2 at every corner.
     - The core's pair at 336 um / 0.13 um a side with no fixed MIM on the
       tank, ctlbuf's Miller compensation at 0.73 pF and 3.4 kohm for its load
       (doc/failures/vco-start-margin.md, vco-wide-pair.md). vco bench row
       vco_gm_margin (gm_margin at least 2): 2.92 / 2.33 / 3.42 at tt / slow /
       fast (`signoff sim` of the vco bench, 2026-12-23 20:20-20:25 UTC,
       schematic); the crossings by hand 2.59 to 3.11, 3.11 at slow-cold
       (doc/crossings.md); the loop bench at fast, tt and slow with these
       cells in doc/failures/loop-group-shunt-hang.md: covered.
   * - K5
     - Benches that model what the product does not have: version 2's filter on
       the control nodes in the osc, cmrr and ctlbuf benches; thresholds fixed at
       0.19 / 0.61 V at every supply; ref and fb loaded with 5 fF.
     - figures off the product
     - The real filter cell on the control nodes; thresholds and window read
       from the circuit at the corner; the logic's pin loads in the level.
     - The level carries the logic's pins on ref and fb (a clock-root buf_8 each
       and the flow's extracted input route, 20.0 fF on ref and 4.2 fF on fb);
       refbuf's output resized; pfd bench row pfd_width_diff and the lock rows
       rerun with them (doc/loop.md, run 16; doc/failures/pfd-input-edges.md):
       covered. The cmrr and ctlbuf benches carry the filter cell's resistors
       and capacitors on the control pair (read from its subcircuit), the
       model's oscillator sweep drives the pair through the filter cell's
       devices; the model bench measures tunelim's and the window's trip points
       and the ladder's taps at the corner's supply at -40, 27 and 125 C, its
       sweep grid holds each temperature's trips and its figures take the span
       between them; its comparators' run reads the static trips (a slow pass
       about each trip of its fast ramps), so the model no longer adds the
       comparators' delay to the hysteresis: covered (cmrr, ctlbuf and model
       benches rerun in the clean-clone CI run named in README); tunelim's
       comment says the hysteresis its deck reads (10.5 to 14.7 mV at tt,
       10.8 to 17.5 mV extracted over the corners: doc/pump.md), where it said
       10 mV: covered.
   * - K6
     - The results tables showed sign-off's worst figure only, so a row with a
       floor of 0 showed its best corner.
     - docs understate
     - The tables show the range over the corners and samples beside the worst.
     - tools/results.py and tools/datasheet.py (tests/test_results.py: worst and
       range in both orders); the datasheet's fallback column takes the model
       bench's bandwidth, margin, lock and jitter estimate in fallback, the
       pump bench's fallback spur and the loop bench's power with the control
       buffer off: covered.
   * - K7
     - CI took 327 CPU-minutes: no landing on a CI machine of 2 cores.
     - no landing on 2 cores
     - The oscillator swept once a corner by the model bench; a cheaper ramp
       runner; the loop's closed run at the fewest steps a cycle that agree
       within 1 ps; each bench's CPU printed.
     - The osc bench is gone: the model bench sweeps the oscillator group once a
       corner and prints the oscillator's rows from that sweep (same figures to
       the last digit at tt, 2026-12-23); the ramps on the lean runner (about 70
       CPU-s a corner for eight starts, 255 s for two before); the loop's closed
       run at 32 steps a 6 GHz cycle (within 0.83 ps of 50 at tt, 0.64 ps at
       slow; 25 is 2.5 ps off: doc/loop.md); outbuf's row from the div bench's
       run; the core-current ratio made once at tt; the PFD runs cheaper; every
       command bench prints cpu_s and .ci/run prints each bench's CPU
       (tools/cpu_report.py, tests/test_cpu_report.py). The budget is not met:
       about 235 CPU-minutes in the clean-clone CI run of 2026-12-23 03:44 UTC
       against 200 (doc/ci.md): open (signoff/pending, review-K7).
   * - K8
     - The drawn comparators were never simulated from their extraction; the
       drawn pump's two sides carry unequal extracted loads.
     - the drawn block not in the loop
     - Benches of cmwin and tunelim on the extraction; the two sides drawn as
       mirror images where the difference moves the static phase by more than
       2 ps.
     - signoff/pump.toml: benches cmwin and tunelim on the extraction (rows
       cmwin_trip, tunelim_trip; SIGNOFF PASS, 2026-12-23): covered. The pump
       bench prints each side's extracted loads; balancing them moves the
       static phase by 0.4 to 1.8 ps at the lock point and up to 2.2 ps at vd
       0.12 V at slow (doc/pump_layout.md); the sides are not mirror images,
       as the circuit's two sides differ: open (signoff/pending, pump-sides).
       The extracted block is not yet back in the loop (layout-pump).
