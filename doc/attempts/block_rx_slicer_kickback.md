# Slicer kickback on the Vref node

## Cause

The 3.40 mV in rx_slicer_tb's hot pass at ff_cold is on rx_slicer_low at 0.74 V of common mode.
A reduced copy of the testbench (the eight decision feeds only, ff models with low resistors and
capacitors, 1.89 V, 105 C, scratch deck outside signoff) gives the same figures: 3.40, 2.90, 2.79
and 2.57 mV for the low cell at 0.74, 0.90, 1.05 and 1.20 V, and 1.49 to 1.90 mV for rx_slicer.

rx_slicer_low carries the same dummy channels as rx_slicer (nfet_01v8 4/0.5 on each gate, driven
from the delayed clock), which were sized against the NMOS pair's charge at 1.89 V. The two
attempts below show that these dummies over-cancel in the low cell, most at low common mode. A
likely reason, not checked on its own, is that the PMOS pair takes gate charge of the opposite
sign when its tail switches, so part of the NMOS pair's kick is already cancelled.

## Attempt 1: larger dummies in rx_slicer_low

The dummies went from 4 to 6 um wide. At ff, 1.89 V, 105 C the kick rose to 4.43, 4.20, 4.13 and
4.06 mV at 0.74 to 1.20 V, which showed the direction of the error. Not kept.

## Attempt 2: smaller dummies in rx_slicer_low

The dummies went from 4/0.5 to 2/0.5 (ad and as 0.58, pd and ps 4.58). The reduced deck gave these
kicks on inn for the low cell, with clock to q and memory unchanged within 5 ps and no wrong
decision.

| Models, supply, temperature | 0.74 V | 0.90 V | 1.05 V | 1.20 V |
|---|---|---|---|---|
| ff, 1.89 V, 105 C | 2.37 mV | 1.94 mV | 1.69 mV | 1.38 mV |
| ff, 1.89 V, -40 C | 1.63 mV | 1.19 mV | 1.41 mV | 2.04 mV |
| tt, 1.8 V, -40 C | 1.14 mV | 1.27 mV | 2.00 mV | 2.54 mV |
| tt, 1.8 V, 27 C | 1.43 mV | 1.02 mV | 1.41 mV | 2.09 mV |
| tt, 1.8 V, 105 C | 1.71 mV | 1.38 mV | 1.04 mV | 1.50 mV |
| ss, 1.71 V, 105 C | 1.29 mV | 0.93 mV | 1.47 mV | 2.13 mV |
| ss, 1.71 V, -40 C | 1.19 mV | 2.05 mV | 2.31 mV | 2.61 mV |

This meets 3 mV at every combination that was run. It was not committed, because rx_slicer_tb
was not run on it at tt, ss_hot and ff_cold in this session (a corner's three passes take about
30 minutes), and rx_slicer_bank_tb, whose neighbour shift also depends on the kick, was not rerun
either.

## Outcome

The circuit is unchanged. Attempt 2 is the candidate for the next session: halve xdummy_p and
xdummy_n in rx_slicer_low only, then judge it with rx_slicer_tb at the three corners and with
rx_slicer_bank_tb.
