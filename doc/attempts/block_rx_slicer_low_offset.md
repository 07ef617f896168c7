# rx_slicer_low offset sigma

## Cause

Each device's share was found by shifting its gate by 10 mV, one device at a time, and reading the
cell's threshold on an offset ramp at 0.9 V of common mode (tt, 27 C, nominal devices, 0.5 mV ramp
steps, scratch deck built from rx_slicer_tb's ramp feed, outside signoff). The shift moved the
threshold by the amounts below. The sigma per device is the kit's threshold mismatch for its size,
including the small-geometry factors that the kit applies to nfet_01v8.

| Device | Size (um) | Threshold shift per 10 mV | Vt sigma (mV) | Share, both sides (mV) |
|---|---|---|---|---|
| xinput_p/n | 6/0.3 | 8.0 mV | 3.1 | 3.5 |
| xinput_low_p/n | 24/0.15 | 2.5 mV | 3.1 | 1.1 |
| xdiode_p/n | 2/0.2 | 3.0 mV | 8.6 | 3.7 |
| xmirror_p/n | 8/0.2 | 9.5 mV | 3.6 | 4.8 |
| xlatch_n_p/n (lvt) | 1.5/0.15 | 3.0 mV | 11.5 | 4.9 |
| xgate_p/n | 8/0.15 | 0.5 mV | 4.5 | 0.3 |
| xlatch_p, reset, set devices | | below 0.5 mV | | |

The shares add in quadrature to 8.6 mV. At 0.9 V the NMOS pair carries about 80 % of the gain
and the PMOS pair about 25 %. The fold diodes and mirrors run near weak inversion, so their gm is
about four times that of a PMOS input device at the same current, and a mirror's threshold error
reaches the input almost one for one. The fold mirrors, the fold diodes and the lvt latch NMOS
together make up about 70 % of the variance.

The baseline in the same scratch deck with mismatch on (tt_mm, 20 slicers, ngspice rndseed 1,
ramp of 80 mV over 96 cycles) gives a mean of 6.6 mV and a sigma of 8.3 mV. The 11.1 mV figure
in the pending list came from an earlier deck with other seeds, and 20 samples leave about 16 %
of uncertainty on a sigma.

Every attempt below was judged in the same deck and seed for sigma, and for speed in a reduced
copy of rx_slicer_tb with only the low740 and low900 decision feeds at ss, 1.71 V, -40 C. That
reduced deck gives 470 and 465 ps with 72 ps of memory on the committed cell, the same figures as
rx_slicer_tb's cold pass.

## Attempt 1: longer fold devices

The diodes went from 2/0.2 to 2/0.8 and the mirrors from 8/0.2 to 8/0.8, which quadruples their
area and lowers their gm/I. Sigma fell to 6.0 mV (mean 4.9 mV). At ss, -40 C the fold node then
needs a higher voltage than the PMOS pair can give at 0.74 V of common mode, and low740 took
1148 ps with 5 wrong decisions in 65 (low900 466 ps). Not kept.

## Attempt 2: lvt fold devices, four times the area

The diodes became nfet_01v8_lvt 4/0.4 and the mirrors nfet_01v8_lvt 16/0.4, so the larger gate
area would be paid for by a lower threshold at the cold corner. The cell was faster at ss,
-40 C (433 and 430 ps, 73 ps memory), but sigma rose to 10.1 mV (mean 6.1 mV), because the lvt
matching constant is 1.6 times that of nfet_01v8 at these lengths. Not kept.

## Attempt 3: fold devices at L 0.4 and a wider latch

The diodes went to 2/0.4, the mirrors to 8/0.4 and the lvt latch NMOS from 1.5 to 3 um wide.
Sigma fell to 6.0 mV (mean 4.6 mV). At ss, -40 C it took 487 and 491 ps with 94 ps of memory, slower than the committed
cell on a row that is already open. At ss, 1.71 V, 105 C the same reduced deck gave 317 and 307 ps
with 7 ps of memory (316 and 317 ps with 11 ps on the committed cell). Not kept.

## Attempt 4: low-Vt pair of twice the area

The low-Vt pair taken for speed at ss and -40 C (block_rx_slicer_slow_cold.md, attempt 4) also
carries more of the gain at tt, so the fold devices and the latch weigh less at the input. It was
judged in a new scratch deck with 20 slicers at 0.90 V on one ramp each (tt with mismatch, 27 C,
ngspice seed 1, 64 mV over 48 cycles, 1.3 mV steps). Because the draws differ from the earlier
deck, the committed cell was run again in it.

| Cell | Offset mean | Offset sigma |
|---|---|---|
| committed (nfet_01v8 6/0.3) | 4.7 mV | 10.4 mV |
| nfet_01v8_lvt 6/0.3 | 4.2 mV | 9.2 mV |
| nfet_01v8_lvt 12/0.3 | 5.1 mV | 5.6 mV |

The 12/0.3 pair is the one taken. These runs had the earlier 6/0.15 tail and standard-Vt dummies,
which change neither the pair nor the fold devices.

## Outcome

The circuit is unchanged. Attempt 3 brings sigma under 8 mV but costs 17 to 26 ps at ss, -40 C,
and it was not run in rx_slicer_tb at tt, ss_hot and ff_cold. Longer fold devices are what lowers
sigma, and at 0.74 V of common mode the PMOS pair has little headroom left for them. The offset row
stays open with the committed cell's 8.3 mV (scratch deck, tt, 20 samples) and should be taken up
together with the cold-speed row, since both need more headroom or more current in the PMOS path.
