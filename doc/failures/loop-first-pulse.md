# Loop: the first correction after a long idle has the wrong sign

Seen: loop bench at tt and fast (design runs, schematic). The PFD is held in reset
for about 76 ns while the oscillator settles, then enabled 1 ns before a reference
edge that leads the feedback by 97.6 ps. The first up/dn pulse pair raised vd by
about 7 mV (the filter's C1 difference by +26 uV at tt) although up is the wider
pulse and must lower vd; from the second cycle on, vd falls as it should. The loop
locks, but correction_ok is 0 and the phase error undershoots to about -70 ps
before it relaxes.

Cause: the pump switches each current source on its far side. While a switch is
off, the source's internal node leaks for as long as the idle lasts, so the charge
that the first pulse dumps depends on the idle time. The pump's tail-balance
capacitors (50 and 73 fF) match the up and dn charges only in periodic lock, where
the internal nodes start each pulse from the same place.

Fix: the pump now steers always-on currents between its outputs and dummy nodes
held at the outputs' voltages (doc/failures/pump-idle-charge.md); its pump_idle
bench shows the first pulse pair after 60 ns of idle within 0.65 fC of the periodic
one at every corner. In the next sign-off run correction_ok was 1 at tt, slow and fast.
