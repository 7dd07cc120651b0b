# The logic (rtl/) and its closed-loop bench

Synthesisable SystemVerilog, clocked by the reference (204 MHz at most, 4.90 ns), one
module a file:

| file | module | what |
|---|---|---|
| rtl/tias_logic.sv | tias_logic | top: the blocks below, wired |
| rtl/tias_rstsync.sv | tias_rstsync | reset asserted at once, released two ref edges after rst_n rises |
| rtl/tias_sync.sv | tias_sync | two-flop synchroniser (ph_ok, lim_hi, lim_lo, cm_hi, cm_lo, and fb/8) |
| rtl/tias_fbdiv.sv | tias_fbdiv | fb divided by 8 in fb's own clock domain (3-bit counter, its top bit) |
| rtl/tias_seq.sv | tias_seq | sequencer; owns the band code b; automatic search trigger |
| rtl/tias_search.sv | tias_search | band search (count of fb/8 over 8192 ref cycles) |
| rtl/tias_lockdet.sv | tias_lockdet | lock detector |
| rtl/tias_drift.sv | tias_drift | drift tracking on lim_hi / lim_lo |
| rtl/tias_regs.sv | tias_regs | register port |

Ports: inputs ref_clk, rst_n (active low, asynchronous), fb, ph_ok, lim_hi, lim_lo, cm_hi,
cm_lo, addr[2:0], wdata[7:0], we; outputs rdata[7:0], b[2:0], mode (1 = fallback), preset,
pump_en, pfd_en, trim[3:0], lock, lol. Reset values: b = 4, trim = 8 (nominal), every
other output 0.

## Behaviour

- Sequence: reset, then 410 ref cycles of bias settling (2.0 us at 204 MHz, more below),
  then preset with the pump and PFD off (512 cycles for the filter to reach the preset),
  the search, then pump_en for 16 cycles with the PFD still in reset, then pfd_en (the loop
  closes) and run. preset is high only during the preset and the search; pump_en and
  pfd_en are low there.
- Search: for each trial code, 128 cycles for the band switch to settle, then the fb/8
  rising edges (synchronised) counted over 8192 ref cycles in an 11-bit counter that stops
  at 2047; expected 1024 at N x f_ref. Binary over b in three steps (a count above 1024
  means the oscillator runs fast; frequency falls as b rises, so the trial bit is kept),
  then a fourth count at the neighbour of the last trial code towards the target (the inner
  neighbour at code 7). The end code is the nearer of the two to 1024 (the last binary code
  on a tie). The search fails when the end code is more than half the measured step
  between the two counts, plus one count, from 1024: then search_fail (STATUS, sticky) is
  set and the code is kept. 4 x (128 + 8192) + 512 = 33,792 cycles (166 us at 204 MHz).
- No automatic search follows a failed one: the trigger needs search_fail clear, and only
  reset, a write of 1 to STATUS bit 2, or a CTRL start clears it.
- Lock detector (runs with the loop closed): lock after 32 consecutive synchronised ph_ok;
  once locked (armed), a live unlock after 4 misses in the last 16 cycles; for 512 cycles
  after a bank step (drift or a BAND write) lock is held and misses are not counted. A cycle
  is a miss when the synchronised ph_ok is low, or when no synchronised fb/8 rising edge has
  come for 16 cycles (one comes every 8 in lock; a 5-bit count since the last one, saturating
  at 16): a stopped oscillator is then a loss of lock whatever level fb stops at, even where
  the PFD's lock sampler keeps ph_ok high (fb and its fbs copy stopped high: design review
  K2). The same count keeps lock from being declared (it resets the run of 32). A live
  unlock sets the sticky lol (STATUS bit 1, and the lol pin), cleared only by writing 1 or by
  a mode change. lol does not enter the search trigger (design review R3).
- Drift: lim_hi held 256 consecutive cycles steps b up by one (lim_lo: down), never past
  0 or 7; then 4096 cycles without counting. Off in manual band mode.
- Automatic search: after 10,000 consecutive cycles with the loop closed and lock low
  (live), with automatic band and no search_fail.
