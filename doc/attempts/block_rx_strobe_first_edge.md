# rx_strobe first edge after a park

## Cause

The delay line is an input pair and five resistor-loaded differential stages, and at code 63 each of the six outputs carries 10 or 11 trim cells. A stage's time constant is then a large part of the strobe period, so in steady toggling the line swing at the late stages reaches only about 63 % of the full swing (0.65 V against 1.03 V peak to peak at ss_hot). A park lets every stage settle to the full swing. The first edge after it has a larger swing to cross at every stage and arrives late, while the edge after it starts from an unsettled level and arrives early. The first high pulse narrows from 590 ps at the input stage to 244 ps at the last line stage and 224 ps at the preamp, which the converter and output stage do not pass, so ckf starts first. The second rising edge after the park is only about 30 ps late at the last line stage.

This is intersymbol interference of the line itself. It grows with the time constant per stage, which is set by the trim range that ff_cold needs (code 63 at least 1.35 UI) spread over six nodes, and it is worst at ss_hot, where the same cells give the longest delay.

The figures below come from `rx_strobe_tb` at ss_hot (schematic) and from a reduced copy of its fixed-code run (parked strobe, ren, preamble) at codes 63 and 60 in a scratch deck outside signoff, ss_hot, schematic, with each clock loaded by the copy of the slicer and rx_demux clock gates. "Late" is the first ckr edge's delay from its strobe crossing less the steady delay.

| Design | Code 63 | Code 60 |
|---|---|---|
| Before these attempts, 85 fF load (`rx_strobe_tb`, pending row) | first edge lost, 2 spurious edges | 120 to 260 ps late over codes 54 to 62 |
| Before these attempts, 230 fF load (`rx_strobe_tb`) | first edge lost, 2 spurious edges, code 0 at 436.6 ps | not run |

## Attempt 1: faster converter and output stage

The converter tail was raised from 180 to 480 uA with an 8 um mirror, and the clock gate and output inverter were widened (gate 10/6 um with an 18 um static stack, output 21/42 um), so that the narrow first pulse could pass to ckr. Judged by `rx_strobe_tb` at ss_hot: 2 spurious edges, code 0 at 410.3 ps. The scratch deck gives code 63 first edge lost and code 60 189 ps late. The change is kept, because it carries the 230 fF load and holds the VDD sensitivity at the crossed ff corner, but it does not mend the first edge.

## Attempt 2: a seventh trimmed node

The bit 3 cells were taken off the six line outputs and placed as one pair of cells (switch 3.36 um, capacitor 6.72 by 0.5 um, about 28 fF) on the preamp outputs, so that the code 63 trim is spread over seven nodes of about 31 fF each. Scratch deck at ss_hot: code 63 193 ps late (the edge is no longer lost), code 60 148 ps late. Not kept, because the edge is still more than 100 ps late and the moved bit changes the trim weights, which would need the full sweeps at ss_hot and ff_cold again.

## Attempt 3: more current in the line stages

The six line tails were widened from 14 to 20 um (1.43 times the current, same loads), so that the late stages switch fully in steady toggling. Scratch deck at ss_hot: code 63 173 ps late, code 60 140 ps late, with the steady code 63 delay down from 1074 to 990 ps. Not kept, because the edge is still late and the range loss would take code 63 at ff_cold (866.7 ps) below 843.75 ps. Attempts 2 and 3 together give 138 and 119 ps.

## Next step

Two directions remain. The clocks could start at the second rising strobe edge after ren, which is nearly on time at every code, at the cost of one of the two preamble cycles and a framing shift of two symbols in rx_demux, the logic model and the lane. Otherwise the line needs more trimmed nodes at a shorter time constant each, which costs code 0 delay at ss_hot (410.3 ps against 437.5 ps).
