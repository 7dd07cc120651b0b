# cmwin: the window's logic too slow for the drawn loads

Seen: the pump bench's window run (`benches/pump.py --window`) on the extracted pump, cmwin and tunelim
at tt, 22 Dec, with the PFD's outputs through kit buffers (benches/dev/pump_kitdrive.py, so that up and
dn reach full swing): window_pull_fc 0.89 fC against 6.64 on the schematic (row at least 2). A probe
of the same deck: up and dn swing 0 to 1.14 V for about 150 ps in lock, but nud (NOR(up, dn)) fell
only to 0.42 V and cm_dn rose only to 0.16 V.

Cause: minimum-size gates (0.5 um NMOS in nud's NOR, 2 um series PMOS in cm_dn's and cm_up's NORs)
sized for the schematic's 2 fF nodes; drawn, nud carries 21 fF and cm_dn and cm_up 19 fF each (their
routing, before the pump's switch gates).

Fix: nud's NMOS 2 um and its series PMOS 4 um; cm_dn's and cm_up's series PMOS 6 um, NMOS 1 um. With
kit-buffer drive the window's pull on the extracted block is 10.36 fC at tt. The PFD sees about 4 fF
more on up and on dn (the larger NOR inputs).