- Mode change (CTRL bit 0 written with a new value): mode follows, lol is cleared, the lock
  detector starts over (disarmed), and no search starts. The analog blocks do the rest of
  fallback (ctlbuf off with the centre tap at vss, vn held at vss, cmwin off; in a search
  the filter's preset takes vp to the vd = 0.36 V level).

Register map (8-bit, written on the ref edge with we; rdata follows addr):

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [0] mode (1 fallback), [1] start (write 1: search now; reads 0), [2] manual band |
| 1 | BAND | [2:0] b; a write sets b (ignored during a search) |
| 2 | TRIM | [3:0] pump trim, 8 nominal |
| 3 | STATUS | [0] lock, [1] lol (sticky, write 1 to clear), [2] search_fail (sticky, write 1 to clear), [3] searching, [4] loop closed, [5] armed |
| 4 | COUNT | last count less 1024, signed, saturating at -128 (0x80) and +127 (0x7f) |
| 5 | COUNT_HI | [2:0] last count, bits 10:8 |
| 6 | COUNT_LO | last count, bits 7:0 |
| 7 | FLAGS | [0] ph_ok, [1] lim_hi, [2] lim_lo, [3] cm_hi, [4] cm_lo (synchronised) |

The last count is the end code's once a search ends (each trial's while it runs).

## Lint

`verilator --lint-only -Wall` and yosys `read_slang` (built in) with `hierarchy -check;
proc; check -assert`: no warning (tests/test_logic.py runs both). Yosys `synth` gives
about 1160 generic cells and 186 flip-flops.

## The closed-loop bench (sign-off bench `logic`, no corners)

