# pump: pump currents 12 % low (switch drop not replicated)

Seen: first pump_dev run at tt: the pump currents were 65-76 uA with the reference at 77 uA.

Cause: the sources run at gm/ID about 14, so the 5 mV drop across each far-side switch took
about 7 % off their VGS-defined current; the reference diodes had no switch.

Fix: an always-on replica of the switch in series with each reference diode (PMOS xp0, xp1
and NMOS xnd). The op-amp's own -3.5 % offset (vr 0.232 V for vicp 0.240 V) is made up by
a 4 % narrower PMOS reference diode: Icp 79.5 uA at tt afterwards.
