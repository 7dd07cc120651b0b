# Tias

Tias is a 6 GHz integer-N clock synthesizer IP in IHP SG13G2 1.2 V CMOS. From a
196 to 204 MHz reference it makes 5.88 to 6.12 GHz (N = 30) as a differential
CML clock for a high-speed ADC's clock input, with lock and loss-of-lock flags
and a register port. Its technique is semi-differential varactor control: one
varactor terminal takes the positive filter node vp directly, the other, the
coil's centre tap, follows the negative node vn through a two-stage buffer, so
common-mode noise on the control pair does not move the frequency; a
differential charge pump with an open-loop common-mode window holds the pair's
common mode.

```
ref_in --50R-- REFBUF --ref--> PFD --up/dn--> PUMP (differential, CM window) --vp/vn--> FILTER
                                ^   |ph_ok     |  lim_hi/lim_lo, cm_hi/cm_lo            |
                                |   v          v                                        | vp (direct)
                                |  LOGIC <--reg port; lock, lol out                     | vn -> CTLBUF -> centre tap
                             fb |   | band[2:0], mode, preset, trim, pump_en            v
                              DIV15 <-- DIV2 <----------------------------- VCO: core, varactors, bank, coil
                                                                            |
                              out_p/out_n <-- OUTBUF <--------------------- (AC-coupled from the tank)
```

## Results

<!-- results:begin -->
(no sign-off run recorded yet)
<!-- results:end -->

What is built: every analog block as a first-cut transistor subcircuit (cells/),
the whole loop locking on transistors at each corner (loop bench), the oscillator's
tuning over bands, corners and temperatures (osc bench, plot below), the PFD's lock
sampler, the control buffer and the dividers (their benches), the sizing tables, and
a behavioural-oscillator development deck (benches/dev/). Not built yet, and listed
in `signoff/pending`: the loop model and its rows (bandwidth, phase margin, jitter,
temperature ramp, fallback, agreement), the pump and cmrr benches (spur, CMRR), the
logic and its flow, the drawn pump, the four planted faults, the crossing runs and
the datasheet. No jitter or phase-noise figure is given yet; when it is, it will be
an estimate.

![Tuning curves at tt](doc/plots/tuning_tt.png)

Tuning curves: osc bench at tt (schematic), bands 0 to 7 at 27 C (solid), -40 C
(dotted) and 125 C (dashed); the vertical lines are the tuning thresholds.

## Set-up and the two commands

The machine needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the project's sign-off command (`signoff help`); `.ci/run` installs the rest
(Python packages from `requirements.txt`). Only a last line `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on
the pending list, `signoff/pending`, which CI prints.

    make loop     # the main job: the transistor loop at typical, prints its figures
    make test     # the tests: pytest, then `signoff run` whole on signoff/tias.toml

`bash .ci/run` does both set-up and `make test` on a fresh machine.
`python3 tools/results.py` rewrites the table above from the last `signoff run`.

Time: the transistor loop takes 25 to 26 minutes of one core a corner (doc/loop.md,
design review R9); sign-off runs its benches side by side, so CI's wall time on 8
cores is CI_WALL.

## Layout

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits (ports in doc/blocks.md) |
| levels/ | the levels above the cells (tias_analog), included by decks |
| benches/ | plain ngspice decks and the bench scripts (loop, osc) |
| tias/ | product Python: measurements on waveforms |
| tools/ | gm/ID and delay table generators (tables in tools/tables/), devsim for design runs |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review table, block notes, failure notes (doc/failures/), plots |
| tests/ | pytest; tests/cases/ for inputs the project writes |