`python3 benches/logic.py` first runs the reset test, then builds the RTL in Icarus 13 (cocotb 2.x runner,
benches/logic/run.py) and runs every case of benches/logic/cases.py, closed around
model.plant.Plant with the typical parameter set tests/cases/model_params_tt.json
(benches/logic/closed.py): one Plant.step a reference cycle with the logic's outputs read
at the reference edge (the plant's pump_en is pump_en AND pfd_en: the PFD is held in reset
until pfd_en, as the pfd cell's en does); the feedback's rising edges are driven at the
times the plant returns (1 ps resolution; each pulse ends at the next mid-period or
reference edge), the analog flags at mid-period, register accesses on the falling edge
(benches/logic/tias_tb.sv wraps the RTL so that the flags and the outputs are one vector
each, read and written once a cycle). Each case resets the logic and
checks itself; a failing case stays in and is listed. The reset test
(benches/logic/reset_tb.sv, Icarus): reset asserted with every other input unknown, the
outputs and rdata at every address checked in reset and over 2000 cycles after it with
the feedback running; reset_unknowns counts unknown output bits, unknown register
addresses and wrong reset values.

Cases (each one a cocotb test):

| case | checks |
|---|---|
| startup_200 | reset values; preset not before 2 us; pump and PFD off while preset; search lands on the band whose preset frequency is nearest N x 200 MHz (within 0.2 %); pump on, PFD 16 cycles later; lock within 6000 cycles, inside the lock window; STATUS 0x31; one search; no lol |
| search_196, search_204 | the same at 196 and 204 MHz |
| search_cannot_land | references 4 % above the top band and 4 % below the bottom one: search_fail, end code 0 and 7 kept, no lol; above: no search in 11,500 cycles, search_fail kept; a CTRL start searches again and fails again |
| drift_up, drift_down | reference ramped 1 kHz a cycle until lim_lo (lim_hi) comes, then held: one step of b down (up) at least 256 cycles after the flag; relock (phase error in the window 32 cycles) within 10,000 cycles; no second step within 4096 cycles; locked; no search |
| lol_sticky_no_search | design review R3: a 2 ns reference phase step sets lol; relock; 12,000 cycles later no search, lol still set; writing 0 leaves it, writing 1 clears it |
| mode_change | differential to fallback and back, each after a phase step that set lol: mode pin follows, lol cleared, relock within 9000 cycles, no search after 10,500 cycles |
| fallback_search | design review V4: mode set during the bias settle, so the first search runs in fallback: the plant's vd at the preset is 0.40 V and vn 0 V (within 10 mV); lands on the fallback tables' nearest band; locks |
| registers | design review R8: every register read after lock (COUNT_HI:COUNT_LO within 2 of 1024 x f_band/(N f_ref), COUNT = count - 1024); read-only registers unchanged by writes; TRIM 0..15 written, read and on the pins; CTRL manual, BAND written in manual mode, start reads 0; STATUS read-only bits unchanged by writes; COUNT saturation low (oscillator stopped: 0x80, count 0, search_fail, cleared by writing 1) and high (reference 20 % below the slowest band: 0x7f) |
| reset_mid_search | reset 15,000 cycles into the search: reset values at once; the whole sequence again (2 us settle, a full search, lock) |
| loss_of_fb_high | oscillator stopped in lock inside fbs's high time (Plant.stop_at at half the measured fbs fraction), fb held high on the logic's pin (the plant's sampler then keeps ph_ok high, as the circuit does): lock falls within 24 cycles (16 with no fb/8 edge, the synchroniser and edge detector, 4 misses), lol set; an automatic search 10,000 to 10,040 cycles later; it fails (COUNT 0x80); no retry in 10,500 cycles |
| loss_of_fb_low | the same stop inside fb's low time, fb held low: lock falls within 24 cycles, lol set |

## The ramp runner (for the model bench)

`python3 -m benches.logic.run --case ramp --params FILE [--build DIR] [--starts NAMES]
[--ramp-s S]` (benches/logic/ramp.py on the lean runner benches/logic/lean.py) runs the
temperature ramp of the specification from starts where drift steps must come (design
review, the review of the loop at every corner, K3):

- lock points: 196, 200 and 204 MHz, each from -40 C and from 125 C (lock196_from-40C ...
  lock204_from125C): reset at that end of the range, band search, lock, then Plant.temp_c
  moved every reference cycle in a straight line to the other end and back, 2 ms in all;
- near_hi and near_lo: reset, search and lock at one end, then a write of the BAND register,
  and the ramp once the loop has settled in that band (past the lock detector's 512-cycle
  blanking, phase error inside the window for 256 cycles, lock up). The band, the end and a
  reference of 196 to 204 MHz (nearest 200 MHz, to 1 kHz) are taken from the parameter set's
  tuning tables so that the lock vd sits 40 mV inside the upper (lower) threshold and the
  ramp's first leg carries it across; the runner prints the placement (`# near_hi_...`).

For each ramp it prints a `note:` line (reference, start, searched and written band, vd at
the ramp's start, drift steps, searches) and one per drift step (time into the ramp, band
from and to, relock time: from the step until the phase error has stayed inside the lock
sampler's window for 32 cycles; a step not relocked by the ramp's end counts the time to the
end and says so). Then `ramp_steps_min` (the fewest steps of any start; row ramp_steps, at
least 1), `ramp_searches` (searches started during the ramps, all starts) and
`ramp_relock_us` (the longest relock of any step). A ramp without a step gives no relock
figure; when no ramp stepped, ramp_relock_us is not printed at all, so the row ramp_relock
has no figure and fails rather than reading 0. The runner exits non-zero when the build, a
search or a lock before a ramp fails.

The lean runner: Verilator builds rtl/ (top tias_logic, from the sources, into the run's
folder) with benches/logic/lean.cpp into a shared library that Python drives through ctypes,
one call a reference cycle: ref rises, the feedback's edges of that period follow it (their
times rounded to 1 ps against the reference edge as the cocotb driver rounds them, an edge
that rounds onto the next reference edge carried into the next period), ref falls with the
flags and the register port set, the outputs are read before the next edge. The RTL has no
clock but ref and fb and no delays, so only the order of edges reaches it. The plant is
model.plant.Plant's step compiled (benches/logic/lean_plant.cpp, differential mode only),
fed with a Plant's own data (the network's modal form, the tuning tables and their
temperature weights from its Tuning each step, the pump tables, levels); every run first
steps both side by side for 6000 cycles (search preset, the loop closed in one band, then the
next, the temperature moving from -40 to 125 C) and fails unless every flag is alike and
every feedback edge within 1 fs. benches/dev/ramp_crosscheck.py runs one start three ways
(cocotb and Icarus with model.plant.Plant, lean with model.plant.Plant, lean with the
compiled plant) and compares every change of the logic's outputs, the bank steps, lock
rises and falls and relock times.

## The logic fault

tests/faults/logic_sticky_lol_search.patch (a deliberate test bug): the sequencer's search
trigger is fed `lock && !lol`, so a transient unlock that the loop recovers from still
starts a search 10,000 cycles later. The logic bench must fail it (row logic_bench).

## Results

