# Training step shares

The plan gives initial training 32 us: ZQ 2, strobe 7.7, Vref 8.6, framing 0.5, re-centring 4.3 and write Vref 6.4 us. Before these attempts the logic bench's three parameter sets took ZQ 2.08 to 2.28 us, strobe 8.0, framing 0.63 and write Vref 7.7 us. Three changes now meet the strobe, framing and write-Vref shares on every set. The strobe step's windows no longer wait for DAC settling, since its Vrefs stay at nominal (18 cycles a code, 6.08 us). Framing counts in one window instead of two (0.39 us). Write Vref searches 64 DRAM codes with a hunt and two halving searches (5.34 us at tt, 12 bursts).

ZQ stays over on the fast set only. A comparison costs the 17 cycles from a code change to the comparator clock, which the ZQ bench's decks model and the comparator's divider tap needs, plus the 2 cycles of clock high. The fast set's pull-up search ends at code 1, so the code-0 end is tried as an eleventh comparison, and 11 comparisons with 8 cycles of handoff give 217 cycles. The slow and tt sets need 10 comparisons.

The fast set's re-centring also takes 4.45 us against 4.3 us, because its strobe window is wider and the scan tries more candidates. It was 4.45 us before these changes too and was not worked on here.

All figures are from the logic bench (RTL in Icarus on the committed tt model parameters and that set scaled slow and fast), as step shares of the bring-up cases.

## Attempt 1: comparator read as its clock falls (kept)

zq_loop read the comparator in a DECIDE state, one cycle after the comparator clock fell, so each comparison took 20 cycles. The decision is now taken in the last cycle of the clock pulse, 20 ns after the clock rises, where the ZQ bench's decks also read q (19 ns). The settling before each clock is unchanged.

- Run: `signoff sim signoff/lovpod.toml logic --corner tt`, failures 0.
- ZQ: 1.98 us (tt), 1.98 us (slow), 2.17 us (fast).
- `signoff sim signoff/lovpod.toml zq --corner tt` and `--corner ss_hot` give the same codes and resistances as before (tt: 13/12 at -40 C and 17/18 at 105 C; ss_hot: 22/19 and 26/27; driver 39.76 to 40.25 ohm, ODT 59.64 to 60.00 ohm).
- Kept. The fast set is still 0.17 us over.

## Attempt 2: ZQ settle of 15 cycles

The SETTLE register's ZQ field was reset to 15 instead of 16 in a scratch copy.

- Run: logic bench, cases bringup_tt, bringup_slow, bringup_fast, zq_high, zq_low and recal, no failures.
- ZQ: 1.88 us (tt and slow), 2.06 us (fast).
- Not kept. The fast set is still over, and the ZQ bench's decks raise the comparator clock 17 cycles after each code change, so a shorter default would no longer be the one judged on the transistors.

## Attempt 3: half the settle for the last trials

In a scratch copy the settle after a decision was halved (8 cycles) when the next trial moves the replica by one code, on the reasoning that a one-code step settles sooner than the first steps of 8 and 16 codes.

- Run: logic bench, the same six cases, no failures.
- ZQ: 1.82 us (tt and slow), 1.93 us (fast).
- Not kept. The comparator's divider tap still needs about 80 ns to recover from the previous decision whatever the step, and the ZQ bench cannot judge a loop whose clock comes at two different delays after a code change, so the change would ship unproven on the transistors.

## After the whole-period Vref windows

The training bias work (record of attempts on the training bias, attempt 2) changed steps 2 and 4. Step 2 now sweeps with 16-cycle pass/fail windows and then places its edges with windows of one whole pattern period (43 cycles with the default settling). Re-centring's rescan uses the same windows instead of 24-cycle ones, which lengthens the step. The logic bench (`signoff sim signoff/lovpod.toml logic --corner tt`, commit f7bed13, failures 0) prints each bring-up's split:

| Step | Plan (us) | tt (us) | slow (us) | fast (us) |
|---|---|---|---|---|
| ZQ | 2.0 | 1.98 | 1.98 | 2.17 |
| Strobe | 7.7 | 6.08 | 6.08 | 6.08 |
| Vref | 8.6 | 8.52 | 8.52 | 8.52 |
| Framing | 0.5 | 0.39 | 0.39 | 0.39 |
| Re-centring | 4.3 | 8.04 | 9.76 | 8.59 |
| Write Vref | 6.4 | 5.34 | 5.34 | 5.34 |
| Total | 32 | 30.35 | 32.07 | 31.09 |

Before the change the totals were 28.66, 28.90 and 29.78 us, with re-centring at 6.33, 6.57 and 7.26 us. The slow set's total is 0.07 us over the plan's 32 us and every set is within the specification's 40 us. Coarse windows of 4 words instead of 5 would save 0.32 us but were not tried, because the vref bench's 20 samples were already running on this RTL.
