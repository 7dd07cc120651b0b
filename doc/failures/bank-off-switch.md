# bank: off switches conducted at fast-hot

Seen (review of the first loop): with the switch nodes held at vss by rhigh, an off LSB
passed 37 to 331 uA at fast, 125 C: the tank's swing at the node (0.25 to 0.38 V) reached
the switch's V_GS.

Cause: an off NMOS with its source and drain at 0 V and its gate at 0 V turns on as soon
as the node swings below vss by VT.

Fix: the rhigh of each switch node goes to the inverted bit (an inverter per bit in the
cell; port vdd added): an on switch keeps its nodes at vss (V_GS = vdd), an off switch's
nodes sit at vdd (V_GS = -vdd), which no swing can turn on.
