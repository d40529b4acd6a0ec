# lo_duty_tracking, attempt 2: a former whose end is set by qb(k+2) alone

Date: 2026-12-20. Block: lo_gen.

This attempt takes the review's fix for D2. The former's node nb is pulled low by two NMOS in
series, one driven from qbk through its own small inverter (0.3/0.6 um) and one by qb(k+2),
and pulled high only by a PMOS on qb(k+2); a weak PMOS keeper (0.15/0.5 um) from the output
holds nb high while both are off. The fall of qk therefore plays no part in the end of the
pulse. The output inverter is 2/4 um, and each QB node carries 0.9 um of inverter gate and
one NMOS and one PMOS gate more than before.

Development runs at 3 GHz (same fixture as attempt 1: lo_gen with the six pre-drivers, each
loaded by 190 fF, 4 ps step, 2026-12-20, schematic), NMOS of the stack 2 and 1 um, duty at
the pre-driver outputs:

| Corner | PMOS on qb(k+2) 1.5 um | 1.0 um | Present buffer |
|---|---|---|---|
| tt | 31.76 to 31.93 % | 33.31 to 33.47 % | 33.43 to 33.45 % |
| ss_hot | 30.97 to 32.04 % | 33.88 to 35.02 % (skew 17.4 ps) | 32.94 to 33.35 % |
| ss_cold | 30.89 to 31.48 % | 33.67 to 34.26 % | 32.81 to 33.07 % |
| ff_cold | 32.28 to 32.31 % | 33.34 to 33.37 % | 33.48 to 33.52 % |

Centring the duty at tt took a slow end edge, whose delay then grew at the ss corners: with
the 1 um PMOS the duty spans 33.31 to 35.02 % over the corners against 32.81 to 33.52 % for the
present buffer, and a third of a micron moved it by 1.5 %. The pulses that start or end on
flop 0 still spread by about 1 % at ss_hot, and the LO took 7 cycles instead of 6 to start at
both ss corners, from the extra load on QB.

Result: not taken into the product; the skewed buffer stays.
