# Loop: the pump's enable kicked the loop at closing

Seen: the first transistor loop at tt (loop bench, band 4, 60 reference cycles,
pump_en and pfd_en raised together 1 ns before the first counted reference edge).
For 40 ns after the enable, vd did not move the way the 96 ps initial phase error
asks (it rose 2 mV), then fell 33 mV in 30 ns; the phase error swung from +96 ps
to -253 ps before the loop settled to -38.7 ps.

Cause: pump_en powers the pump's reference (op-amp and mirrors) up from off. Its
start-up took about 40 ns and dumped charge into the filter when it came on. The
loop bench had tied the pump's power-up to the loop's closing.

Fix: the sequence powers the pump before it closes the loop (Tias architecture,
section 3: preset, pump off, search, close the loop); the bench now holds pump_en
high from the start, and closes the loop with the PFD's enable, which holds both
flip-flops in reset until then. The pump's own power-up was handed on as a pump
task (a quick, charge-free start after en rises).
