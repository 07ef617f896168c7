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

## Attempt 3: attempt 2 judged in rx_slicer_tb and rx_slicer_bank_tb

The dummies of rx_slicer_low went from 4/0.5 to 2/0.5 as in attempt 2, and rx_slicer_tb and
rx_slicer_bank_tb were run on it with `signoff sim` at tt, ss_hot and ff_cold (schematic, every
temperature pass of rx_slicer_tb). Each column below is a pass. Each pair of figures gives the
committed cell first and the candidate second. The committed cell's figures come from the earlier
runs in the lovpod datasheet (section Blocks), except ff_cold at -40 C, which was run in this
session. Its ff_cold pass at 105 C did not finish in this session, so its 3.40 mV is the earlier
figure.

| Figure | tt 27 C | tt -40 C | tt 105 C | ss_hot 105 C | ss_hot -40 C | ff_cold -40 C | ff_cold 105 C |
|---|---|---|---|---|---|---|---|
| Kickback, worst of the eight feeds (mV) | 2.07 / 2.10 | 2.19 / 2.52 | 2.68 / 1.92 | 2.10 / 2.13 | 1.93 / 2.60 | 2.50 / 2.50 | 3.40 / 2.36 |
| rx_slicer_low kickback at 0.74 V (mV) | | | | | | 2.26 / 1.63 | 3.40 / 2.36 |
| Clock to q, rx_slicer / rx_slicer_low (ps) | 253 / 256 against 253 / 255 | 251 / 293 against 251 / 291 | 257 / 252 against 257 / 251 | 313 / 317 against 313 / 313 | 311 / 470 against 311 / 466 | 200 / 198 against 200 / 198 | 220 / 207 (candidate) |
| Clock-to-q memory (ps) | 10 / 7 | 12 / 10 | 8 / 6 | 13 / 13 | 72 / 70 | 7 / 6 | 2 (candidate) |
| Threshold memory, rx_slicer_low (mV) | 1.52 / 1.03 | 0.54 / 0.05 | 1.49 / 0.50 | 1.01 / 0.53 | beyond the probes / 23.7 | 0.48 / 0.99 | 0.51 (candidate) |
| Decision errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (candidate) |

The worst kick of every pass is now 2.60 mV (ss_hot, -40 C, rx_slicer_low at 1.20 V), under 3 mV.
The low cell's kick at 1.20 V rises at -40 C (2.52 mV at tt, 2.60 mV at ss_hot), while its kick at
0.74 V falls by more. The cell's offset on the slow ramp at ff, -40 C fell from 5.4 to 2.1 mV, and
its clock load from 68 to 60 fF. Its threshold memory at ff, -40 C rose from 0.48 to 0.99 mV, a
change within one step of the 1 mV probes.

rx_slicer_bank_tb made no error in 111 decisions at each corner. The largest threshold shift
against the neighbours' decisions was 0.55 mV at tt (middle threshold), 0.81 mV at ss_hot (low
threshold) and 0.52 mV at ff_cold (middle threshold), against 3 mV (0.04, 0.12 and 0.54 mV on the committed cell).

## Outcome

Attempt 3 is kept. rx_slicer_low's dummies are 2/0.5, and the kick on inn is at most 2.60 mV over
every pass of rx_slicer_tb at tt, ss_hot and ff_cold, with no other slicer figure worse by more
than one probe step and rx_slicer_bank_tb passing at the three corners.

# rx_slicer kickback at high resistance

## Cause

rx_slicer's dummy channels take their clock through a res_high_po of w 0.35, l 1.2 (2.16 kohm at
tt, 2.52 kohm at the high resistor corner). The pair's own timing does not follow the resistor, so
at ff with high R and C, 1.89 V, -40 C the cancelling edge comes late, and rx_slicer_tb gave
3.67 mV on inn at 1.89 V common mode there. A scratch deck with rx_slicer_tb's decision feeds at
1.62 and 1.89 V (`signoff sim` with a scratch configuration under build/, schematic) gives 2.38
and 3.65 mV on the committed cell at that corner.

## Attempt 1: a transmission gate in place of the resistor

A transmission gate of nfet_01v8 0.42/0.3 (gate on vdd) and pfet_01v8 0.84/0.15 (gate on vss)
replaced the resistor, so that the delay would follow the transistor corner as the pair does. At
ff with high R and C, -40 C the kick rose to 4.45 and 5.98 mV at 1.62 and 1.89 V. The dummy
channel lets go only when its clock passes about 1.4 V at 1.89 V common mode, where the small
PMOS carries the edge, so this gate was much slower than the resistor there. Not kept. Sizing
such a gate for both edges was not tried in this session.

## Attempt 2: a shorter resistor

The same deck was run with the resistor at l 0.9 and l 0.6 (about 1.56 kohm at tt for l 0.6).

| Resistor length | 1.62 V | 1.89 V |
|---|---|---|
| 1.2 um (committed) | 2.38 mV | 3.65 mV |
| 0.9 um | 2.06 mV | 3.02 mV |
| 0.6 um | 1.64 mV | 2.25 mV |

With l 0.6 the deck was run with feeds at 0.95, 1.26, 1.62 and 1.89 V at the other corners. The
worst kick on inn at each corner, with clock to q unchanged within 2 ps against the earlier records:

| Models, supply, temperature | Worst kick | At common mode |
|---|---|---|
| tt, 1.8 V, 27 C | 1.66 mV | 1.26 V |
| ss, high R and C, 1.71 V, 105 C | 1.75 mV | 1.26 V |
| ss, high R and C, 1.71 V, -40 C | 1.99 mV | 1.89 V |
| ff, low R and C, 1.89 V, -40 C | 1.60 mV | 0.95 V |
| ff, low R and C, 1.89 V, 105 C | 1.98 mV | 1.26 V |
| ff, high R and C, 1.89 V, -40 C | 2.25 mV | 1.89 V |

The shorter resistor keeps its 32 % spread, but on a delay short enough that the late edge at the
high corner no longer shows. rx_slicer keeps l 0.6, and rx_slicer_low takes the same resistor.

# rx_slicer_low kickback after the low-Vt pair

The low-Vt pair of twice the area (block_rx_slicer_slow_cold.md, attempt 4) takes about three
times the old pair's channel charge, and standard dummies of 3/0.5 and 4/0.5 left 5.4 and 4.5 mV
on inn at ss and -40 C. Standard-Vt dummies form no channel at 0.74 V there, where the low-Vt pair
does. The scratch deck of the slow-cold record gave these worst kicks over its feeds (0.74 to
1.20 V, or 0.74 and 1.20 V alone for the low-Vt dummies), each with the tail at 18/0.15 and the
1.6 kohm delay unless noted.

| Dummies | ss, 1.71 V, -40 C | ff, 1.89 V, 105 C |
|---|---|---|
| nfet_01v8 10/0.5, tail 12/0.15 | 2.58 mV | 4.32 mV |
| nfet_01v8 10/0.5 | 2.53 mV | not run |
| nfet_01v8_lvt 8/0.5 | 2.51 mV | 4.20 mV |
| nfet_01v8_lvt 6/0.5 | 3.48 mV | 3.24 mV |

At ff and 105 C the delay did not move the negative peak (4.16 to 4.34 mV for l 0.3 to 1.2 with
10/0.5 standard dummies), and a wider reset of the integrating nodes (4/0.15) made the peak at
1.20 V worse (5.34 mV). We took nfet_01v8_lvt 6/0.5, the smallest worst case found, and the kick
is listed with its figure.
