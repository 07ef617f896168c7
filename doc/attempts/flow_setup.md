# Flow setup slack

## Cause

The controller fails setup at 100 MHz in the stock OpenROAD flow at both Liberty corners, by far more than the flow can repair. The worst path runs from the strobe step's per-offset best-run lengths in rx_train (`offset_best_length`) through the 16-way search for the widest framing window, the window's centre, its clamp and the re-centring candidate count (a division by 3) into `dly`, `trained_dly`, `scan_count`, `scan_step`, `scan_first` and `offset`, all in the single cycle of the FINISH state. It passes 155 cells. At ss, 100 C and 1.60 V it arrives after 62 ns against the 10 ns cycle (the first run, commit 36028db, with the floorplan's wire estimates and before repair).

The failing endpoints at the slow corner, from the flow's own corner report script run on the global-route database of the `make flow` run of commit ddba89a (global-route parasitics), fall in these groups:

| Logic | Endpoints | Worst slack, slow (ns) |
|---|---|---|
| rx_train strobe result (`dly`, `trained_dly`, `scan_count`, `scan_step`, `scan_first`, `offset`, `no_window`, `fail`) | 31 | -51.1 |
| rx_train state, Vref codes and rescan | 243 | -24.1 |
| rx_compare level counts | 34 | -18.2 |
| rx_train re-centring scan | 39 | -12.9 |
| PRBS checker error count | 32 | -12.8 |
| MTA decoder | 55 | -7.9 |
| rx_compare slicer and offset miss counts | 125 | -7.8 |
| zq_loop | 65 | -7.5 |
| MTA encoder | 32 | -6.4 |
| rx_train edge estimates, write-Vref search and framing pick | 149 | -3.3 |
| PRBS generator and checker history, DAC refresh count | 57 | -2.6 |
| tx_gear, and reset recovery in the ck200 domain | 58 | -2.3 |
| rx_fifo entries and output words | 468 | -1.7 |
| rx_compare pairs and counts, start-up count, transmit control | 169 | -0.8 |

At the fast corner (ff, -40 C, 1.95 V) only the first group fails, by 9.0 ns. Nothing in the flow's options can recover 51 ns on a 10 ns cycle. The fix is in the RTL. The strobe step's results can be registered over a few cycles of the FINISH and DRAIN states (the widest offset found by a sequential scan of the 16 offsets, then the centre, then the scan setup), and the other training arithmetic split likewise. Even then the slow corner needs most of the groups above shortened, because ss_100C_1v60 is 110 mV below the 1.71 V minimum of the core supply and no slow Liberty at 1.71 V ships with the kit.

## Attempt 1: stock repair after the tree

The stock flow (TNS_END_PERCENT 100, last-gasp repair) was run from synthesis to the tree (commit 36028db). Its setup repair after the tree worked on the 1,007 failing endpoints for 240 iterations and moved the worst slow slack from -52.4 ns (global placement) to -46.4 ns before it was stopped. With the repair limited to the worst 5 % of the endpoints it reached -44.2 ns after 600 iterations and about 4 minutes, still on the same path, and was stopped too.

## Attempt 2: bounded setup repair, full hold repair (kept)

Setup repair after the tree and after global routing is cut to 100 iterations on the worst 5 % of the endpoints (`flow/setup_repair_limit.tcl`), and hold repair runs to the end. This is the flow that the bench runs. `make flow` (commit ddba89a) ran past the bench's 75 minutes in detailed routing, so the figures below are the flow's own corner report script run on the global-route database of that run, with global-route parasitics.

| Figure | Value |
|---|---|
| Setup slack, slow (ns) | -51.12 |
| Setup slack, fast (ns) | -9.00 |
| Hold slack, slow (ns) | 0.331 |
| Hold slack, fast (ns) | 0.091 |

No third attempt was made in the flow, since the miss is in the RTL, which belongs to the training logic's own work.

## Attempt 3: the strobe step's result over 18 cycles (kept)

rx_train now finds the widest framing window in a PICK state that scans the 16 offsets one a cycle, then registers the window's edges and its centre, so FINISH only copies registered values into `dly`, `offset` and the scan setup (commit 0c02296). Two smaller changes went with it: rx_compare's level counts are popcounts instead of a chain of 16 indexed increments, and rx_train's code arithmetic is 12 bits wide instead of 32-bit integers (commit 38f0290). The logic bench passes all 21 cases, and the strobe step takes 6.19 us instead of 6.08.

`make flow` of commit a3ddd60 was stopped in detailed routing (Flow run time, attempt 2). The slacks below come from `report_checks` at each corner on its global-route database with global-route parasitics, as `flow/corner_report.tcl` runs them on the final one (scratch script, two Liberty corners, propagated clocks).

| Figure | Value |
|---|---|
| Setup slack, slow (ns) | -21.73 |
| Setup slack, fast (ns) | 0.223 |
| Hold slack, slow (ns) | 0.295 |
| Hold slack, fast (ns) | 0.114 |
| Failing setup endpoints, slow / fast | 1,991 / 0 |

The fast corner now meets setup. At the slow corner the worst path is the re-centring scan's judgement. It runs from the slicer counts through the candidate's score (six counts summed, then the three neighbours weighted), the comparison with the best score, the kept candidate's dly (a multiply by the scan step) and its comparison with the trained dly into `vref`, `dly` and the state, 58 cells. The other groups at the slow corner are:

| Logic | Endpoints | Worst slack, slow (ns) |
|---|---|---|
| rx_train re-centring result (`vref`, `trained_vref`, `dly`, `trained_dly`, state, rescan control) | 104 | -21.7 |
| rx_train re-centring best score | 32 | -10.8 |
| PRBS checker error count | 32 | -9.9 |
| rx_train rescan edges and their flags | 144 | -8.0 |
| rx_compare slicer miss counts | 42 | -6.2 |
| sequencer training time count | 14 | -6.1 |
| MTA encoder and decoder | 59 | -5.5 |
| rx_train strobe-step runs of each offset | 409 | -4.5 |
| rx_compare counts, Vref runs, write-Vref search and the rest of training | 712 | -3.6 |
| reset recovery from `rst_n`, rx_fifo crossing and tx_gear | 443 | -1.5 |

## Attempt 4: the re-centring judgement over three cycles

The score of each candidate is summed one cycle after its neighbour's window closes and judged the cycle after that, from registered scores, and the last two candidates are summed and judged in PICK, where the kept dly is also registered before FINISH. The slicer counts stop three cycles before a window closes, so the score is taken from a register of the sum.

The flow was run again on commit 8a89cfc up to placement only (a scratch work folder, same configuration), and both placements were timed with `report_checks` at each corner with placement parasitics and ideal clocks (scratch script):

| Figure after placement | Commit a3ddd60 | Commit 8a89cfc |
|---|---|---|
| Setup slack, slow (ns) | -25.99 | -7.19 |
| Failing setup endpoints, slow | 1,928 | 2,038 |
| Worst slow group | re-centring result | PRBS checker error count |
| Setup slack of `vref`, slow (ns) | -25.99 | -5.69 |
| Failing setup endpoints, fast | 77 | 0 |

Kept. The re-centring judgement no longer leads, and what is left at the slow corner are the groups of the table above, from the PRBS checker's error count (-7.2 ns) down. Each needs its own register stage in the RTL. The routed figures still wait for a flow run that ends (Flow run time).
