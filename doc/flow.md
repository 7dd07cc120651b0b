# The logic's flow (sign-off bench `flow`, no corners)

`python3 flow/run.py` runs the logic (rtl/, top tias_logic) through the stock
OpenROAD-flow-scripts flow of this machine ($FLOW_HOME, platform ihp-sg13g2, `make
finish`) into build/flow/ (never committed), then times the routed design itself.

Settings (flow/config.mk, flow/constraint.sdc, flow/make_tracks.tcl, flow/fastroute.tcl):

- synthesis through yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang);
- CORNERS = slow fast: every step of the flow times and repairs with both Liberty files
  (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C), HOLD_SLACK_MARGIN
  0.05 ns;
- ref_clk 4.90 ns (204 MHz); fb a clock of its own (4.10 ns, 7.3 GHz / 30), asynchronous
  to ref; the register port's inputs and every output at 20 % of the period; the analog
  flags and rst_n false paths (each enters through a two-flop synchroniser); 5 % on-chip
  derate (set_timing_derate -early 0.95, -late 1.05);
- clock tree: CTS_CLUSTER_SIZE 8 (the Liberty fanout limit of 8 binds the leaves),
  CTS_BUF_DISTANCE 100 um;
- routing tracks on the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5;
  global-route layer adjustment 0.3;
- FILL_CELLS sg13g2_fill_1 sg13g2_fill_2 (no decap cells);
- CORE_UTILIZATION 35 %, PLACE_DENSITY 0.60. The flow's `make lvs` is not used (it fails
  as installed).

After the flow, flow/sta.tcl loads 6_final.odb with the flow's extracted 6_final.spef and
one Liberty corner at a time, reads flow/constraint.sdc, propagates the clocks, and prints
the worst setup and hold slack; it measures the derate on the worst register-to-register
path (its arrival with the derate over its arrival after unset_timing_derate, late and
early), and counts antenna violations (check_antennas). route_violations is the detailed
router's final violation count (5_2_route.log) plus the antenna net violations. The script
exits non-zero on a flow error, a missing result or report, or an unparsed line; no figure
has a default.

## Results

Run: `signoff sim signoff/tias.toml flow` (no corners; 8 min 16 s wall, about one core),
on the RTL of this commit:

| figure | value | row |
|---|---|---|
| route_violations | 0 (detailed router 0 after 19 iterations; antenna nets 0) | flow_route, met |
| derate_pct | 5.000 (measured late and early at both corners) | flow_derate, met |
| setup_slack_slow_ns | 0.2687 | slack_setup_slow, met |
| hold_slack_slow_ns | 0.2624 | slack_hold_slow, met |
| setup_slack_fast_ns | 2.1525 | slack_setup_fast, met |
| hold_slack_fast_ns | 0.1090 | slack_hold_fast, met |

The design: 1698 placed cells (with fillers and taps after placement), 183 clock sinks,
about 22,700 um2 of standard cells after synthesis. The worst setup path at the slow
corner is the band search's end decision (the last count against the previous one and
the target, tias_search's fail flag), 4.88 ns of arrival against 5.15 ns required. In that
run detailed routing took 393 s and global routing 37 s; every other step under 10 s.

With the lock detector's fb/8 watchdog (a 5-bit count, design review K2), the same run
(`signoff sim signoff/tias.toml flow`, 23 Dec 00:40, branch s5-lock, NUM_CORES=1): route_violations
0, derate_pct 5, setup slack 0.4258 ns slow and 2.1835 ns fast, hold slack 0.2671 ns slow and
0.1089 ns fast; every flow row met. Its extraction gives the logic's loads on the analog level:
ref_clk and fb each drive one clock-tree root buffer (sg13g2_buf_8) through 20.0 fF and 4.2 fF
of the logic's input route (6_final.spef), now in levels/tias_analog.spice.

A check by hand on that run's routed netlist (not a bench): the logic bench's reset test
(benches/logic/reset_tb.sv) compiled in Icarus against build/flow/.../6_final.v and the
kit's standard-cell Verilog models (zero delay; Icarus ignores their specify paths)
printed reset_unknowns = 0: the synthesised logic resets every output and register
readback too. The logic's cases were not run at gate level.
