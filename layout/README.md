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
- The two nets of every pair (out, integrate, set and clear, q, inp and inn_gate, fold, mirror drains) get the same track span and the same metal2 length. Nets that swing apart (out, integrate, q, inp and inn_gate, fold, mirror drains) have a free track between them and a supply track on their outer side. set and clear, and set_b and clear_b, never swing apart, so each of these pairs shares two neighbouring tracks between supplies.
- Both slicer kinds share one table for the latch, reset, decision inverters and output drivers, so the two kinds are drawn alike from the latch on.
- The inputs use the lower bus. With dq and inn_gate in the upper bus beside the clock's metal2, inn_gate was kicked 54 mV against dq's 40 mV and every slicer decided one way at 10 mV.
- ckr and ckf run 8 um either side of dq over the whole column and each drops onto three slicers of the same three kinds, so both phases carry the same wire and the same load.

The bank testbench (`benches/blocks/rx_slicer_bank_cq.sp`) first moves each slicer's Vref to the slicer's own threshold by bisection, with the other five firing, as training does. It prints that shift, then sets dq 10 mV above and below the threshold and measures clock to q. The random offset keeps the schematic's sigma, since every pair keeps its gate area and the halves sit about a common centre. The layout's systematic part is the difference between the extracted and the schematic shifts, which is 2 to 12 mV at the three corners. It is static, so training takes it out with the rest of the bank's shift.

## Results

The figures are from `signoff run signoff/rx_slicer_bank.toml` at commit eaa3c8d, which passed DRC and LVS with the bank's wire-load estimates out of its schematic and caught the layout fault `layout_via1_pads`. The estimates are back while the lane runs on the schematic, so LVS refuses the match until the bank is joined. Wiring capacitance is from `layout/net_caps.py build/extracted/rx_slicer_bank.spice dq ckr ckf` after `signoff extract signoff/rx_slicer_bank.toml rx_slicer_bank`, with coupling counted as to ground.

| Figure | Value |
|---|---|
| Size | 125.9 x 186.9 um |
| Area (bounding box, as `rx_slicer_bank.area_um2`) | 23,526 um2 |
| Wiring on dq | 100.1 fF |
| Wiring on ckr | 105.0 fF |
| Wiring on ckf | 105.7 fF |
| Wiring on each latch node (out_p, out_n) | 10.0 to 10.2 fF |
| Wiring on each integrating node, rx_slicer / rx_slicer_low | 11.2 / 28.2 fF |
| Wiring on set, clear, set_b, clear_b, q and q_b | 13.3 to 26.1 fF |

Besides this wiring, each strobe phase drives the gates and junctions of two rx_slicer and one rx_slicer_low, which `rx_slicer_tb` puts at 39.1 and 94.5 fF a slicer at tt (schematic). That run was made before the output drivers were widened, which leaves the clock's devices as they were.

| Figure, extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| Clock to q, rx_slicer / rx_slicer_low | 396 / 384 ps | 534 / 497 ps | 306 / 299 ps |
| Threshold shift high / middle / low | +17 / +3 / +1 mV | +11 / -1 / +1 mV | +23 / +9 / +1 mV |
| Wrong decisions of 72 | 0 | 0 | 0 |

Shifts are the ckr slicer's, and the ckf twin is within 2 mV of it. The drawn latch nodes and output stages carry 10 to 28 fF of wiring each, where the slicers were first sized with 1 fF on the latch. The output drivers were widened for it (`doc/attempts/rx_slicer_bank_clk_to_q.md`), but clock to q still misses the plan's 350 ps at tt and ss_hot, which is listed in `signoff/pending`. The schematic was not run with the widened drivers.
