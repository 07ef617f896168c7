# Flow run time

## Cause

The plan gives the flow bench 15 minutes. The controller maps to 30,846 cells (3,142 flip-flops, 0.263 mm2 of cells with the flow's ABC speed script at the typical Liberty), and the stock flow runs on two threads beside the other benches. The stages of the `make flow` run of commit ddba89a took:

| Stage | Wall time (min) |
|---|---|
| Synthesis | 4.0 |
| Floorplan, taps and power grid | 0.8 |
| Placement (global 8.2, repair 1.5, detailed 2.0) | 12.3 |
| Clock tree with repair | 3.3 |
| Global routing (pin access 21.3, routing 1.6, repair and antennas) | 32.2 |
| Detailed routing | stopped at the bench's 75 minutes, 20 minutes into its own pin access |

The machine ran at a load average of about 8 on 8 cores from the other benches during the run. Pin access alone took 39.6 CPU-minutes in global routing, and the detailed router repeats it.

## Attempt 1: bounded setup repair, no IR drop analysis (kept)

The stock setup repair after the tree ran for about 4 minutes and 600 iterations on the training paths without ending (it was stopped there), and would have run again after global routing. It is cut to 100 iterations (`flow/setup_repair_limit.tcl`), which took 66 s after the tree in `make flow`, and the final report skips the IR drop analysis, which no row reads. The tree stage then took 3.3 minutes.

Kept, but the flow still runs past the bench's 75 minutes, against the plan's 15. Options not tried yet are global placement without timing-driven iterations (8.2 minutes now), a lower utilisation to ease pin access, the ABC area script, and handing the pin access of global routing to the detailed router so that it runs once. Pin access alone takes longer than the whole budget on two threads, so the budget cannot be met by these options alone.
