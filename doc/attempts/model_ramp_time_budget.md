# Ramp wall time

## Cause

The ramp adds to the model bench's block runs at the corner temperature a set at each end
temperature that the corner lacks (two at tt), then about 141 retrainings and 1,132 ZQ searches of
the controller RTL on the model, then the eyes of 142 spans. The RTL runs in Icarus under cocotb,
where the bench's Python model of the read path decides every strobe edge. A retraining takes
1,600 to 2,100 cycles at 100 MHz, almost all of them read bursts, and cost about 10 s of wall time
each under load. A ZQ search takes about 200 cycles with no read burst and costs a fraction of a
second.

## Attempt 1: reduced block runs, logic only around its events, vector read wave

- The end temperatures reuse the bench's receive side (DACs, slicers, memory) and drive-side decks
  as they are, but not its 64-code strobe sweep: one deck with the real clock load at five codes
  within 8 of the trained code gives the change in delay, which moves the corner's curve.
- The logic sets each interval register to 1 cycle only until its event starts, so no cycle runs
  between events.
- The ramp's cocotb bench gives the model a vector form of the read-wave sum. In a profile of a
  short ramp (start-up training, 2 retrainings, 19 searches) the read wave took 10.5 of 39.5 s
  of Python time before and 1.7 of 35.2 s after, with the same codes found.
- Statistical eyes are worked out every 14.5 C and for each strobe code used, and interpolated.

At tt (`signoff sim signoff/lovpod.toml model --corner tt`, commit 78221f1, load average 8 to 10)
the ramp took 45.2 minutes: block runs 1,203 s (the receive side with its six memory decks of
38 to 58 s each is the longer thread, and the strobe deck took 285 s at 105 C), logic 1,441 s
for 483,991 cycles, eyes 62 s. The plan's budget is 10 minutes. The rest of the profile is
cocotb's own scheduling of the bench's coroutines on every clock and rclk edge, so Verilator
would shorten only the simulator's share. Kept; the ramp misses the plan's budget by a factor of
4.5.
