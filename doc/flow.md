## Controller logic through the OpenROAD flow

The controller (lovpod_ctrl with the register block, sequencer, zq_loop, rx_train, rx_compare, rx_fifo, PRBS generator and checker, MTA encoder and decoder and tx_gear) goes through the stock OpenROAD flow scripts under `$FLOW_HOME` on sky130hd. Our own files are the design configuration, the SDC and three hooks in `flow/`, and `flow/run_flow.sh` runs the flow with its work, results, logs and reports under `build/flow`, two threads for OpenROAD and Yosys. Yosys reads the RTL with `read_slang` and maps it with the flow's ABC speed script at the typical Liberty. Placement and repair see the slow and fast Liberty of sky130_fd_sc_hd together.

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

Global routing skips the flow's pin access (`flow/global_route.tcl`) and routes from the pin shapes, because the detailed router runs pin access again on the placement that global-route repair has changed. Global placement skips its routability passes, since the core is about 60 % full.

### Results

`make flow` of commit a3ddd60 (`signoff sim flow/lovpod_flow.toml flow --corner tt`) was stopped by hand 78 minutes in, 18 minutes into the first pass of detailed routing, because the routing could not have ended within the bench's 120 minutes. The bench printed nothing, so every flow row stays open. The cell figures below come from that run's own reports, and the slacks from `report_checks` at each corner on its global-route database with global-route parasitics, as `flow/corner_report.tcl` runs them on the final database (a scratch script). No routed, extracted figure exists yet.

| Figure | Value |
|---|---|
| Cells after synthesis (flip-flops) | 29,377 (3,207) |
| Cell area after synthesis | 0.258 mm2 |
| Cells after global routing, 6,757 taps and buffers included | 41,376 |
| Cell area after global routing | 0.313 mm2 |
| Core area, utilisation after global routing | 0.513 mm2, 60.9 % |
| Setup slack, slow / fast (ns) | -21.73 / 0.223 |
| Hold slack, slow / fast (ns) | 0.295 / 0.114 |
| Derate on cells and nets, early and late (global-route SDC) | 5 % |
| Failing setup endpoints, slow / fast | 1,991 / 0 |
| Route violations | not reached (10,910 when the first pass was stopped at 60 %) |

| Stage | Wall time (min) |
|---|---|
| Synthesis | 4.2 |
| Floorplan, taps and power grid | 1.5 |
| Placement (global 6.3) | 12.3 |
| Clock tree with repair | 4.1 |
| Global routing | 10.5 |
| Detailed routing, pin access | 23.7 |
| Detailed routing, first pass | stopped at 60 % after 18.4 |

The run shared the machine with other benches at a load average of 8.5 to 9 on 8 cores.

### Timing

The fast corner meets setup and hold. At the slow corner the re-centring scan's judgement is the worst path, 58 cells from the slicer counts through the candidate's score, the comparison with the best score and the kept candidate's dly into `vref`, `dly` and the training state. About 2,000 endpoints fail there in all, in the re-centring score, the PRBS checker's error count, the rescan edges, the slicer miss counts, the sequencer's training time count, the MTA coder and the strobe step's runs, down to 1.5 ns in reset recovery and the FIFO crossing. The groups are listed under Flow setup slack in the attempts. Note that the slow Liberty sits 110 mV below the core supply's minimum, so the slow figures are pessimistic.

The re-centring judgement is now summed, judged and picked in separate cycles (commit 8a89cfc). That commit has been through the flow up to placement only. There the slow corner's worst setup slack is -7.19 ns (now the PRBS checker's error count) against -25.99 ns for commit a3ddd60 at the same stage, and the fast corner has no failing endpoint (`report_checks` at each corner with placement parasitics and ideal clocks, scratch script).

### Cell count

Most cells are training logic. Synthesised on their own at the typical Liberty (Yosys `synth` and ABC in a scratch script, RTL before this round of changes), rx_train with rx_compare maps to 21,552 cells, 6,917 of them in rx_compare, which compares and counts all 16 framing offsets in parallel. rx_fifo maps to 2,172 cells, the MTA decoder to 1,030, each PRBS generator and checker to 940, each MTA encoder to 871, the register block to 700, the sequencer to 680, zq_loop to 609 and tx_gear to 133. The one wide structure that no behaviour needed was rx_train's 32-bit integer arithmetic. With it narrowed to 12 bits, and rx_compare's level counts and the PRBS checker's miss total taken as popcounts, rx_train with rx_compare maps to 20,876 cells, and the whole controller to 29,377 in the flow (30,846 before). The 32-bit counters (retraining and ZQ intervals, training time, PRBS words and errors) are read through 32-bit registers of the register map, so they were left. The three-cycle re-centring judgement adds 277 cells (29,654 at commit 8a89cfc).

### Run time

Pin access takes 37 CPU-minutes for about 41,000 instances, most of it in the access patterns of some 20,000 groups of abutting cells, and the first routing pass about 3 minutes for each tenth of the die. The flow therefore needs well over an hour on two threads against the plan's 15 minutes, and it stays in its own configuration, `flow/lovpod_flow.toml`, which `make flow` runs with a 120-minute limit. The whole CI run leaves it out, so the six flow rows show there as open, with no figure. The attempts are recorded under Flow run time.