Sign-off run: `signoff sim signoff/tias.toml logic` (no corners; RTL in Icarus 13 closed
around the model's plant with tests/cases/model_params_tt.json as generated by the model's
characterisation at tt, schematic blocks; 4 min 18 s wall on one core):

| figure | value | row |
|---|---|---|
| failures | 0 | logic_bench, met |
| cases | 12 | logic_cases, met (at least 8) |
| reset_unknowns | 0 | logic_reset, met |

Figures the cases logged in that run (its cocotb log, build/signoff/tias.sim.logic/.../
cases/sim_cases.log; the figures of `python3 -m benches.logic.run --case all` with the same
parameter set were the same; model, not transistors):

| case | figure |
|---|---|
| startup_200 | band 3 (preset frequencies at 27 C, bands 0 to 7: 6428, 6291, 6156, 6029, 5906, 5801, 5701, 5609 MHz); lock 56 cycles after the PFD's enable |
| search_196, search_204 | band 4, lock after 87 cycles; band 2, lock after 35 cycles |
| search_cannot_land | end codes 0 (reference 4 % above band 0) and 7 (4 % below band 7), search_fail set, no retry |
| drift_up, drift_down | b 3 to 2 and 3 to 4, each 259 cycles after the flag first came (256 plus the synchroniser); relock 0.466 us and 0.503 us |
| mode_change | relock 130 cycles after the change to fallback, 84 after the change back |
| fallback_search | preset vd 0.400 V with vn at 0 V; band 4 from the fallback tables; lock after 133 cycles |
| registers | count 1029 at band 3 (COUNT +5); 0 with the oscillator stopped (COUNT 0x80); 1229 with the reference 20 % below the slowest band (COUNT 0x7f) |
| loss_of_fb | automatic search 10,007 cycles after fb stopped; it fails; no retry |

With the lock detector's fb/8 watchdog and the model's sampler over the whole period
(tests/cases/model_params_tt.json's pfd key from model.characterise.measure_pfd at tt, 23 Dec
02:14, schematic), `signoff sim signoff/tias.toml logic` (23 Dec 02:39, branch s5-lock; 156 s
of simulation in the cases): failures 0, cases 13, reset_unknowns 0 (logic_bench, logic_cases,
logic_reset met). loss_of_fb_high: fb held high, lock fell 19 cycles after the stop (the plant's
sampler kept ph_ok high, as the circuit's does), lol set, the automatic search 10,019 cycles
after the stop, failed, no retry; loss_of_fb_low: fb held low, lock fell after 7 cycles (ph_ok
low), lol set. The other cases' figures moved a little with the new sampler table (lock 35
cycles after the PFD's enable at 200 MHz, 134 at 196 MHz, 107 at 204 MHz; drift relock 0.541
and 0.586 us; COUNT at band 3 1026). With the watchdog taken out of rtl/tias_lockdet.sv by hand
(fb_lost tied low), loss_of_fb_high failed and loss_of_fb_low passed (`python3 -m
benches.logic.run --case loss_of_fb_high,loss_of_fb_low`, 23 Dec 02:45): the high case is the
one that guards the watchdog.

The logic fault (tests/faults/logic_sticky_lol_search.patch) applied to a copy of the
project: lol_sticky_no_search fails ("a search followed a transient unlock"), drift_up and
mode_change still pass (run by hand with `--case lol_sticky_no_search,mode_change,drift_up`;
the sign-off run of the fault reruns the whole bench).

Ramp (for the model bench's rows ramp_no_search, ramp_relock and ramp_steps): `python3 -m
benches.logic.run --case ramp --params tests/cases/model_params_tt.json` (23 Dec 01:31 UTC,
model, not transistors) printed ramp_steps_min = 1, ramp_searches = 0 and ramp_relock_us =
0.611: every one of the eight starts made one drift step (the lock points from -40 C down a
band as the temperature rose, from 125 C up a band as it fell; near the upper threshold band
2 to 3 after 97 us, near the lower band 4 to 3 after 170 us), each relocked in 0.549 to
0.611 us; 69 s of one core. The slow and fast corners, and the cost before and after, are in
doc/model.md ("The temperature ramp").

Not done: the logic's outputs do not yet reach the transistor loop deck through d_cosim
(the loop bench still drives preset codes through kit buffers); the logic has not been
simulated at gate level (the flow's netlist).
