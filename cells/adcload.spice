* adcload: the ADC's clock input, outbuf's load in every bench (a model of the next stage, never drawn).
.subckt adcload a b vss
* 150 fF a side plus 50 fF of wire, 2 kohm differential.
* 200 fF a side (150 fF input + 50 fF wire): cap_cmim 11.55 x 11.55 um at 1.5 fF/um2
xca a vss cap_cmim w=11.55u l=11.55u
xcb b vss cap_cmim w=11.55u l=11.55u
* 2 kohm differential termination: rppd, 2 um wide for matching, two halves to a
* common centre so each side sees 1 kohm to its mirror
xra a mid vss rppd w=2u l=8.2u
xrb mid b vss rppd w=2u l=8.2u
.ends adcload
