# Loop: the 0.9-cycle closing began as a 0.1-cycle closing the other way

Seen (22 Dec 18:52, the loop bench by hand at the slow-cold crossing with
TIAS_LOOP_PHASE0_CYCLES=0.9, schematic, build/s1): the reference was placed 4.5 ns ahead of a
feedback edge, so the feedback edge before that one fell 0.5 ns ahead of it; the PFD's enable
went high 0.25 ns before the reference edge, 0.25 ns after that feedback edge at the PFD's
pins. The first phase error read -500.6 ps (the feedback leading by 0.1 cycle, not the
reference by 0.9), the first correction went the way of dn, and vn only fell (peak 0.2436 V):
the PFD had taken that feedback edge first. Its input stages at -40 C, ss, 1.14 V pass the
edge to the flip-flop later than the enable released the reset (the PFD's pin-to-output delay
is about 0.6 ns at slow).

Fix in the bench (by-hand option only; the bench's own 100 ps closing keeps its enable 1 ns
ahead): for a closing from more than half a cycle the enable comes a tenth of the gap after the
reference edge at the pins (50 ps for 0.9 cycle). The run above shows that the PFD's input
stages pass an edge more than 0.25 ns later than the enable releases its reset, so the reset is
then released after the feedback edge 0.5 ns ahead has passed and before the reference edge
has. The run's initial_phase_ps shows which edge the PFD took (+4500 ps when it is the
reference; the phase errors are unwrapped from the settled end).

Second run (22 Dec 20:00, the same command, build/s1b, the enable 50 ps after the reference edge):
the same closing to the picosecond (initial_phase_ps -500.62, vn_peak_v 0.2436): the PFD
missed that reference edge and took the next feedback edge first, as it did the earlier one.
With either placement the PFD's first event is a feedback edge. Not mended: a closing that
starts with up held for 0.9 of a cycle needs the enable between the two edges' arrivals inside
the PFD, which two placements 0.3 ns apart did not find; the next step is to probe the
flip-flops' clock and reset nets in such a run (not made: the session's end).
