# Model step wall time

## Cause

The model's strobe delay per code must carry the slice's own clock load, rx_slicer_bank and
rx_demux on ckr and ckf, so that the extracted bank's load reaches training once the bank is
drawn. The 64-code sweep runs as two transients at once on the real ODT. With the bank and
rx_demux in those transients a 30 ns stretch of the sweep took 233 s against 59 s with the lumped
85 fF (tt, scratch decks at a load average of 8 to 9). rx_demux alone took 151 s and the bank
alone 93 s, and the model bench at tt passed its 20-minute limit with its first half still running
(signoff sim at commit 4a807ed).

## Attempt 1: lumped sweep with the real load measured at three codes

The sweep keeps the lumped load, and a short deck on the drive side measures the extra delay of the
real load at codes 0, 32 and 63 with a second rx_strobe on the same pads; the difference is added
to every code by linear interpolation. It was 10.1, 10.3 and 10.6 ps at tt and 11.4, 11.7 and
12.0 ps at ss_hot. KLU on the strobe decks saved about a tenth and moved no edge by 0.01 ps. The
deck takes 124 to 138 s. In single-corner runs at a load average of 8 to 9 the block simulations
took 848 s at tt (commit dcb42a8) and 992 s at ss_hot (commit d49d92f), and the lane's model step
13.6 minutes at tt (commit fa78ad1), against the plan's 10 minutes. The halves of the lumped sweep
alone took 417 to 530 s there. Kept; the model step misses the plan's 10 minutes on this machine
load.

## Attempt 2: strobe pads replayed, one queue for both sides

We profiled the strobe sweep on a scratch copy of its deck at tt (six windows, codes 0, 63 and 32
twice, one ngspice thread, load average 8 to 10). The deck as it stood took 90 CPU-s. With both
ODT drivers replaced by 60 ohm resistors it took 17 CPU-s, and without rx_strobe 38 CPU-s, and
ngspice spent 75 of its 99 s of analysis loading devices. So the two tx_driver copies that form
the ODT cost most of each strobe deck, and rx_strobe itself little. A coarser step does not help
there: a 20 ps largest step moved the delay at code 0 by 4.5 ps.

strobe_codes now runs its code 32 deck on the real ODT for 14 strobe cycles and records the pads
(dqs_t, dqs_c) on a 5 ps grid up to the source rise of cycle 12. The two sweep halves and the
load deck force the pads with that record and then repeat its last cycle, and pad_esd, rx_strobe
and the clock loads are simulated as before. The table sits in a B source, because a PWL source
puts a breakpoint at each of its points. On the scratch deck the replay took 14 to 16 CPU-s and gave
every window's delay within 0.06 ps of the full deck. The pad crossings settle to within 0.1 ps
by cycle 10. A planted fault in the ODT still reaches the sweeps through the record.

Once the ZQ codes and the record are known, the decks left (load deck, both sweep halves, write
edges, write strobe, read edges, longest first) go into one queue, and each side takes the next
one when it is free.

Each deck's wall and CPU seconds, before (commit c545425 with the CPU time logged) and after
(commit c16598b), from `signoff sim signoff/lovpod.toml model --corner CORNER`, schematic, two
ngspice runs at once, load average 8 to 12:

