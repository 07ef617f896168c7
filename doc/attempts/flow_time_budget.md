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

## Attempt 2: pin access once, global placement without routability passes

Global routing no longer runs the detailed router's pin access (`flow/global_route.tcl` replaces the flow's `pin_access` call with a message, and global routing works from the pin shapes), because detailed routing runs it again on the placement that global-route repair has changed. Global placement skips its routability passes (`GPL_ROUTABILITY_DRIVEN = 0`), since the core is 61 % full after routing. The RTL changes of the same session also cut synthesis from 30,846 to 29,377 cells.

`make flow` of commit a3ddd60, two threads, at a load average of 8.5 to 9 on 8 cores:

| Stage | Wall time (min) |
|---|---|
| Synthesis | 4.2 |
| Floorplan, taps and power grid | 1.5 |
| Placement (global 6.3, repair 2.3, detailed 2.7) | 12.3 |
| Clock tree with repair | 4.1 |
| Global routing | 10.5 |
| Detailed routing: pin access | 23.7 |
| Detailed routing: first pass | stopped at 60 % after 18.4 minutes, 10,910 violations so far |

Global routing took 10.5 minutes instead of 32.2. The run was stopped by hand 78 minutes in. The first routing pass would have ended about 90 minutes in, with its violations still to clear before the bench's limit of 120 minutes. No routed figure exists.

Pin access took 36.9 CPU-minutes for 41,376 instances, 6,757 of them taps, in 343 unique instances. About three quarters of it went into the access patterns of the 19,919 groups of abutting instances, which grow with the instance count and the length of each group, not with the number of cell types. The first routing pass ran at about 3 minutes for each tenth of the die. The flow therefore needs well over an hour on two threads even without its second pin access, against the plan's 15 minutes. Fewer cells (the training arithmetic is most of them, see Flow setup slack), more threads and a lower utilisation are the remaining levers.
