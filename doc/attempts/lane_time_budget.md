# Lane wall time

## Cause

The lane runs the model step (block simulations and training on the model) and then four
transistor transients of the whole slice, two at once for each direction. In a whole CI run the lane shares 8 cores with the zq, vref, model and logic benches, so its
wall time depends on their load as much as on its own work.

## Attempt 1: split transients and solver options

Each direction's burst was split over two transients run at once, each with its own 32-symbol
prefix, and the decks took `rshunt=1e9`, `reltol=2e-3`, `trtol=10` and KLU. On the merged design
(commit ba46610) the three corners, run at once beside three model bench runs, took 20.7, 19.7 and
22.3 minutes. In the whole CI run of commit f8dbb44, where the model step also swept the strobe
on the real ODT, they took 24.4, 22.4 and 25.6 minutes. Kept, but 25.6 minutes at ff_cold misses
the plan's 25.

## Attempt 2: model step two simulations at a time

The model step runs its block simulations two at a time, one ngspice thread each, and splits the
strobe sweep into two transients, so its peak stays at the lane's two cores. At ff_cold, at a load
average of 6 to 8, the lane took 16.9 minutes with a model step of 6.5 minutes. In the whole CI run
beside the other benches the lanes took 23.8, 22.2 and 25.5 minutes, with model steps of 10.2, 9.9
and 10.9 minutes. A second whole CI run, of commit 3962d53 with the same circuits and benches,
gave 21.9, 20.5 and 24.3 minutes. Kept; the ff_cold lane meets the plan's 25 minutes in one of the
two CI runs.

## Attempt 3: cost per symbol and the integration method

We ran one write piece and one read piece of the tt lane from a scratch script that calls the
bench's own write and read steps, with 32 prefix and 32 counted symbols in one piece each, on
the codes that the model bench found at tt (commit c545425: ZQ 15 and 15, dly 42, Vref codes 38,
32, 37, 38, 32 and 38, write Vrefs 28, 34 and 37), one ngspice thread each, load average 9 to
10. The lane's options were unchanged.

| Piece (tt, 64 symbols, schematic) | Write | Read |
|---|---|---|
| Transient (ns) | 57.1 | 72.3 |
| ngspice transient analysis time (s) | 311 | 258 |
| Newton iterations | 16,919 | 15,917 |
| Accepted / rejected time points | 3,487 / 718 | 3,774 / 495 |
| Device load share of the analysis | 76 % | 75 % |
| Matrix factor and solve share | 12 % | 11 % |
| Symbol errors | 0 | 0 |

So about three quarters of each piece goes into evaluating devices, at four to five Newton
iterations a time point, and the matrix work is small. In the write piece the receiver (six Vref
DACs, the slicer bank and rx_strobe, about 900 of the write deck's 2,400 device instances) sits
idle but is evaluated at every iteration, as the ODT drivers are in the read piece.

The whole write pieces of the tt lane run that followed (160 symbols, 117.1 ns, `signoff sim
signoff/lovpod.toml lane --corner tt` at commit c16598b, same codes) took 732 and 728 s of
analysis, with 36,713 and 36,762 iterations. Against the short piece that puts a write piece at
about 29 s plus 4.4 s a symbol, so the 32-symbol prefix of each piece costs about 140 s, a fifth
of the piece. The read pieces (132.3 ns) took 452 and 469 s, which puts a read piece at about
130 s plus 2.0 s a symbol.

The same short write piece with `method=trap` in place of gear took 229 s of analysis (-26 %),
with 12,632 iterations and 2,651 accepted and 218 rejected time points. It moved the DRAM's
sampling instants by up to 7.0 ps and dq_far at those instants by up to 1.50 mV over the 32
counted symbols, against the 1 ps and 1 mV that a solver change may move the lane's figures, so
it was not kept and the read piece was not run with it. Device bypass stays off, and a coarser
largest step had already moved the model's strobe delays by 4.5 ps at 20 ps (Model step wall
time, attempt 2), so it was not tried here. No solver or deck change of the lane was kept.

The tt lane above, a single-corner run at a load average of 10 to 12, took 26.8 minutes
(schematic): model step 6.2, write pieces 12.5 and 12.4, read pieces 7.8 and 8.1 minutes. Its
model step is quicker because the model's strobe decks now replay their pads (Model step wall
time, attempt 2). It made 0 errors in 896 bits, and its read eye (204.9 mV, 0.638 UI), model
error (3.3 %), write eye (158.1 mV against the model's 165.9 mV) and energies (18.49 and 21.01
pJ/bit) equal those of the whole CI run of commit e90618e at tt. The read sampling instant
differs from the model's by 5.5 ps, against 5.8 ps there, since the model's pad arrival moved by
0.3 ps. The lane still misses the plan's 25 minutes, and a whole CI run, where three lanes share
the machine with the other benches, has not been timed since.
