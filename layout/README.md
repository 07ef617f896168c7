# Slicer bank layout

The bank is drawn in Magic by `layout/rx_slicer_bank.tcl` (`make layout`), which places the kit's generated devices, wires them with explicit paths and writes `build/layout/rx_slicer_bank.gds`. Nothing it writes is committed. The schematic it is matched against is `circuits/rx_slicer_bank.sp` with its slicers, and `signoff/rx_slicer_bank.toml` checks DRC, LVS and extraction and runs the bank's own testbench on the extracted netlist.

![slicer bank layout](../doc/plots/rx_slicer_bank_layout.png)

The plot is drawn from the GDS by `layout/plot_layout.py` (`make layout-plot`).

## Floorplan

Each slicer is one row of devices hung from a common top line, so every terminal lands just below the bus above the row. Terminals reach their metal3 tracks on metal2, in the bus above the row for the latch, the outputs and the clock, or in the bus below it for dq, Vref and the low cell's fold nodes. Each device's table row sits near the top of its cell's part of the script, so a resize changes one line and the wiring follows the generated geometry.

The six slicers are stacked in one column, each ckr slicer directly above its ckf twin (high, middle, low). dq, ckr, ckf, vdd and vss run down the column on metal4 and drop onto each slicer's own track. The Vrefs enter on the left edge, the two high ones through their 260 ohm balance resistors beside the slicers, and q leaves on the right edge.

## Matching

- The input pair is split into halves in an ABBA row (common centroid along the row), with a kickback dummy on either side and a dummy of the pair's size at each end. The pair keeps the schematic's gate area, so its offset sigma is the schematic's.
- Guard rings are only on tap dummies (shorted devices that LVS drops), so the other devices sit at the pitch their terminals allow.
- The two nets of every pair (out, integrate, set and clear, q, inp and inn_gate, fold, mirror drains) get the same track span and the same metal2 length. Nets that swing apart (out, integrate, q, inp and inn_gate, fold, mirror drains) have a supply track between them and on either side. set and clear, and set_b and clear_b, never swing apart, so each of these pairs shares two neighbouring tracks between supplies.
- The inputs use the lower bus. With dq and inn_gate in the upper bus beside the clock's metal2, inn_gate was kicked 54 mV against dq's 40 mV and every slicer decided one way at 10 mV.
- ckr and ckf run 8 um either side of dq over the whole column and each drops onto three slicers of the same three kinds, so both phases carry the same wire and the same load.

The bank testbench (`benches/blocks/rx_slicer_bank_cq.sp`) first moves each slicer's Vref to the slicer's own threshold by bisection, with the other five firing, as training does. It prints that shift, then sets dq 10 mV above and below the threshold and measures clock to q. The random offset keeps the schematic's sigma, since every pair keeps its gate area and the halves sit about a common centre. The layout's systematic part is the difference between the extracted and the schematic shifts, which is 2 to 12 mV at the three corners. It is static, so training takes it out with the rest of the bank's shift.

## Results

The bank is at commit 46dcfda (the tables follow the mended rx_slicer_low and rx_slicer's 2.2 kohm cancel delay). Extracted with `signoff extract signoff/rx_slicer_bank.toml rx_slicer_bank`, wiring capacitance from `layout/net_caps.py build/extracted/rx_slicer_bank.spice dq ckr ckf` with coupling counted as to ground, and the testbench run with `signoff sim signoff/rx_slicer_bank.toml rx_slicer_bank_cq --corner CORNER` (add `--schematic` for the schematic).

| Figure | Value |
|---|---|
| Size | 123.9 x 186.9 um |
| Area (bounding box, as `rx_slicer_bank.area_um2`) | 23,152 um2 |
| Wiring on dq | 110.3 fF |
| Wiring on ckr | 109.1 fF |
| Wiring on ckf | 109.6 fF |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Clock to q, rx_slicer / rx_slicer_low, extracted | 416 / 407 ps | 559 / 531 ps | 316 / 313 ps |
| Clock to q, rx_slicer / rx_slicer_low, schematic | 200 / 197 ps | 264 / 262 ps | 146 / 143 ps |
| Threshold shift high / middle / low, extracted | +19 / +1 / +1 mV | +13 / -1 / +3 mV | +25 / +7 / +1 mV |
| Threshold shift high / middle / low, schematic | +23 / +11 / -7 mV | +19 / +5 / -5 mV | +27 / +19 / -5 mV |
| Wrong decisions of 72, extracted | 0 | 0 | 0 |

Shifts are the ckr slicer's, and the ckf twin is within 4 mV of it. The drawn latch nodes carry 11 to 32 fF of wiring each and the output stages 14 to 25 fF, where the slicers were sized with 1 fF on the latch, so clock to q roughly doubles and misses the plan's 350 ps at tt and ss_hot. The bank's wire-load estimates (12 fF on dq, 10 fF on each strobe phase) are also about ten times short. Both are listed in `signoff/pending`.
