# Clock to q of the drawn slicer bank

## Cause

The plan gives the slicer 350 ps from clock to q at 10 mV at ss. The bank testbench
(`rx_slicer_bank_cq`, each slicer 10 mV above and below its own threshold while the other five fire)
gave 199 ps for rx_slicer and 268 ps for rx_slicer_low at tt on the schematic before the low cell was
mended (199 and 197 ps after), with 1 fF on each latch node. On the extracted bank every latch node carries 11 to 32 fF of wiring, and the
output inverters and q carry 14 to 25 fF, so every stage is slower and clock to q roughly doubles.

## Layouts tried

All figures are the slowest slicer of each kind from
`signoff sim signoff/rx_slicer_bank.toml rx_slicer_bank_cq --corner tt` on the extracted netlist,
after `make layout` and `signoff extract signoff/rx_slicer_bank.toml rx_slicer_bank` at the commit
named.

| Commit | Layout | rx_slicer | rx_slicer_low | Wrong decisions |
|---|---|---|---|---|
| 3a4fa5c | one bus above the row, a guard ring on every device, the nets of a pair on neighbouring tracks | 499 ps | 522 ps | 0 (4 of 72 at ss_hot) |
| 9317132 | a supply track between the nets of each pair, both nets with the same metal2 | 476 ps | 621 ps | 0 |
| d353d7f | guard rings only on tap dummies, devices packed by their terminals | 474 ps | 538 ps | 0 |
| 7b954bd | the inputs moved to a second bus below the row | 444 ps | 524 ps | 0 |
| d675874 | tracks at 0.64 um, metal2 rises at minimum width | 427 ps | 505 ps | 0 |

The first layout was also the one whose high slicers decided one way at ss_hot, because the two
nets of each pair had different neighbours. Removing the rings shortened the row from 144 to 118 um
but left the bus, which is taller than the devices, and its metal2 rises as the main load.

The first five rows were measured before rx_slicer_low was mended and before the testbench searched
each Vref to its slicer's threshold, so each slicer was toggled about its nominal Vref.

## Sizes tried for the drawn load

The slicers' ideal capacitors (ctail, cout_p and cout_n) were taken out so that LVS matches, and
the shield tracks between the nets of each pair were replaced by free tracks, which left each net
with one supply neighbour. Then the latch and the output stages were sized for the drawn load, both
slicer kinds alike. Each size was drawn, extracted and run in a scratch copy of `rx_slicer_bank_cq`
that also dumps the middle ckr slicer's waveforms, on uncommitted states on top of commit c545425.
Figures are the slowest of the six slicers.

| Sizes (from the schematic's) | tt | ss_hot | Wrong decisions |
|---|---|---|---|
| none, free tracks in place of the inner shields | 411 ps | 547 ps | 0 |
| q_down and q_b_down 3.6 um, set_p and clear_p 6 um | 412 ps | not run | 0 |
| as above with the latch at 3 um (both sides), set_p back at 3 um, q_up 9 um | 432 ps | not run | 0 |
| set_p 6 um, set_b_n 3 um, q_up 9 um, q_down 3.6 um | 389 ps | not run | 0 |
| as above with latch_n at 3 um | 373 ps | 1139 ps | 10 of 72 at ss_hot |
| as above with latch_n at 4.5 um, set_b_n 4 um, q_up 12 um | 366 ps | 1139 ps | 12 of 72 at ss_hot |
| set_b_n 3 um, q_up 9 um, q_down 3.6 um (taken) | 396 ps | 534 ps | 0 |

At tt, with the schematic's sizes, the middle slicer's latch node crossed mid-supply 153 ps after
the strobe, set 123 ps later, set_b 57 ps after that and q 65 ps after set_b, while q fell 130 ps after
clear through the 1.2 um q_down. The output drivers take only the last two stages. A wider latch or
set inverter loads the latch node as much as it speeds it, and with latch_n at 3 um or more every
slicer decided one way at 10 mV at ss_hot, so those sizes were not taken. Removing the inner shields
alone took 10 fF off dq, 4 fF off each strobe phase and about 1 fF off each latch node.

## Where it stands

At commit eaa3c8d, with the free tracks and the widened output drivers, `signoff run
signoff/rx_slicer_bank.toml` gives 396, 534 and 306 ps for rx_slicer and 384, 497 and 299 ps for
rx_slicer_low at tt, ss_hot and ff_cold (extracted, 0 wrong of 72 decisions at each), against 416,
559 and 316 ps and 407, 531 and 313 ps at commit 46dcfda. The schematic was not run with these sizes.

The stages after the latch now take about 240 ps of the 396 at tt. The remaining wiring sits in the bus: each
net's metal3 track runs the span of its terminals along the one-row slicer (17 um for out, 23 um for
set and clear), and every terminal rises on metal2 to it. A slicer drawn in two dimensions, with the
latch and the set and clear inverters sharing diffusion and wired on metal1, would remove most of it.

The budget matters in the lane. On the extracted bank at ss_hot (commit e003ada,
`signoff sim signoff/lovpod.toml lane --corner ss_hot`) every counted read error was an isolated
symbol between two symbols two levels away, which dq leaves 312 ps after the strobe while these
slicers are still resolving. So the bank stays off the lane until its clock to q is shortened.
