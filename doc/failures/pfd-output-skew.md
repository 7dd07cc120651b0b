# pfd: skew between up and upb (dn and dnb)

**Seen.** With up = inv(Q_N) and upb = inv(Q) through equal kit inverters,
benches/pfd.sp at tt (run /tmp/pfd/run1) measured upb falling 23 ps after up
rose. A weak cross-coupled inv_1 pair cut the rising-edge skew to 7 ps but left
18 ps on the falling edge (run2); taking both outputs from Q_N (upb through one
more inverter) left 10 and 22 ps (run3).

**Cause.** Inside the kit flip-flop Q is one inverter behind Q_N, and the reset
transition of Q lags more than the set transition, so no pair of equal gates on
Q and Q_N gives equal skew on both edges. Then the real pump loads upb with a
19.2 um PMOS switch gate, about twice the 8 um NMOS gate on up: with the pump
as the load the falling-edge skew came back to 10 ps (run /tmp/pfd/pp_tt).

**Fix.** Both outputs from Q_N: up through an always-on transmission gate (the
inv_1's devices) and an inv_2, upb through an inv_1 and a driver with a 2.8 um
PMOS (inv_2 has 2.24 um) for the heavier load; the weak latch kept. With the
real pump: 5 ps (rise) and 3 ps (fall) at tt (run /tmp/pfd/pp3_tt).
