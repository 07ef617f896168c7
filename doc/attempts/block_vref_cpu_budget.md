# Vref sample against the plan's 1.5 minutes

A vref sample already runs all six slicers in one deck and takes the DAC tables from one DC sweep. Its time goes to three transients: a coarse staircase of 84 clock cycles at the nominal codes, a fine one of 132 cycles near where training will end, and a fine one of 132 cycles at the trained codes. With one ngspice thread on this machine a cycle costs 0.35 to 0.75 s of CPU, depending on the load from other jobs. The old bench's sample 2 (`signoff sim signoff/lovpod.toml vref --corner tt --samples 5 -j 1`, schematic) took 272 s: 10 s for the DC sweep, 54 s coarse, 98 s fine, 94 s at the trained codes and about 16 s for the model and the training. Sample 1 took 253 s.

The fine staircases cannot simply be shortened. The high slicers' offset moves with the input level, and their decisions depend on their own history (the memory listed under `block_rx_slicer_high_offset`). In sample 1, in the session of attempt 2, slicer 0 decided 1 on every step of a staircase from 1.5816 V up, and 0 on every step of another one up to 1.5916 V, at the same code. A narrow staircase then misses the threshold and the bench has to search again, which costs two more transients.

## Attempt 1: KLU

`option klu` was added to the transient options. On a 60-cycle coarse staircase of sample 3 it cut the CPU time from 29.1 to 25.6 s with the same decisions. In a full sample (run in the session of attempt 2) its operating point at reltol 2e-3 landed 0.169 mV away from the DC table on DAC 1 at code 33 (sample 1), so the bench's 50 uV consistency check stopped the sample. Replaying the same commands without KLU gave the table's value to 1 uV. It was not kept.

## Attempt 2: one ngspice session and shorter staircases

All runs of a sample went to one ngspice session (`ngspice -p`, codes and pad level changed with `alter`), with a coarse staircase of +-64 mV in 8 mV steps, a fine one of +-7 mV and a trained one of +-3 mV. Sample 2 took 117 s, 104 s of it ngspice CPU, and gave a worst residual of 8.344 mV against the old bench's 9.856 mV. Slicer 1's offset came out 0.5 mV higher, so training chose strobe code 36 instead of 32 and other Vref codes. Sample 1 failed: slicer 0's threshold lay outside the fine staircase and then outside the one after the fallback's coarse pass, for the reason above. It was not kept.

## Attempt 3: one ngspice session with the old staircases

The session was kept and the staircases went back to the old bench's. Sample 2's fine staircase (1.5812 to 1.6012 V) then missed a threshold that the old bench found in the same place, and the sample needed the fallback. The likely cause is that in a session each transient's operating point starts from the previous run's state, so the slicers' latches start in other states than in a fresh deck, and the high slicers' history moves their threshold. It was not kept.

## Attempt 4: shorter staircase at the trained codes

Separate decks as before, with the staircase at the trained codes cut from +-10 mV to +-4 mV (60 cycles instead of 132). Over the 20-sample run behind the datasheet's residual figures the model had predicted every trained threshold within 1.25 mV, and a slicer outside the staircase would still get the coarse and fine search. Samples 1 to 4 took 121, 109, 152 and 149 s. The old bench's samples 1 and 2 had taken 253 and 272 s in an earlier run, but the machine's load from other jobs differed between the runs, so only the cycle counts compare exactly. Step 1 and the training reproduced the old bench exactly, but one to three slicers a sample read 0.5 to 1 mV lower than on the +-10 mV staircase, always lower:

| Sample | Old bench, worst (mV) | +-4 mV, worst (mV) | Slicers that moved (mV, old to new) |
|---|---|---|---|
| 1 | 9.013 | 8.685 | 3: 9.013 to 8.513 |
| 2 | 9.856 | 9.856 | 1: -6.194 to -6.694, 2: -0.981 to -1.481 |
| 3 | 8.881 | 9.381 | 1: -3.196 to -3.696, 2: -8.881 to -9.381 |
| 4 | 8.058 | 7.558 | 2: 8.058 to 7.558, 3: -3.607 to -4.607, 5: 4.731 to 4.231 |

A threshold read eight steps into a staircase is not the one read twenty steps in, so the row would judge a different measurement. It was not kept. Sample 5 was stopped during its fallback search.

## Where this leaves the row

The bench keeps the old staircases and decks, and now prints the wall and CPU time of each ngspice run, the model and the training. Run on samples 1 to 5 (`signoff sim signoff/lovpod.toml vref --corner tt --samples 5 -j 1`, schematic) it gave every slicer's residual exactly as the old bench did, in 180, 151, 138, 159 and 250 s:

| Sample | Worst residual (mV) | Time (s) | ngspice CPU (s) |
|---|---|---|---|
| 1 | 9.013 | 180 | 170 |
| 2 | 9.856 | 151 | 141 |
| 3 | 8.881 | 138 | 130 |
| 4 | 8.058 | 159 | 150 |
| 5 | 10.392 | 250 | 241 |

Sample 2's time split into 3 s for the model's eye, 6 s for the DC sweep, 29 s coarse, 50 s fine, 6 s training and 56 s at the trained codes. Sample 5 needed the fallback search (1.5810 to 1.6010 V missed), which added 97 s. A sample therefore stays at 140 to 250 s against 90 s. Reaching 90 s needs a measurement that spends fewer clock cycles a threshold than a staircase, for example a successive-approximation search in the bench that moves the pad level by the slicer's last decision, and its residuals must then be shown against the staircase's on the same samples.
