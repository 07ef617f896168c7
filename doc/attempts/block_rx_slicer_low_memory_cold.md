# rx_slicer_low threshold memory at ss, -40 C

## Cause

A reduced copy of rx_slicer_tb's low memory probes was run at ss models with high resistors and
capacitors, 1.71 V, -40 C (scratch deck outside signoff). It keeps the testbench's memory feed at
0.90 V and its four probed decisions, but has 21 probes from -40 to +40 mV in 4 mV steps, so each
threshold is known to within 4 mV. On the committed cell the thresholds were:

| Decision | Threshold above Vref |
|---|---|
| after alternating decisions ending low | 20.7 mV |
| after sixteen highs | 4.5 mV |
| after alternating decisions ending high | 4.5 mV |
| after sixteen lows | 32.8 mV |

The threshold follows the previous decision by about 16 mV, and a long run of lows adds about
12 mV more, so the shift after equal decisions is 20 mV. The attempts below show that the fold
equaliser (nfet_01v8 1/0.15 on clk_b) is too weak at this corner to clear the fold nodes within
the low phase.

Note that even without memory the cell's threshold at this corner lies between 6.5 and 10.6 mV
above the Vref (attempts 1 and 2), which is above the testbench's highest probe of +7 mV. rx_slicer_tb's cold
pass will therefore print its out-of-span value for this cell at ss until the probes reach higher.

## Attempt 1: equaliser four times wider

xequalise_fold went from 1/0.15 to 4/0.15. All four thresholds fell in the same 4 mV step
(6.5 to 10.6 mV), so the shift is below the probe step. Clock to q in the reduced decision deck
at the same corner became 512 and 473 ps at 0.74 and 0.90 V (470 and 465 ps committed), and the
clock-to-q memory fell from 72 to 52 ps. Not kept, because the cold clock to q, already open,
grew by 42 ps, and rx_slicer_tb was not run on it at tt, ss_hot and ff_cold.

## Attempt 2: equaliser twice as wide

xequalise_fold went to 2/0.15. The threshold after sixteen highs was one step lower than the rest
(4.5 against 8.5 mV), so the shift is about 4 mV, within the 4 mV step. Clock to q became 485 and
471 ps with 67 ps of memory. Not kept for the same reasons as attempt 1. It is the better trade of
the two, and it is the candidate to judge with rx_slicer_tb next, after the testbench's probes are
moved to cover the cell's threshold at ss.

## Outcome

The circuit is unchanged. A wider fold equaliser removes the threshold memory at ss, -40 C in the
reduced deck, and costs 6 to 42 ps of cold clock to q.
