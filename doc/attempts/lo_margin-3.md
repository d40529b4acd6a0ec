# lo_margin, attempt 3: a half-rate ring with full-rate retimers

Date: 2026-12-20. Block: lo_gen. Netlist of the attempt: `lo_margin-3.spice` beside this note
(the cells it does not define are those of `spice/lo_gen.spice`).

A first run bounded the full-rate path. The product's six flops as a plain circular shift
register (no gate in the loop, started in 110000) held their pattern at 3.0 GHz at ss_hot but
not at 3.5 GHz. One shift takes about 258 ps there: 55 ps to discharge stage 2, 56 ps to raise
QB, 58 ps through the link inverter and 89 ps to raise the next stage 1, so any ring that
closes within one clock at 3.9 GHz (256 ps) must first have a faster flop.

The plan takes every feedback loop off the fast clock.

- A TSPC divide-by-two on the fast clock (its QB back to its own stage 1, the shortest loop a
  TSPC flop has) gives a half-rate clock h and its complement hb.
- Three flops on h form a one-cold ring by three with D0 = NAND(E0, E1). It corrects itself
  within two half-rate cycles and is preset to 011 for one half-rate cycle on the
  synchronised release of RST. Its NAND has two fast clocks to settle.
- Three flops on hb copy the ring one fast clock later, so the six one-hot signals (the
  ring's QB nodes and the copies' link outputs) change on alternate fast edges.
- Six identical retimers on a delayed fast clock ckr sample those six signals and drive the
  output buffers, so every output edge is a retimer's clock-to-Q.

This was a development design, and it was not taken into the product. Its plan was reviewed
after the first cut, not before (review table, H1 to H6). The review's main finding (H2), data
from the ring and from the copies caught on different retimer edges, is the failure seen at
ss_hot at 3.5 GHz (one phase 36.2 %); above that the retimer clock itself collapsed.

Figures (development bench: lo_gen and the six pre-drivers with 150 fF loads in place of the
path array, reset released 4.5 clocks after the clock starts, 4 ps steps, schematic, the
`measure.lo_pattern` measure; 2026-12-20):

| Corner | 3 GHz cycles | 3 GHz duty | 3 GHz skew | 3.3 GHz | 3.5 GHz | 3.9 GHz |
|---|---|---|---|---|---|---|
| tt | 7 | 33.72 to 33.73 % | 4.0 ps | | | 8 cycles |
| ss_hot | 9 | 33.62 to 33.64 % | 5.0 ps | 9 cycles | 9 cycles, one phase 36.2 % | 999 |
| ss_cold | 8 | 33.36 to 33.43 % | 5.4 ps | 9 cycles | 999 | 999 |
| ff_cold | 7 | 33.61 % | 2.8 ps | | | 7 cycles |

lo_gen drew 5.3 mW at tt with a 3 GHz clock, against 3.8 mW for the product's ring.

Result: not met. At 3.9 GHz at ss_hot and ss_cold the divider, the ring and the copies kept
their pattern, with at least 37 ps of setup slack at their flops' inputs. The retimers did not.
Their inputs change two flop delays and an input stage after the fast clock edge, about 310 to
360 ps at tt and about 1.5 times that at ss (scaled from tt, not measured apart). So the
retimer clock must be delayed by 120 to 280 ps at tt and about 300 to 440 ps at ss for one
delay to serve every clock from 3.9 GHz down. A chain of six inverters for that delay narrowed
the 128 ps clock pulses at ss until the retimer clock stopped switching above 3.5 GHz. Wider
final stages loaded the stage before them and made it worse. Three other faults were found and
mended on the way (`doc/failures.md`): the divider output's duty, the divider's load, and
single-finger clock drivers.

Later development runs the same day (not in the netlist, which is the first cut) kept the
structure and mended three more things: both half-rate clocks taken from the divider (h from QB
through four inverters, hb from the link output through six, so the copies keep 85 ps of setup
slack at ss_hot); inverters of the retimer clock at a pmos-to-nmos ratio of 2, which held its
duty at ss where ratios of 2.4 to 2.7 had not; and the ring and copy flops at the divider's
widths. Every flop input then had at least 53 ps of slack at ss_hot with a 3.9 GHz clock, but
the retimer clock's high phase was 95 ps there, too short for the retimers, whose outputs came
out high for 2.9 clocks of six. Skewing the last three stages of that clock moved its high
phase at ss from 95 to 191 ps, so the chain works too close to its speed limit at ss to be
trimmed. lo_gen drew 7.0 mW at tt with a 3 GHz clock, which with the path array (37.4 mW with
the product's ring) would pass the 40 mW power limit.

Next step, if the structure is taken up again: a delay line of complementary cross-coupled
stages (the receiver's own scheme) that keeps the retimer clock at 50 % duty, with the ring
clocked straight from the divider output to shorten the data path, and a clock tree that draws
at most 2 mW more than the product's ring.

Best figure of the product (lostart39, sign-off run of 2026-12-20, schematic): 3 cycles at tt
and ff_cold, no correct pattern (999) at ss_hot and ss_cold. The TSPC ring of attempt 1 stays
in the product.
