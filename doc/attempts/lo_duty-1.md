# lo_duty_tracking, attempt 1: pulses formed from two rising flop edges

Date: 2026-12-20. Block: lo_gen.

The plan replaced the six skewed output buffers by six identical formers,
Pk = NOT NAND(qk, qb(k+2)). The pulse starts when qk rises and ends when qb(k+2) falls, one
stage after the clock edge, so both ends come from the QB node falling in identical flops, and
the TSPC flop's extra stage on its falling output no longer enters the duty. The plan was
reviewed before the netlist was written, with three findings (D1 to D3 in the review table).
Our development runs below show the first two in the duty; the third, the ring's lost margin,
was measured by the review's own circuit and not here:

- The start passes through one more inversion than the end (the flop's link inverter), so a
  static stage delay remains in the duty. Single-ended CMOS cannot remove that difference of
  parity, only trim it at one corner, which is what the present buffer already does.
- The NAND's slow rise from qb(k+2) lets the fall of qk take part in the end of the pulse, so
  the TSPC's falling output comes back in, most of all for the flop fed from the NOR, which runs
  near its setup limit at ss.
- Each QB node gains a NAND input and loses none, and QB's rise is in the ring's critical loop:
  the review's circuit lost 2.5 to 3 % of its top clock at ss_hot.

Development runs at 3 GHz (lo_gen with the six pre-drivers, each loaded by 190 fF in place of
the path array, 4 ps step, 2026-12-20, schematic), duty at the pre-driver outputs. The first former had NAND NMOS 2 and 1 um (A on top), PMOS 1.5 and
1 um, and the old buffer's 3.22/4.78 um output inverter; the second took A from qbk through a
0.5/1 um inverter, with NAND NMOS 2 and 2 um, PMOS 1 and 2 um, and a 2/4 um output inverter.

| Corner | Present buffer | Former, A = qk | Former, A from qbk through its own inverter |
|---|---|---|---|
| tt | 33.43 to 33.45 % | 31.36 to 31.44 % | 32.16 to 32.35 % |
| ss_hot | 32.94 to 33.35 % | 30.01 to 31.23 % | 31.31 to 33.03 % (skew 20.4 ps) |
| ss_cold | 32.81 to 33.07 % | 30.02 to 30.82 % | 31.39 to 32.55 % |
| ff_cold | 33.48 to 33.52 % | 31.97 to 32.00 % | 32.53 to 32.56 % |

With A = qk, the link inverter (46 ps at tt, 85 ps at ss_hot, loaded by the next flop, the
NOR tap and the former) shortens every pulse. With A taken from qbk through a small inverter of
its own, the common shortening fell, but at ss_hot the pulses that start or end on flop 0 moved
by 15 to 19 ps, because that flop's QB falls slowly when its input arrives late.

The spectrum shows that the duty does not set the 3fLO+3fBB product. spec500 at ss_cold
(`signoff sim`, extracted core, 2026-12-20) with the present buffer's first-stage PMOS at
1.95 um (duty 33.24 to 33.48 % in the development fixture) and at 1.6 um (34.11 to 34.32 %)
gave 3fLO+3fBB at -44.1 and -44.9 dBc, against -43.7 dBc with the product's 2.17 um (duty
32.84 to 33.09 %). A 1.3 % change of duty moved the product by about 1 dB. The product is as
high at 50 MHz (-41.9 dBc at ss_cold), where a duty error of a few picoseconds is ten times
smaller, so it comes from elsewhere in the signal path (design notes, LO generator).

Result: not taken into the product. The present flop output with its skewed buffer stays, and
its duty over corners is recorded in the design notes.
