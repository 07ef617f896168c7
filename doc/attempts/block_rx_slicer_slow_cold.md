# rx_slicer_low clock to q at ss, -40 C

## Cause

A reduced copy of rx_slicer_tb (the low740 and low900 decision feeds only, ss models with high
resistors and capacitors, 1.71 V, -40 C, scratch deck outside signoff) gives 470 and 465 ps with
72 ps of clock-to-q memory on the committed cell, the same as the testbench's cold pass. One
rising decision at 0.74 V (the clock edge at 27.3 ns) was traced node by node.

| Event after the clock crosses mid-supply | Time (ps) |
|---|---|
| integrating nodes below 1.2 V | 54 |
| integrating node below 0.6 V | 235 |
| winning latch output below mid-supply | 280 |
| winning latch output below 0.3 V, set inverter switches | 391 |
| set_b falls | 428 |
| q crosses mid-supply | 464 |

At 0.74 V the NMOS pair is off at this corner, so the integrating nodes and the latch NMOS
sources are discharged by the fold mirrors alone. Their common-mode current takes the integrating
nodes down quickly, but the difference current from the PMOS pair is small, and the latch then
regenerates from a small imbalance while its sources are still high. Most of the time goes into
the latch, from 54 to 391 ps. The output inverters add about 70 ps, as in rx_slicer.

## Attempt 1: lvt fold diodes and mirrors

The diodes and mirrors became nfet_01v8_lvt at their committed sizes (2/0.2 and 8/0.2), so the
fold node turns the mirror on sooner. The reduced deck gave 448 and 452 ps with 61 ps of memory,
which is 18 ps faster and not near 350 ps. Not kept.

## Attempt 2: lvt fold devices, four times the area

The diodes became nfet_01v8_lvt 4/0.4 and the mirrors nfet_01v8_lvt 16/0.4. The reduced deck gave
433 and 430 ps with 73 ps of memory. The offset sigma at tt rose from 8.3 to 10.1 mV (20 samples,
recorded with the offset row). Not kept.

## Attempt 3: mirror gain of six

The mirrors went from 8/0.2 to 12/0.2, so the PMOS pair's current reaches the integrating nodes
with a gain of six instead of four. This buys speed with 50 % more fold current. The reduced
deck gave 396 ps at 0.74 V but 453 ps at 0.90 V, and the memory grew to 110 ps. Not kept.

## Attempt 4: low-Vt NMOS pair

The attempts above sped up the fold path, which was carrying the decision because the standard-Vt
NMOS pair is off at 0.74 V at this corner. At ss and -40 C nfet_01v8 6/0.3 has a threshold of
0.74 V and nfet_01v8_lvt 6/0.3 one of 0.64 V, and with 0.74 V on the gate and 50 mV on the source
the lvt device carries 29 uA against 2.8 uA. So the pair became nfet_01v8_lvt, as the architecture
allows for the slow corner.

Each step was judged in a scratch deck built from rx_slicer_tb's decision feeds at 0.74, 0.90,
1.05 and 1.20 V with its measures (`signoff sim` with a scratch configuration under build/, ss
models, high R and C, 1.71 V, -40 C, schematic). On the committed cell this deck gives 466, 463,
303 and 262 ps with up to 70 ps of clock-to-q memory, the same as rx_slicer_tb's cold pass.

| Cell | 0.74 V | 0.90 V | 1.05 V | 1.20 V | Clock-to-q memory |
|---|---|---|---|---|---|
| committed (nfet_01v8 6/0.3, tail 6/0.15) | 466 ps | 463 ps | 303 ps | 262 ps | 70 ps |
| lvt pair 6/0.3 | 390 ps | 320 ps | 261 ps | 249 ps | 27 ps |
| lvt pair 12/0.3 | 369 ps | 282 ps | 246 ps | 243 ps | 16 ps |
| lvt pair 12/0.25 | 362 ps | 252 ps | 226 ps | 222 ps | 18 ps |
| lvt pair 12/0.3, tail 12/0.15 | 350 ps | 251 ps | 226 ps | 227 ps | 12 ps |
| lvt pair 12/0.3, tail 18/0.15 | 345 ps | 245 ps | 223 ps | 224 ps | 16 ps |

The shorter pair (12/0.25) was slower at 0.74 V, so L stays at 0.3 um. The 12/0.3 pair on an
18/0.15 tail was taken, with the dummies and the fold equaliser changed as recorded in
block_rx_slicer_kickback.md and block_rx_slicer_low_memory_cold.md. On the taken cell the same deck
gives 345 ps at 0.74 V and 221 ps at 1.20 V, with 6 and 4 ps of clock-to-q memory. No decision was
wrong in any of these runs.

## Outcome

The circuit is unchanged, and the row stays open at 470 and 465 ps with 72 ps of memory
(rx_slicer_tb cold pass at ss_hot). None of the three changes moved the latch's regeneration by
more than 15 %. Reaching 350 ps needs a larger difference current into the latch at 0.74 V,
for example a PMOS pair with more headroom from its tail, and that has to be weighed against the
read energy judged in the lane.