| Deck | tt before | tt after | ss_hot before | ss_hot after | ff_cold after |
|---|---|---|---|---|---|
| dac_transfer | 2 / 2 | 2 / 2 | 3 / 2 | 3 / 2 | 26 / 19 |
| dac_settling | 3 / 3 | 4 / 3 | 3 / 2 | 3 / 3 | 4 / 3 |
| zq_legs | 3 / 3 | 4 / 3 | 4 / 3 | 6 / 4 | 50 / 41 |
| slicers | 103 / 103 | 185 / 109 | 109 / 87 | 108 / 93 | 162 / 120 |
| slicer_decisions | 15 / 15 | 28 / 20 | 19 / 15 | 20 / 16 | 19 / 16 |
| strobe_codes | 20 / 20 | 57 / 47 | 19 / 17 | 57 / 47 | 54 / 47 |
| slicer_memory0 | 35 / 34 | 46 / 36 | 31 / 28 | 44 / 33 | 33 / 30 |
| slicer_memory1 | 39 / 39 | 48 / 40 | 40 / 29 | 44 / 34 | 43 / 36 |
| slicer_memory2 | 35 / 34 | 56 / 40 | 37 / 30 | 64 / 37 | 40 / 34 |
| slicer_memory3 | 31 / 31 | 71 / 42 | 32 / 29 | 39 / 31 | 32 / 29 |
| slicer_memory4 | 29 / 29 | 59 / 38 | 33 / 28 | 42 / 30 | 34 / 29 |
| slicer_memory5 | 29 / 29 | 58 / 41 | 35 / 31 | 46 / 34 | 35 / 31 |
| strobe_sweep_first | 472 / 448 | 149 / 95 | 463 / 393 | 94 / 72 | 72 / 63 |
| read_edges | 38 / 35 | 44 / 37 | 46 / 34 | 39 / 33 | 31 / 31 |
| write_edges | 66 / 58 | 81 / 62 | 67 / 51 | 73 / 55 | 40 / 36 |
| write_strobe | 40 / 28 | 35 / 25 | 32 / 22 | 30 / 23 | 17 / 16 |
| strobe_sweep_second | 555 / 475 | 122 / 90 | 514 / 413 | 95 / 74 | 67 / 58 |
| strobe_load | 196 / 145 | 129 / 97 | 168 / 129 | 119 / 86 | 108 / 94 |
| zq_replica_model (wall, from its files) | 104 | 214 | 112 | 125 | 191 |
| Decks above, CPU-s in all | 1531 | 827 | 1343 | 707 | 733 |
| Block simulations (wall) | 940 | 716 | 913 | 537 | 543 |
| Model bench, training included (wall minutes) | 18.9 | 15.3 | 19.3 | 12.1 | 11.5 |

The CPU time of the decks fell by 46 % at tt and 47 % at ss_hot. The wall times depend on the
other work on the machine as much as on ours: at tt after, the load average was 10 to 12 and
the slicer decks, which did not change, took 1.2 to 1.7 times their CPU time. ff_cold was not
run before the change, and its strobe decks were checked on the scratch decks instead.

The strobe delays after the load correction moved by little between the two runs at the same
corner:

| Corner | Code 0 | Code 32 | Code 63 | Worst of 64 codes | Pad arrival |
|---|---|---|---|---|---|
| tt | +0.11 ps | 0.00 ps | +0.10 ps | 0.50 ps (code 8) | +0.30 ps |
| ss_hot | +0.44 ps | +0.14 ps | +0.11 ps | 0.63 ps (code 2) | +0.26 ps |

At both corners every trained code, the training time and the 1e-12 eyes came back unchanged.

At ff_cold the scratch deck of six windows (codes 0, 63 and 32 twice, ZQ codes 5 and 4) gave
280.46, 863.49, 582.11, 279.85, 863.12 and 581.78 ps on the full deck at commit c545425 (72
CPU-s) and 280.39, 863.51, 582.10, 279.98, 863.10 and 581.76 ps on the replay of commit c16598b
(9 CPU-s, its record 41 CPU-s), so no window moved by more than 0.13 ps.

The block simulations now take 537 to 716 s at a load average of 8 to 12, and the model bench
11.5 to 15.3 minutes, of which about 3.5 minutes go to the training on the model and the eyes and
margin scans after it. In the tt lane, whose model step stops after the training, the model step
took 6.2 minutes with 357 s of block simulations (`signoff sim signoff/lovpod.toml lane --corner
tt`, commit c16598b, load average 10 to 12). The ZQ replica's deck (104 to 214 s) runs before
any drive-side deck can start, and the slicer decks (about 330 CPU-s) are left as they were.
Kept. The model step meets the plan's 10 minutes in that tt lane, but it has not been timed at
ss_hot and ff_cold in a lane or in a whole CI run.
