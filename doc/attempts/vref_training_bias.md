# Training bias at the high slicers' upper edges

## Cause

Over the vref bench's 20 samples at tt, training leaves slicer 5 (ckf, low) +7.2 mV and slicer 0
(ckr, high) +4.6 mV above the model's noise-free eye centre on average (CI run of commit 3962d53),
so the 15 mV residual row holds with little room. The bias is in the logic's training on the
model, not in the transistors, because the model's own residual (`model_residualK_mv`) follows the
transistors' within about 1 mV in every sample.

On the committed tt parameter set with zero offsets, and with noise, jitter, DAC settling, clock to
q and threshold memory all removed from the model, training still ends slicers 0, 3 and 5 at code
39 (harness at tt, seed 1, steps 1 to 4, kept dly 42). A Vref window of 24 cycles counts about 14
cycles after the DAC's settling and the logic's latency spread, about 224 symbols against the
508-symbol period of the MTA-coded PRBS7 training pattern. The rare symbol histories that set a
cloud's outermost samples are often missing from the window that tests the code just past an edge,
and that code passes. The rescan's upper edges of slicers 0 and 5 come out at 54.0 and 54.75,
against 52.27 and 52.42 for the noise-free clouds each slicer sees at dly 42.

The pattern's period is even, so each strobe phase sees only its own half of the pattern's
histories, and the ckr and ckf clouds of one threshold end up to a code apart. The figures above
take each slicer on the symbols its own phase samples in the logic bench's lane model. The first
version of this record took the cloud ends of the other phase, as the vref bench did (see below).

## Attempt 1: Vref windows of 31 cycles

CODE_CYCLES in rx_train raised from 24 to 31 (a scratch copy of the logic, not the product), so a
window counts about 21 cycles. On the same set, noise-free, training ends at codes 38 33 37 37 33 38
at dly 45, and with the model's noise and jitter at 38 34 37 37 33 38 at dly 42. The upper edges of
slicers 5 and 0 are 53.0 and 53.75. Training takes 32.12 us in the noise-free run and 33.05 us with
noise (vref step 1092 cycles against 854), against 28.97 and 28.90 us with 24-cycle windows, under
the specification's 40 us and over the plan's 32 us. Not kept: it was found at the end of a session,
and the logic bench, the vref bench's 20 samples and the lane at the three corners were not run on it.

## Attempt 2: pass/fail coarse sweep and whole-period edge windows (kept)

