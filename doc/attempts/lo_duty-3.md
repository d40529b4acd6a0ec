# lo_duty_tracking, attempt 3: a set-reset latch with a complementary output

Date: 2026-12-20. Block: lo_gen.

Attempts 1 and 2 showed that a single-ended gate which turns two rising edges into one pulse
keeps one inverting stage more on one side. This attempt moves that parity into a symmetric
latch and removes it with a complementary output stage.

- Edge pulses: for every phase j, mj = NOT qj (0.92/2.17 um, the present buffer's first
  stage, so the ring keeps its load), wj = NOT mj and Ej = NOR(mj, w(j+1)), a one-clock pulse
  that starts on the rising edge of qj.
- Latch k: two cross-coupled NOR gates, set by Ek at clock edge k and reset by E(k+2) at edge
  k+2. Both halves are identical, so the crossing of the two latch outputs Tk and Ck comes the
  same delay after its edge at set and at reset. Two recovery NMOS on Tk, gated by E(k+3) and
  E(k+4), with gate-grounded mirrors on Ck.
- Output: two inverter chains of two stages, from Tk and from Ck, with a cross-coupled
  inverter pair after each stage; the true output drives lo_drv and the complement a dummy of
  lo_drv's input and 10 fF.

The plan was reviewed before design (review table, E1 to E5). The review drew the plan's
circuit and ran it in the lostart fixture at every corner, beside the present lo_gen. Its
sizes: wj 0.5/1 um, Ej NOR 1/4 um, latch NOR 1/3 um, recovery NMOS 1 um, first chain stage
1/2 um, second 3.22/4.78 um, cross-coupled pairs 0.3/0.6 and 1/1.5 um times a strength xc.
Its runs take the fix of E1 (the plan drew the true chain from Ck, which inverts every pulse).
We ran the strongest pair (xc = 6) again on our own development bench (lostart fixture at
3 GHz with the six pre-drivers and the schematic path array, 2 ps step, `signoff sim`,
2026-12-20) and got the review's figures to the last digit. Duty over the six phases:

| Corner | Present buffer, switch gate | xc = 1 | xc = 3 | xc = 6 | xc = 6, former output | xc = 6, lo_drv output |
|---|---|---|---|---|---|---|
| tt | 33.69 to 33.71 % | 31.56 to 31.64 % | 32.84 to 32.92 % | 32.89 to 32.97 % | 32.56 to 32.64 % | 32.65 to 32.73 % |
| ss_hot | 33.32 to 33.72 % | 30.16 to 30.83 % | 32.31 to 32.97 % | 32.39 to 33.05 % | 31.77 to 32.43 % | 32.07 to 32.73 % |
| ss_cold | 33.20 to 33.45 % | 30.34 to 30.71 % | 32.42 to 32.80 % | 32.51 to 32.88 % | 31.95 to 32.33 % | 32.18 to 32.55 % |
| ff_cold | 33.69 to 33.73 % | 32.19 to 32.22 % | 33.03 to 33.06 % | 33.07 to 33.10 % | 32.93 to 32.96 % | 32.86 to 32.89 % |
| lo_gen at tt | 3.84 mW | 4.82 mW | 5.23 mW | 6.35 mW | | |

The crossing of Tk and Ck is symmetric, as planned, but Tk alone rises one NOR pull-up after
Ck falls (80 ps at tt, 128 ps at ss_hot, 53 ps at ff_cold), and the cross-coupled pairs remove
only part of that. Even at xc = 6, where the mean of the two output crossings lands on two
clocks exactly, the true output still rises about 15 ps after its complement falls, because
each single-ended node keeps its own pull-up and pull-down. The duty at the switch gate spans
32.39 to 33.10 % over the corners (0.71 %), against 33.20 to 33.73 % (0.53 %) for the present
buffer, and its corner means move more (32.1 to 32.9 % at the former output against 33.6 to
33.8 % at the buffer's output). Flop 0's rising edge, 5 ps later than the others at ss_hot,
now ends pulse 4 and starts pulse 0, so the phases spread by 0.67 % there (E5).

The former also cost 1.0 to 2.5 mW at tt with these sizes, against 1.7 mW left in the 40 mW
power limit (E3). With the review's smallest sizes it cost 0.6 mW and gave 31.49 to 31.56 % at
the switch gate at tt, the only corner run. Start-up took 8 to 9 cycles at the ss corners (6
today). A recovery NMOS of 0.7 um or less never reset the latch against the NOR's PMOS stack at
any corner, and 0.5 um left start-up at exactly 10 cycles at ss_hot (E4).

Result: not taken into the product; the skewed buffer stays. Three structures that build the
pulse from edges of one polarity have now been tried. In each, a single-ended node must rise
on one edge and fall on the other, through a pull-up on one side and a pull-down on the other,
and the difference between the two over the corners is at least as large as what the trimmed
buffer leaves. Only feedback on the measured duty would remove it. By our estimate such a loop,
filtered well below fLO = 50 MHz, needs a few microseconds to settle, several times the
spectrum benches' whole run; it was not built.
