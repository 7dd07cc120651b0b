# bias: output current moved 6.5 % over vdd 1.14 to 1.26 V

Seen: benches/bias.sp at tt with --vdd 1.14 and --vdd 1.26 (run folders /tmp/bias/r3l,
/tmp/bias/r3h), core and mirrors at L = 1 um: ib_vco 19.41 and 20.69 uA.

Cause: mostly the NMOS output conductance at L = 1 um (gds/ID 0.3 to 0.5 /V at |vds| 0.6 V
in the gm/ID table) on the core device whose drain follows vdd, plus the V_DS difference of
the PMOS diode and its copies, both multiplied by the beta multiplier's own positive loop
(about 1.7 here).

Fix, partial: core NMOS and all PMOS mirrors to L = 2 um (W doubled, same current density):
5.1 % over the same span (/tmp/bias/r5l, r5h), output current within 1 % from a port
voltage of 0.4 to 0.7 V, and compliance up to 0.87 V at the slow corner. A cascoded core
would take it below 1 %; not done, since +-2.5 % over the +-5 % supply is inside the
constant-gm spread over corners.
