## Controller logic through the OpenROAD flow

The controller (lovpod_ctrl with the register block, sequencer, zq_loop, rx_train, rx_compare, rx_fifo, PRBS generator and checker, MTA encoder and decoder and tx_gear) goes through the stock OpenROAD flow scripts under `$FLOW_HOME` on sky130hd. Our own files are the design configuration, the SDC and two hooks in `flow/`, and `flow/run_flow.sh` runs the flow with its work, results, logs and reports under `build/flow`, two threads for OpenROAD and Yosys. Yosys reads the RTL with `read_slang` and maps it with the flow's ABC speed script at the typical Liberty. Placement and repair see the slow and fast Liberty of sky130_fd_sc_hd together.

| Corner | Liberty | Note |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 110 mV below the 1.71 V core minimum, since the kit has no slow view at 1.71 V |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 60 mV above the 1.89 V core maximum |

### Clocks and constraints

| Clock | Port | Period (ns) | Domain |
|---|---|---|---|
| clk | clk | 10.0 | core, register bus, training, FIFO read side |
| ck200 | ck200 | 5.0 | tx_gear, synchronous with clk (same source, rising together) |
| rclk | rclk | 5.0 | rx_fifo write side, the divided read strobe |

The rx_fifo crossing carries Gray pointers through two-flop synchronisers, an overflow toggle, the FIFO entries (read only behind a synchronised pointer) and `ren`, which clears the packing. We bound every path between rclk and the two core clocks to one rclk period without clock latency, so the bits of a pointer arrive within one capture cycle of each other, and we drop the hold check across the crossing. Inputs on the register bus, `zq_q` and `rst_n` arrive 2 ns after clk, `rdata` up to 1 ns after rclk rises (it is taken on the falling edge), and outputs leave 20 % of their clock's period early (t0 to t2 against ck200, the rest against clk). The SDC derates cell and net delays by 5 %, early 0.95 and late 1.05, and OpenSTA carries that into every stage's SDC.

Setup repair after the tree and after global routing is cut to 100 iterations on the worst 5 % of the failing endpoints, because the training logic fails by tens of ns and the stock repair spent many minutes on it. Hold repair runs to the end, with a 50 ps margin.

### Results

`make flow` (commit ddba89a, `signoff sim signoff/lovpod.toml flow --corner tt`) ran past the bench's 75 minutes in detailed routing, so the bench printed nothing and every flow row stays open. The figures below come from that run's own reports after global routing, and the slacks from the flow's corner report script (`flow/corner_report.tcl`) run afterwards on its global-route database with global-route parasitics. No routed, extracted figure exists yet.

| Figure | Value |
|---|---|
| Cells after synthesis (flip-flops) | 30,846 (3,142) |
| Cell area after synthesis | 0.263 mm2 |
| Cells after global routing, taps and buffers included | 43,960 |
| Cell area after global routing | 0.322 mm2 |
| Core area, utilisation after global routing | 0.525 mm2, 61.4 % |
| Setup slack, slow / fast (ns) | -51.12 / -9.00 |
| Hold slack, slow / fast (ns) | 0.331 / 0.091 |
| Derate on cells and nets, early and late | 5 % |
| Failing setup endpoints, slow / fast | 1,559 / 31 |
| Route violations | not reached |

| Stage | Wall time (min) |
|---|---|
| Synthesis | 4.0 |
| Floorplan, taps and power grid | 0.8 |
| Placement | 12.3 |
| Clock tree with repair | 3.3 |
| Global routing (pin access 21.3) | 32.2 |
| Detailed routing | stopped at 75 minutes in all |

The run shared the machine with other benches at a load average of about 8 on 8 cores. The flow's own metrics give a worst hold slack of 0.061 ns over both corners at the same stage, 30 ps below the corner report's.

### Timing

Both setup rows fail by far more than any flow option can repair. rx_train computes the strobe step's result (the widest of 16 framing windows, its centre and the re-centring setup) in the single cycle of its FINISH state, through 155 cells, and at the slow corner about 1,560 endpoints fail in training, the level counts, the PRBS checker, zq_loop, the MTA coder and the FIFO. Only the RTL can fix this, by registering the training results over several cycles. At the fast corner only the strobe step's 31 endpoints fail. Note that the slow Liberty sits 110 mV below the core supply's minimum, so the slow figures are pessimistic. The groups and the attempts are recorded under Flow setup slack in the attempts, and the run time under Flow run time.

The flow bench has its own configuration, `flow/lovpod_flow.toml`, which `make flow` runs with a 120-minute limit. The whole CI run leaves it out while the flow takes longer than the rest of CI together, so the six flow rows show there as open, with no figure.
