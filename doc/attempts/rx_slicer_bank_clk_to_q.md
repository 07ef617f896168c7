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

## Where it stands

After the mended rx_slicer_low was merged (its tables follow it at commit bafd801), the testbench
moves each Vref to its slicer's own threshold before it toggles dq, because the new cell's kick put
the high slicers' thresholds 23 to 35 mV above the nominal Vref. At commit 46dcfda (rx_slicer's
cancel delay back at 2.2 kohm) the extracted bank takes 416, 559 and 316 ps for rx_slicer and 407,
531 and 313 ps for rx_slicer_low at tt, ss_hot and ff_cold, against 200, 264 and 146 ps and 197, 262
and 143 ps on the schematic. At tt, before the
merge, the middle slicer's latch nodes crossed mid-supply 161 ps after the strobe, set 114 ps later,
set_b 58 ps after that and q 65 ps after set_b. set, set_b and q carry 14 to 25 fF of wiring where
the inverters were sized for the next gate alone.

A layout that shares diffusion within each pair and routes the latch on metal1 would carry less
wiring than this bus, and the slicer's latch and output inverters can be sized for the drawn load,
which the bank testbench now gives.