Step 2 now sweeps the 32 even codes with short windows that only pass or fail (5 words after the
DAC's settling, 16 cycles a code). Each slicer's longest passing run then gives the start of the
re-centring's series of edge windows, three codes inside the first failing even code on either
side, because a short window can pass codes past an edge. The series walk outward, or inward where
their first code fails in 7/16 or more of the level's symbols, and place each edge at the first
failing code less twice its failing fraction, as before. Every edge window, in step 2 and in the
rescan after re-centring moves the dly, waits for the DAC's settling and then counts 31 words and
the first 12 symbols of the 32nd, exactly one period of the pattern (43 cycles with the default
settling). The odd-code second sweep and the fractions of the 24-cycle sweep are gone.

Noise-free runs (harness at tt, seed 1, steps 1 to 4, zero offsets, kept dly 42 in both), against
the centre of the eye each slicer's phase sees:

| Slicer | Centre (code) | Before | Error (mV) | After | Error (mV) |
|---|---|---|---|---|---|
| 0 | 38.00 | 39 | +7.9 | 38 | 0.0 |
| 1 | 33.50 | 33 | -4.0 | 34 | +3.9 |
| 2 | 37.41 | 38 | +4.7 | 38 | +4.7 |
| 3 | 37.66 | 39 | +10.7 | 38 | +2.7 |
| 4 | 33.28 | 34 | +5.7 | 34 | +5.7 |
| 5 | 37.68 | 39 | +10.5 | 38 | +2.5 |

The rescan's edges of slicers 0 and 5 are now 23.0 to 53.0 and 22.25 to 53.0, against the clouds'
23.71 to 52.27 and 22.91 to 52.42, so both edges sit under a code outside and the centre no longer
leans. What is left is the rounding to a whole code.

With noise we drew 20 offset sets (sigma 8 mV, numpy seeds 1 to 20) on the committed tt set with its
noise, jitter and DAC settling, trained each with the harness (seed 1, steps 1 to 4) on the RTL
before and after, and took each code's threshold less the noise-free centre of its own phase at
the kept dly. These are model figures only.

| Slicer | Mean before (mV) | Worst before (mV) | Mean after (mV) | Worst after (mV) |
|---|---|---|---|---|
| 0 | +0.5 | +8.6 | +3.6 | +9.3 |
| 1 | +1.3 | +9.2 | +2.7 | +6.9 |
| 2 | +2.3 | +9.1 | +1.8 | +6.5 |
| 3 | +4.2 | +8.0 | -0.7 | -8.4 |
| 4 | +4.3 | +11.8 | +3.4 | +7.1 |
| 5 | +7.8 | +13.4 | +1.0 | +5.4 |

The worst over all slicers falls from 13.4 to 9.3 mV. The logic bench (`signoff sim
signoff/lovpod.toml logic --corner tt`, commit cbedac6 with the bench changes of f7bed13) gives 0
failures in 20 cases, and its new case `vref_bias` holds the noise-free run above to one code of
each centre, which the RTL before fails at slicers 3 and 5. Training takes 30.35, 32.07 and
31.09 us on the tt, slow and fast sets (step split in the record of step shares).

## Attempt 3: ties to the even code (not kept)

Edges often land on whole codes, so their midpoint is often a half code, which the centre rounds
up. With ties sent to the even code the 20 draws' means became +1.6, +0.3, +1.4, -1.5, +1.0 and
+0.6 mV, with the same worst of 9.3 mV. Not kept, because the logic bench's case `fractional` then
kept slicer 5 at code 32 against the nearest code 33.

## The vref bench's ideals

The vref bench trains on the logic bench's lane model, which starts a burst's pattern one strobe
edge in and gives its even edges to the ckr slicers. The bench's ideals took the ckr slicers on the
even edges of its own wave, which carry the other half of the pattern. On the noise-free tt set the
two differ by 2.7, 2.0 and 2.6 mV (slicers 0 to 2, the ckf ones opposite) at dly 40, 3.5 mV at 45
and up to 8.2 mV at 48. Under the old ideals the 20 draws above give a worst of 15.2 mV before and
12.1 mV after, with means of +3.6 and +9.4 mV at slicers 0 and 5 before, close to the +4.6 and
+7.2 mV the vref bench saw. The ideals now take each slicer on the symbols it samples in training.

## The pattern's histories

MTA-coded PRBS7 never sends data value 0, and its longest runs of L0 and of L3 are 4 symbols. We
compared its noise-free eye at dly 42 (tt set, both phases pooled) with that of 4000 random 7-bit
groups MTA-coded (numpy seed 5), whose longest runs are 9 and 7. The data's eye centres sit 3.7,
5.3 and 2.0 mV below the pattern's (high, middle and low eye), because the lowest samples above
each threshold come 9.0, 7.2 and 11.9 mV lower. The single runs are not the cause. Keeping only the
data symbols whose last 10 symbols hold no run longer than 4 leaves those lowest samples where they
were. The lowest L0 sample of the data follows 9 symbols of L2 and L3, and the pattern's longest
stretch of those two levels is 7 symbols against 20 in the data. So training on the pattern leaves
the Vrefs a few mV above the centre of the eye that random data sees, a lean that no row measures,
since the vref bench's ideals come from the pattern too.

## Vref bench over the 20 samples

`signoff sim signoff/lovpod.toml vref --corner tt --samples 20 -j 2` on commit 933f295 (schematic of
the slicers and DACs, training on the model through the logic) meets the row at 8.88 mV worst
(sample 4, slicer 3), against the specification's 15 mV and the plan's 11 mV budget. The samples'
worst residuals run from 2.23 to 8.88 mV, with a median of 5.13 mV.

| Slicer | Mean residual (mV) | Sigma (mV) | Range (mV) |
|---|---|---|---|
| 0 | +1.74 | 2.31 | -3.04 to +6.90 |
| 1 | +1.08 | 2.73 | -4.41 to +5.44 |
| 2 | +0.58 | 2.44 | -4.41 to +4.39 |
| 3 | -0.25 | 4.29 | -7.20 to +8.88 |
| 4 | +1.03 | 3.19 | -5.05 to +5.85 |
| 5 | +1.38 | 2.15 | -1.44 to +7.85 |

Before these changes the row stood at 14.68 mV worst over the same 20 samples, on the old RTL and
the old ideals. Taken against the old ideals (this run's thresholds, each sample's ideals worked out
again at its dly), this run's worst is 10.69 mV and the means are +4.82, +3.65, -0.97, -3.33, -1.54
and +2.93 mV, so most of the gain comes from the RTL. The lane at the three corners was not run on
this RTL.
