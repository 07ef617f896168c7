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

## Attempt 3: equaliser twice as wide, judged in rx_slicer_tb's cold pass

rx_slicer_tb's low probes now go on past +7 mV in wider steps to +42 mV, so the figure can be read
at this corner. The cell with the halved dummies (now committed) gives these thresholds in the
testbench's cold pass at ss_hot (ss, 1.71 V, high resistors and capacitors, -40 C, schematic):
9.1 mV after alternating decisions, 1.2 mV after sixteen highs and 32.8 mV after sixteen lows, so
the threshold memory is 23.7 mV, with 466 and 463 ps of clock to q at 0.74 and 0.90 V and 70 ps of
clock-to-q memory.

xequalise_fold then went from 1/0.15 to 2/0.15 on top of the halved dummies. It was judged with a
copy of rx_slicer_tb that runs only the -40 C pass, at ss_hot (schematic). The thresholds became
5.8, 4.2 and 7.4 mV, so the threshold memory fell to 1.6 mV. Clock to q became 481 and 469 ps at
0.74 and 0.90 V, and the clock-to-q memory 65 ps. The kick on inn was at most 2.61 mV and no
decision was wrong. Not kept, because the cold clock to q, already open, grew by 15 ps. The
testbench's tt and ff_cold passes and its 105 C pass at ss_hot were not run on this candidate.

## Attempt 4: low-Vt fold equaliser

We traced the fold nodes of a lone cell with the low-Vt pair of block_rx_slicer_slow_cold.md
(attempt 4) and the 1/0.15 equaliser, fed by rx_slicer_tb's memory feed at 0.90 V and a +12 mV
probe (ss, 1.71 V, -40 C, high R and C, schematic). Just before each probed clock edge the fold
nodes sat at 0.75 to 0.80 V, and fold_p was 19 mV above fold_n after alternating decisions ending
low and 15 mV below it after sixteen highs. The node that the last large input drove high decays
only through its diode, which is near its threshold there. The equaliser's gate is 0.93 V above
these nodes, while a standard device with its source at 0.77 V needs about that much to turn on,
so it did not clear the difference. Its mirror then turned that difference into a current step at
the next decision.

The equaliser became nfet_01v8_lvt 1/0.15, the same size. The thresholds were read in the scratch
deck of the slow-cold record, with memory probes at 0.74 and 0.90 V. The table gives the shift of
the threshold after sixteen equal decisions from the mean after alternating ones, as rx_slicer_tb
computes it.

| Cell | Probe steps | 0.74 V | 0.90 V |
|---|---|---|---|
| committed | 3 to 6 mV | beyond the probes | 23.2 mV |
| lvt pair 6/0.3, standard equaliser | 3 to 6 mV | 4.6 mV | 12.8 mV |
| lvt pair 6/0.3, lvt equaliser | 3 to 6 mV | 3.1 mV (one step) | all four in one step |
| lvt pair 12/0.3, lvt equaliser | 3 to 6 mV | all four in one step | all four in one step |
| lvt pair 12/0.3, tail 12/0.15, lvt equaliser | 2 mV | all four in one step | all four in one step |

So the memory of the taken cell is below 2 mV at both common modes in the scratch deck, and the
equaliser change costs 4 ps at 0.74 V (394 against 390 ps with the 6/0.3 pair).

## Outcome

The circuit keeps the 1/0.15 equaliser, and the row stays open at 23.7 mV (rx_slicer_tb cold pass
at ss_hot). Doubling the equaliser brings the memory to 1.6 mV for 6 to 15 ps more clock to q at
ss, -40 C, so this row should be taken up together with the cold clock-to-q row.
