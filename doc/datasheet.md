# lovpod datasheet

lovpod is a PAM4 pseudo-open-drain DQ slice at 1.6 GBd with a forwarded 800 MHz strobe, MTA-coded to 2.8 Gb/s of data. The controller logic calibrates the driver and ODT against a 240 ohm reference, then trains the strobe delay, the six receive Vrefs, the read framing and the DRAM's write Vrefs. Each figure below names its bench and corner and says where it comes from: *schematic* for a transistor-level ngspice run on the SKY130 models, *model* for the statistical model built from those runs, and *extracted* for the drawn slicer bank, the only block with a layout so far. The lane and the model run on schematics. Model eye rates are estimates that assume 4 mV rms Gaussian noise and 6 ps rms random jitter.

## Corners

| Corner | Process | VDD | VDDQ | Junction | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 1.71 V | 105 C | high |
| ff_cold | ff | 1.89 V | 1.89 V | -40 C | low |

## Lane

From `signoff sim signoff/lovpod.toml lane --corner CORNER`, schematic. The lane first runs the model step (block simulations and training of the RTL on the model), then writes 32 prefix and 256 counted symbols of MTA-coded PRBS15 through the transistor serialisers, drivers, pads and channel, and reads back what the DRAM bench sampled on the codes that the logic found. Each direction runs as two transients at once, each with its own 32-symbol prefix. 896 data bits are compared, 448 each way. The lane also prints its mean read sampling instant against the model's at the same codes (`read_sampling_instant_error_ps`, at most 10 ps at every corner), and the transistors' write eye at the DRAM's sampling instants beside the model's eye on the same symbols and instants.

From the whole CI run on a clean clone of commit bd35a91, with the three corners at once beside the vref samples (schematic, 896 bits a corner).

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Bit errors, write + read (896 bits) | 0 + 0 | 0 + 0 | 0 + 0 | 0 |
| Read eye, high / middle / low opening (mV) | 233.1 / 202.1 / 233.1 | 217.9 / 185.7 / 220.9 | 251.1 / 213.7 / 241.3 | inner >= 120 at ss_hot |
| Read eye width, smallest (UI) | 0.638 | 0.619 | 0.657 | >= 0.45 at ss_hot (stretch) |
| Model inner read eye on the same symbols and instants (mV) | 211.6 | 196.0 | 223.5 | |
| Model against transistor inner eye (%) | 4.7 | 5.6 | 4.6 | <= 20 |
| Read sampling instant, transistors / model (ps, same reference) | 2589 / 2583 | 2600 / 2593 | 2575 / 2571 | within 10 (project row) |
| Write eye at the DRAM's sampling instants, transistors / model (mV) | 158.2 / 166.0 | 129.7 / 143.4 | 172.9 / 177.9 | |
| Write eye, model against transistors (%) | 4.9 | 10.6 | 2.9 | |
| Write sampling instant, transistors / model (ps) | 2742 / 2743 | 2828 / 2824 | 2677 / 2680 | |
| Model eye at 1e-12 at the lane's codes, read / write (mV, estimate) | 137.5 / 73.3 | 109.4 / 64.1 | 139.5 / 87.5 | |
| Write / read energy (pJ/bit) | 18.49 / 21.10 | 16.02 / 18.99 | 20.63 / 23.14 | write <= 22 at tt |
| Transient wall time, write a / b, read a / b (minutes) | 14.2 / 14.2 / 9.5 / 10.4 | 11.3 / 11.2 / 9.5 / 9.8 | 14.6 / 14.9 / 12.1 / 12.0 | |
| Model step / whole lane wall time (minutes) | 10.4 / 35.1 | 9.6 / 30.8 | 11.5 / 38.5 | |
| zq_pu / zq_pd | 15 / 15 | 26 / 27 | 5 / 4 | |
| Vref codes, slicers 0 to 5 | 36 31 38 35 31 37 | 35 32 38 34 31 37 | 37 32 38 36 31 38 | |
| Strobe delay code | 42 | 34 | 53 | |
| DRAM write-Vref codes, high / middle / low | 28 / 34 / 37 | 30 / 34 / 38 | 28 / 34 / 39 | |

The read framing came out at logic code 0 (lane decision 3) at every corner, and the lane's own prefix search found the same. Every slicer resolved in the model at every corner, and its offset search found each slicer's threshold, the high ones about 21 mV above their nominal Vref.

The table below is from the CI run of commit 7104a47, before this design's training, slicer and model changes.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Bit errors, write + read (896 bits) | 0 + 0 | 0 + 0 | 0 + 0 | 0 |
| Read eye, high / middle / low opening (mV) | 230.9 / 203.2 / 227.0 | 223.3 / 195.1 / 218.2 | 243.1 / 172.2 / 242.9 | inner >= 120 at ss_hot |
| Read eye width, smallest (UI) | 0.664 | 0.667 | 0.581 | >= 0.45 at ss_hot (stretch) |
| Model inner read eye on the same symbols and instants (mV) | 209.4 | 197.0 | 194.7 | |
| Model against transistor inner eye (%) | 3.0 | 1.0 | 13.0 | <= 20 |
| Read framing, from the logic / found by the lane's own search | 3 / 3 | 3 / 3 | 3 / 3 | |
| Sampling instant, transistors / model (ps, same reference) | 2547 / 2570 | 2558 / 2579 | 2602 / 2579 | |
| Transient wall time, write a / b, read a / b (minutes) | 8.9 / 8.6 / 8.1 / 8.4 | 7.2 / 7.3 / 7.3 / 7.3 | 9.1 / 8.8 / 9.2 / 9.0 | |
| Model step / whole lane wall time (minutes) | 13.7 / 31.1 | 13.3 / 28.0 | 13.5 / 31.8 | |
| zq_pu / zq_pd | 15 / 15 | 26 / 27 | 5 / 4 | |
| Vref codes, slicers 0 to 5 | 36 32 37 38 32 38 | 37 33 38 37 32 38 | 37 32 37 38 32 37 | |
| Strobe delay code | 42 | 34 | 55 | |
| DRAM write-Vref codes, high / middle / low | 28 / 34 / 37 | 30 / 34 / 38 | 28 / 34 / 39 | |

In that run the three corners ran at once beside the zq, vref, model and logic benches, with a second lane run at ff_cold on the machine for most of the time, so the wall times are long. A run of 896 bits proves no low error rate. The lane reads at the framing offset that rx_train found on the model (logic code 0, which is lane decision 3 after the four preamble edges), and its own prefix search is printed only as a check. The decks find their operating point by source stepping (`gminsteps=0`). The ff_cold eye of 172.2 mV had been 187.8 mV before the strobe receiver's start-up sense transistor was made 4/1 um, and a lane run with the 1/0.15 um sense gives 187.8 mV again (schematic, outside CI). The cause was not found.

In that run the transistors' mean read sampling instant was 21 to 23 ps away from the model's at every corner (early at tt and ss_hot, late at ff_cold). Two changes since address it:
- The model's strobe decks loaded ckr and ckf with a lumped 85 fF, where the slice carries the bank and rx_demux. The model now adds their measured delay (see Training on the model).
- The lane's transients used device bypass (`bypass=1`). On the model's strobe sweep deck at tt it put ckr 19 ps early after 100 ns of strobe, and 31 ps early with `vntol=1e-4`, while the pad crossings stayed within 0.3 ps. Bypass is now off in the lane. Without it ckr stays within 0.4 ps of the model's settings for about 30 % more run time.

Without bypass the tt lane's first read piece sampled at 2589.6 ps against 2547 ps with it, and the model expects 2580.6 ps. Scratch runs of the tt lane at commit fa78ad1 without bypass (schematic) gave a read sampling instant error of 8.8 ps over the two read pieces, and a write eye of 159.0 mV on the transistors against 167.1 mV on the model (5.1 %). The other corners and the whole lane on the present design have not been run yet.

Energy per data bit (pJ), schematic, CI run of commit 7104a47:

| Write | tt | ss_hot | ff_cold |
|---|---|---|---|
| Far-end termination | 12.45 | 10.62 | 13.99 |
| DQ driver | 3.50 | 3.11 | 3.85 |
| Strobe pair (drivers and serialisers) | 2.22 | 1.99 | 2.44 |
| Clock and data inputs | 0.19 | 0.18 | 0.21 |
| DQ serialisers | 0.14 | 0.13 | 0.15 |
| Write energy (specification <= 22 at tt) | 18.49 | 16.02 | 20.63 |
| Receiver idle, outside the figure | 1.27 | 1.02 | 1.25 |

| Read | tt | ss_hot | ff_cold |
|---|---|---|---|
| Strobe ODT | 11.51 | 10.41 | 12.65 |
| DQ ODT | 6.21 | 5.61 | 6.82 |
| Strobe receiver (`vdd_rx_dqs`), with the ckr and ckf loads | 1.96 | 1.74 | 1.91 |
| Slicers | 0.65 | 0.63 | 0.72 |
| Vref DACs | 0.49 | 0.40 | 0.67 |
| Demultiplexer | 0.18 | 0.17 | 0.19 |
| Read energy (not judged) | 21.00 | 18.97 | 22.97 |

The clock and data inputs are charged as CMOS buffers would drive them (VDD times the charge pushed into each pin). The strobe pair, its ODT and the strobe receiver are a large share of a single DQ's energy. In an eight-DQ byte that shares one strobe, their share would fall to an eighth, about 16.5 pJ per bit for writes and 9.2 pJ per bit for reads at tt. This is an estimate from the split above, not a simulated byte.

### Lane at ss, 1.71 V, -40 C

`make lane-ss-cold` runs the lane on the ss_hot corner at -40 C (`signoff sim signoff/lovpod.toml lane --corner ss_hot --at temp=-40`), which no locked corner reaches, and writes its figures to `runs/lane_ss_cold.csv`, failures too. CI does not run it. Its run at commit 9a0f2ab (schematic, 896 bits) trained on the model with every slicer's offset found and none unresolved, and made no error.

| Figure (make lane-ss-cold, commit 9a0f2ab, schematic) | Value |
|---|---|
| Bit errors, write + read (896 bits) | 0 + 0 |
| Read eye height / width | 183.2 mV / 0.618 UI |
| Model against transistor inner eye | 5.4 % |
| Read sampling instant, transistors against model | 9.4 ps |
| Write eye, transistors / model | 140.8 / 154.7 mV |
| Model eye at 1e-12, read / write (estimate) | 110.8 / 65.3 mV |
| Write / read energy | 16.51 / 18.81 pJ/bit |
| zq_pu / zq_pd, Vref codes, strobe code | 24 / 25, 35 32 38 34 32 39, 36 |
| Model step / whole lane (minutes) | 17.3 / 45.1 |

The earlier run at commit b07fd66 stopped in the model step, because the model's slicer ramp spanned only 24 mV about each nominal threshold and missed the high slicers, which sit about 21 mV up in the bank. The ramp now searches half the level spacing either side before its fine pass.

## Training on the model

From `signoff sim signoff/lovpod.toml model --corner CORNER`, schematic block runs. The table is from the whole CI run of commit bd35a91 (model estimates with 4 mV rms noise and 6 ps rms jitter). The bench simulates the blocks on transistors (read and write edge responses, driver legs, ZQ replica and comparator, DAC transfer and settling, slicer offset, memory and clock to q, strobe delay per code), builds the statistical eye of each direction over the whole MTA code set, and trains the controller RTL (Icarus under cocotb) on it.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Initial ZQ and training time, RTL cycles at 100 MHz (us) | 33.75 | 31.41 | 30.63 | <= 40 |
| Read eye at 1e-12, smallest of six (mV, model estimate) | 137.5 | 109.4 | 139.5 | |
| Write eye at 1e-12, high / middle / low (mV, model estimate) | 114.8 / 73.3 / 113.2 | 76.8 / 64.1 / 98.9 | 116.8 / 87.5 / 139.1 | |
| zq_pu / zq_pd | 15 / 15 | 26 / 27 | 5 / 4 | |
| Strobe delay code | 42 | 34 | 53 | |
| Vref codes, slicers 0 to 5 | 36 31 38 35 31 37 | 35 32 38 34 31 37 | 37 32 38 36 31 38 | |
| DRAM write-Vref codes, high / middle / low | 28 / 34 / 37 | 30 / 34 / 38 | 28 / 34 / 39 | |
| Strobe delay, code 0 / 63 (ps, schematic) | 354 / 989 | 422 / 1087 | 291 / 875 | |
| DAC one-LSB time constant (ns, schematic) | 16.9 | 23.5 | 11.5 | |
| Slicer offsets 0 to 5 against dq at the clock crossing (mV, schematic) | 20.9 16.7 0.6 21.7 15.9 1.6 | 25.3 13.4 1.4 24.4 14.2 2.2 | 9.7 13.1 -0.6 8.9 13.9 -1.7 | |
| Block simulations / whole bench (wall, beside the lanes) | 392 s / 8.6 min | 375 s / 7.7 min | 309 s / 6.8 min | |

The 1e-12 eyes are read about each slicer's trained effective threshold at the trained strobe delay, over the whole MTA code set with its inversion rule. The ss_hot write eye of 64.1 mV is the smallest of either direction at the fixed corners. The temperature ramp below asks 60 mV of the worse direction. At tt the middle write threshold trains one code above its statistical optimum (89.3 mV at code 33).

The model takes each slicer's offset against dq at the clock crossing, which includes the bank's own kick (5.0 to 8.3 mV at tt and ss_hot), while its eye waves carry no kick. Taking the offsets against the quiet pad instead gave read eyes at 1e-12 of 131.3, 91.3 and 144.3 mV against 135.8, 110.4 and 153.0 at tt, ss_hot and ff_cold (model bench, schematic block runs), with ss_hot re-centring moving to strobe code 36, where the lane still gave 0 errors and a 191.6 mV inner eye. That choice was not taken; three attempts are recorded.

Each read eye carries its slicers' threshold memory as a fixed spread about the static offset, not as noise. The memory is the shift of a slicer's threshold after 16 high or 16 low decisions from its threshold after alternating ones, found by bisection to a 0.25 mV bracket in a deck of one slicer cell per threshold, with runs at VDDQ and at 0.4 x VDDQ. A threshold outside the first 8 mV span is probed further out, the distance doubling each round up to 256 mV, and bracketed again. A lone cell does not show the bank's offset, so only these shifts are taken from that deck. The model's memory is smaller than the figure of `rx_slicer_tb` (0.125 against 1.52 mV for the low threshold at tt), because the testbench swings 0.3 V either side of 0.90 V. In the model bench runs made before the slicer bank's Vref resistors were added, the memory took 0.25 mV off the low eyes at tt and ff_cold, and 3.0 mV off the low eyes and 0.25 mV off the high ones at ss_hot.

An eye is closed when its slicer's clock to q at 10 mV of overdrive, at its own common mode, exceeds the half cycle of 625 ps. Each slicer's offset is found in two passes: a coarse ramp over half the level spacing either side of its nominal threshold, then a fine ramp of 32 mV about the flip found. The clock-to-q toggles then sit 10 mV either side of each slicer's own threshold. A slicer with no clean flip is reported (`slicerK_offset_found = 0`), keeps a nominal threshold and has its eye closed, so the model step goes on and training sees the closed eye.

The strobe delay of all 64 codes is taken in two transients run at once. A short deck at code 32 drives the strobe pads from the DRAM bench through the channels against the ODT for 14 cycles and records the pads, and the two transients force the pads with that record and then repeat its last cycle, since the two ODT drivers took most of each deck's time. Against the driven pads, the replay moved the 64 delays by at most 0.50 ps at tt and 0.63 ps at ss_hot (`signoff sim signoff/lovpod.toml model` at commits c545425 and c16598b, schematic). The code changes once every four-cycle window and only the last cycle of each window is measured (2.6 ns of settling). The first transient steps from code 0 to 40 and then holds code 32 for two windows. The second holds code 63 for 19 windows, past the receiver's start-up drift of about 150 ns, and then steps down to code 40. The first transient's early codes still carry that drift, so code 0 reads a little long.

| Check (ps, model bench before the parts were merged, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Code 32 held at the end of the first transient | -0.35 | -0.38 | -0.08 |
| Code 40 in the second transient against the first | -1.19 | -0.42 | -0.13 |
| Code 32 run alone | -6.3 | -5.35 | -1.83 |

The sweep loads ckr and ckf with a lumped 85 fF. The slice's own rx_slicer_bank and rx_demux in the whole sweep made a 30 ns stretch take 233 s against 59 s, and the bench ran past its 20 minutes at tt. Their delay is almost the same at every code, so a short deck measures it at codes 0, 32 and 63 with a second rx_strobe on the same replayed pads, loaded by the real bank and rx_demux from the netlist that signoff gives (the extracted bank once the lane takes its layout). The difference is added to every code by linear interpolation.

| Extra delay of the real clock load (ps, schematic) | Code 0 | Code 32 | Code 63 |
|---|---|---|---|
| tt (model bench, commit dcb42a8) | 10.1 | 10.3 | 10.6 |
| ss_hot (model bench, commit d49d92f) | 11.4 | 11.7 | 12.0 |

The bench runs its block simulations two at a time, one ngspice thread each, so it peaks at two cores. Once the ZQ codes and the strobe record exist, both threads take the remaining decks from one queue, longest first. In the whole CI run of commit bd35a91 the block simulations took 309 to 392 s and the lanes' model steps 9.6 to 11.5 minutes, beside the lanes and the vref samples, against the plan's 10 minutes (listed).

The training trace at tt is in `doc/plots/training_trace_tt.png` (`make logic-trace` on the committed tt parameter set, after the pass/fail coarse sweep). `doc/plots/margin_scan.png` holds two margin scans from the model bench at tt, ss_hot and ff_cold in the whole CI run of commit bd35a91 (schematic block runs). The read scan gives the read eye at 1e-12 against the strobe delay code with the Vrefs as trained, and the write scan gives the write eye at 1e-12 against a shift of the DRAM's sampling instant from the forwarded strobe, with the write Vrefs as trained. At ss_hot the write eye peaks 80 to 100 ps after the forwarded strobe and closes near 160 ps, and the read eye at the trained strobe code sits two codes below the fall of the read scan (model estimate).

### Temperature ramp

The model bench can go on to replay a ramp of the junction from -40 to 105 C at 1 C/s, after the eyes at the trained codes and only when the initial training finished. The ramp takes 25 to 31 minutes a corner, so the whole CI run leaves it out (`--ramp no` in `signoff/lovpod.toml`), and `make ramp RAMP_CORNER=CORNER` runs it and records its figures in `runs/ramp_CORNER.csv`, failures too. The figures below are from `make ramp` at commit 8fae8dc (tt) and ab7f9ad (ss_hot and ff_cold), with schematic block runs, as model estimates with 4 mV rms noise and 6 ps rms jitter, at a load average of 4 to 9.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Worst inner eye at 1e-12 between retrainings, worse direction (mV) | 57.4 | 35.2 | 69.0 | >= 60 |
| Worst read eye (mV), at | 86.9, 29.6 C | 78.4, 25.5 C | 87.6, 69.6 C | |
| Worst write eye (mV), at | 57.4, 48.1 C | 35.2, 40.9 C | 69.0, 89.0 C | |
| Retrainings / periodic ZQ searches / searches out of range | 141 / 1132 / 0 | 141 / 1132 / 0 | 141 / 1132 / 0 | |
| Logic cycles simulated, start-up training included | 485,149 | 482,812 | 486,918 | |
| Inner eye at 1e-12 with MTA, read / write (mV) | 141.6 / 93.9 | 123.5 / 69.8 | 150.8 / 104.7 | |
| Inner eye at 1e-12 uncoded PAM4, read / write (mV) | 142.2 / 93.2 | 119.8 / 70.5 | 152.6 / 101.4 | |
| MTA gain on the inner eye (%) | 0.71 | -1.02 | 3.22 | >= 10 at tt (stretch) |
| Ramp wall time, block runs / logic / eyes (minutes) | 14.0 / 15.9 / 1.3 | 4.3 / 13.0 / 0.8 | 4.2 / 13.4 / 1.1 | |

The ramp misses 60 mV in the write direction at tt and ss_hot and meets it at ff_cold. The write eye drops in the spans where the write-Vref step leaves the middle threshold a code or two off the eye's centre, and every such code costs the middle write eye about 16 mV. At ss_hot the middle code alternates between 34 and 35 from one retraining to the next, so the write eye moves between about 50 and 65 mV, and one span at 40.9 C gives 35.2 mV. The forwarded strobe also samples the write data early (the write margin scan shows 80 to 100 ps of room at ss_hot). The repair that the design has planned is a transmit strobe trim, which moves the DRAM's sampling instant toward the middle of the write eye, and the write-Vref step's placement needs a look as well. The read eye keeps at least 78.4 mV along all three ramps.

An earlier ss_hot run (commit 8fae8dc) gave 44.6 mV, but the ZQ codes applied at its retrainings from 23.5 to 36.8 C were 15 / 8, against 24 / 25 below and 24 / 23 above. The model's comparator took every sample within `zq_settle_s` of a code change as a decision on the previous codes, and `zq_settle_s` in the ss set is 326 ns at -40 C against the search's 170 ns of settling. It now follows the replica node as a first-order step (commit 855a17f), and the model bench's own search uses the same levels. In the run of commit ab7f9ad the codes rise smoothly from 22 / 19 at -40 C to 26 / 27 at 105 C.

How the ramp runs:
- The corner's own block runs serve its own temperature. The ramp's other end temperatures (-40 and 105 C at tt, -40 C at ss_hot, 105 C at ff_cold) get their own block runs with the corner's process and supplies, through a header that includes the corner's and sets `.temp` after it.
- Those runs are reduced. The strobe receiver runs one deck with its real clock load at five codes within 8 of the trained code, and every code's delay is the corner's moved by the change at the nearest measured codes, because retraining re-centres only 4 codes either side. The corner's strobe arrival places the code changes in that deck. Everything else is simulated as at the corner temperature, ZQ search on the replica included, so each temperature's edges belong to its own ZQ codes. At tt the strobe moved -1.9 ps at -40 C and +16.7 ps at 105 C, and zq_loop found 13 / 12, 15 / 15 and 17 / 18 at -40, 27 and 105 C. At ss_hot the strobe moved -16.0 ps at -40 C, and at ff_cold +28.6 ps at 105 C.
- Between the simulated temperatures every model parameter is linear in temperature. A slicer that is closed at either end stays closed between them.
- The controller RTL (Icarus under cocotb) first trains at -40 C on the model. Then the bench steps through the schedule of 1,132 ZQ searches (every 128 ms) and 141 retrainings (every 1.024 s), the search first where both fall together. Before each event the model moves to that event's temperature, and the event's interval register is set to 1 cycle until it starts, and 0 otherwise. So the logic runs only around its events, and a periodic search's codes reach the driver only at the next retraining, as in the RTL.
- The codes of each training hold until the next. Each span is judged at both ends, with its training's codes and the parameters at each end's temperature, and the smallest read and write openings over all spans are the figures.
- Each statistical eye (the floor and ceiling of every symbol at 1e-12) is worked out on interpolated parameters every 14.5 C and for each strobe code used, and moved linearly in between. Thresholds, slicer memory and clock to q come from the parameters at the temperature itself.

The MTA gain compares the smallest clear opening of the read and write eyes with MTA and with every group of four symbols sent uncoded, both at the trained strobe code and the DRAM's own sampling instant, with each threshold in the middle of its eye. On this channel MTA changes the inner eye by less than 4 mV either way (0.71 % at tt, -1.02 % at ss_hot, 3.22 % at ff_cold), so it does not reach the stretch goal of 10 %.

`doc/plots/ramp_eye_tt.png`, `doc/plots/ramp_eye_ss_hot.png` and `doc/plots/ramp_eye_ff_cold.png` (`make ramp-plot RAMP_CORNER=CORNER`) show the worst eye of each span against temperature, with every retraining marked and the codes that each training left.

## Vref training with mismatch

From `signoff sim signoff/lovpod.toml vref --corner tt --samples 20`, schematic slicers and DACs with the kit's fixed-seed mismatch. For each sample the bench measures the six slicers' offsets and the six DACs on the transistors, trains the RTL on the tt model with them, and finds each slicer's threshold on the transistors at the trained code. The residual is the distance of that threshold from the centre of its eye at the trained strobe delay, slicer offset included, with no separate offset trim.

In the whole CI run of commit bd35a91 (schematic, present slicers) the 20 samples gave a worst residual of 9.27 mV (sample 4, slicer 3), against the plan's 11 mV and the specification's 15 mV, with per-sample worsts of 3.72 to 9.27 mV (median 5.99) and mean residuals of +3.40, +1.29, +1.91, +0.85, +1.77 and +2.72 mV at slicers 0 to 5. The high slicers' own offsets sit about 20 mV up in the bank, which training takes out. The whole CI run of commit e90618e had 3 samples past the bench's old 20-minute time-out, and 10.16 mV worst over the 17 that finished. The earlier run below used the slicers as they were before rx_slicer_low's low-Vt pair.

| Figure (commit 933f295, `-j 2`) | Value | Specification |
|---|---|---|
| Worst residual of the six slicers, over 20 samples (mV) | 8.88 (sample 4, slicer 3) | <= 15 (plan 11) |
| Worst residual per sample, range and median (mV) | 2.23 to 8.88, median 5.13 | |
| Mean residual, slicers 0 to 5 (mV) | +1.74, +1.08, +0.58, -0.25, +1.03, +1.38 | |

That run used the slicers of commit 75dcb9a. The whole CI run of commit 7104a47, on the old RTL and the old ideals, gave 14.7 mV worst (sample 17).

Training used to sit above the eye centre at the high slicers' upper edges, because a 24-cycle window counted about 224 of the pattern's 508 symbols and often missed the rare histories that set a cloud's outermost samples. The pass/fail coarse sweep and the whole-period edge windows (see Controller logic) removed that lean. On the committed tt set with zero offsets and with noise, jitter, DAC settling, clock to q and memory removed from the model, training ends at these codes against the centre of the eye that each slicer's strobe phase sees (harness at tt, seed 1, kept dly 42, model):

| Slicer | Centre (code) | Before (code, mV) | After (code, mV) |
|---|---|---|---|
| 0 | 38.00 | 39, +7.9 | 38, 0.0 |
| 1 | 33.50 | 33, -4.0 | 34, +3.9 |
| 2 | 37.41 | 38, +4.7 | 38, +4.7 |
| 3 | 37.66 | 39, +10.7 | 38, +2.7 |
| 4 | 33.28 | 34, +5.7 | 34, +5.7 |
| 5 | 37.68 | 39, +10.5 | 38, +2.5 |

What is left is the rounding to a whole code. The logic bench's case `vref_bias` holds this run to one code of each centre.

The bench's measure changed too. The pattern's period is even, so each strobe phase sees only its own half of the pattern. The bench used to take the ckr slicers' ideals on the other phase's half, which differs by 2 to 3.5 mV at dly 40 to 45 and up to 8.2 mV at 48 (noise-free tt set). The ideals are now taken on the symbols each strobe phase samples in training, and a test compares the two. Against the old ideals the same run of commit 933f295 gives 10.69 mV worst, so most of the gain comes from the RTL. The training pattern's eye still sits a few mV above the eye of random data (3.7, 5.3 and 2.0 mV at the high, middle and low eyes, model), which no row measures.

## Driver and ODT after ZQ calibration

From `signoff sim signoff/lovpod.toml zq --corner CORNER --at temp=T`, schematic. zq_loop (RTL in Icarus) searches on the comparator's transistor decisions, one ngspice transient a comparison, and the DQ driver is then measured at VDDQ/2 at the codes found.

| Point | zq_pu | zq_pd | Pull-up (ohm) | Pull-down (ohm) | ODT (ohm) |
|---|---|---|---|---|---|
| tt, -40 C | 13 | 12 | 40.00 | 39.79 | 60.00 |
| tt, 105 C | 17 | 18 | 39.97 | 40.25 | 59.95 |
| ss_hot, -40 C | 22 | 19 | 39.83 | 39.87 | 59.75 |
| ss_hot, 105 C | 26 | 27 | 39.76 | 40.01 | 59.64 |
| ff_cold, -40 C | 5 | 4 | 39.95 | 40.18 | 59.92 |
| ff_cold, 105 C | 8 | 10 | 40.33 | 40.30 | 60.48 |
| Specification | | | 36 to 44 | 36 to 44 | 54 to 66 |

These runs are on the final design, whose leg bases are 2.5 % longer than in the merged parts' runs, so that the logic bench's fast and slow parameter sets (replica resistance scaled by 0.8 and 1.2 from tt) stay inside the trim range. A search takes 10 comparisons and 198 cycles. The codes reach 4 and 27 of 0 to 31, so the trim range keeps 4 codes in hand at each end.

## Blocks

Figures from the block testbenches in `benches/blocks`, each run with `signoff sim signoff/lovpod.toml BENCH --corner CORNER`, and with `--at temp=T` for the temperature ends. `make blocks-record` records every block testbench into `runs/blocks.csv` at the locked corners and into `runs/blocks_temps.csv` at -40 and 105 C. CI does not run it. Its record in `runs/blocks.csv` was made on the final design for every block testbench except `rx_slicer_tb` (about 30 minutes a corner), and the record at -40 and 105 C was not made yet. Limits are the plan's block budgets, and budgets not met are listed on `signoff/pending`.

The crossed corners are run by `make crossed`:

| Crossed corner | Process | VDD and VDDQ | Junction | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 105 C | low |
| ss_low_rc | ss | 1.71 V | 105 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

ss_cold is the ss_hot corner at -40 C, so its figures are given once below.

At the crossed corners, `tx_driver_dc`, `zq_replica_dc`, `zq_comp_tb` and `rx_slicer_bank_tb` were run on the merged parts, before the leg bases were made 2.5 % longer. ZQ calibration held the driver at 39.75 to 40.22 ohm and the ODT at 59.64 to 60.32 ohm at all four, with the codes from 1 (ss_low_rc at -40 C) to 29 (ff_high_rc at 105 C). The replica tracked two segment legs within 0.17 %. The comparator's offset was -0.51 to -1.28 mV with 555 to 1138 ps of clock to q at 1 mV. The slicer bank, with the previous rx_slicer_low, made no error in 111 decisions, and its largest threshold shift with the neighbours was 1.99 mV (ss_low_rc). `rx_slicer_tb` was not run at the resistor and capacitor crossings.

### Crossed corners and temperature ends

Each block's shortest testbench was also run at four crossings of the specification's ranges (`benches/crossed.py`, schematic): ss_cold (ss, 1.71 V, -40 C, high R and C), ff_hot_low (ff, 1.71 V, 105 C, low R and C), ss_low_rc (ss, 1.71 V, 105 C, low R and C) and ff_high_rc (ff, 1.89 V, -40 C, high R and C).

| Testbench | Figures at the four crossings | Budget |
|---|---|---|
| tx_driver_dc | pull-up and pull-down 39.77 to 40.25 ohm, ODT 59.65 to 60.37 ohm, largest trim step 2.08 %, codes 2 to 30 | 36 to 44, 54 to 66 ohm, step 2.2 % |
| zq_replica_dc | replica tracks the legs within 0.17 % | |
| pad_esd_tb | 237.8 to 249.9 fF | 250 fF |
| zq_comp_tb | offset -0.51 to -1.28 mV | 6 mV |
| rx_demux_tb | 0 errors of 288 bits at 1100 ps latest arrival | 0 |
| tx_mux8_tb | duty error 6.96 to 14.99 ps, ck800 to q 81.9 to 142.1 ps | 15 ps |
| rx_strobe_tb | code 0 318 to 401 ps, code 63 908 to 1056 ps, step <= 16.75 ps, duty <= 2.2 ps, <= 0.242 ps/mV, no spurious edge | |
| rx_vref_dac_dc | span 480.5 to 534.3 mV, DNL <= 0.197 LSB, monotonic | >= 480 mV, 0.5 LSB |
| rx_vref_dac_tb | back within 0.5 LSB 41.3 ns after a 2 us hold at worst; 1/8-LSB settling 96.2 ns at ss_cold (low DAC) | 60 ns; 80 ns |
| rx_vref_dac_ac | worst threshold shift for 30 mV of VDDQ ripple 2.14 mV | |
| rx_slicer_tb, previous rx_slicer_low (own-temperature pass at ff_hot_low and ss_low_rc, both passes at ff_high_rc) | clock to q 199 to 313 ps, memory <= 9 ps, kick <= 2.85 mV except 3.67 mV at ff_high_rc, -40 C, 1.89 V common mode | 350 ps, 20 ps, 3 mV |
| rx_slicer_bank_tb, previous rx_slicer_low | 0 errors of 111 decisions, worst threshold shift 0.055 to 1.48 mV (ss_low_rc) | 3 mV |

The pull-down code reaches 30 of 31 at ff_high_rc and 105 C, one code from the end of the trim. At ss_cold the low DAC's one-LSB time constant is 41.4 ns, because its output gate conducts weakly at mid-rail, and a code step takes 96.2 ns to settle to 1/8 LSB against the 80 ns that the logic blanks after each code change. A low-threshold NMOS and a PMOS in its own n-well tied to the ladder side bring it to 59.0 ns at every code, but that circuit moves the vref bench's mismatch draws and gave 15.9 mV of residual at one of its 20 samples, so it is not taken (listed in `signoff/pending`). At ff_high_rc, rx_slicer's kickback at 1.89 V common mode is 3.67 mV at -40 C against 3 mV, because the 2 kohm res_high_po that delays its dummy channels' clock is 32 % longer at high R and the cancelling edge comes late. This is listed in `signoff/pending`. At ss_low_rc the high slicer's threshold in the bank sits about 7 mV up, a static shift that training removes.

`make blocks-record` keeps every block testbench's figures at the locked corners in runs/blocks.csv and at -40 and 105 C in runs/blocks_temps.csv, failures too. The rx_vref_dac testbenches after the span change are in runs/blocks_rx_vref_dac.csv and runs/blocks_rx_vref_dac_temps.csv. For the present slicers, runs/blocks_rx_slicer.csv holds rx_slicer_tb at ss_hot and runs/blocks_rx_slicer_bank.csv the bank at tt. The previous rx_slicer_low's records are runs/blocks_rx_slicer_tt.csv and runs/blocks_rx_slicer_temps.csv (the bank at -40 and 105 C at tt and ff_cold, no error and at most 0.55 mV of shift).

### tx_mux8 (`tx_mux8_tb`, 184 bits, schematic)

Three half-rate C2MOS 2:1 stages make the 8:1 serialiser. The inputs are retimed on ck200, and the last stage runs on ck800 and ck800_b into an output inverter. The output inverter's NMOS is 2.17 um wide, which centres the duty error between ss at -40 C and at 105 C.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| ck800 to q, worst edge (ps) | 107.6 | 142.1 | 81.9 | <= 150 at ss |
| Duty-cycle distortion (ps) | 1.9 | 14.99 | 7.0 | <= 15 |
| Latency, capturing ck200 edge to centre of d0 (ps) | 2295 | 2330 | 2269 | |
| VDD current on PRBS7 (uA) | 93 | 92 | 95 | |

| Point | Duty-cycle distortion (ps) |
|---|---|
| tt, -40 C | 9.9 |
| tt, 105 C | 12.1 |
| ss_hot, -40 C (ss_cold) | 14.8 |
| ff_cold, 105 C | 12.2 |
| ff_hot_low | 12.0 |
| ss_low_rc | 14.99 |
| ff_high_rc | 7.0 |

### tx_driver (`tx_driver_dc`, `tx_driver_tb`, schematic)

Three segments of 120 ohm pull-up and pull-down legs. Each leg is a res_high_po base of 28 parallel units (w=0.35 um) beside five binary trims with switches of their own, all in series with the leg's main switch. A trim of weight 2^k is built of 2^k equal res_high_po units and 2^k equal switches (by m), so the weights stay binary at every corner. The main switches are 120 um (NMOS) and 300 um (PMOS), about 4 and 7 % of their legs' resistance, and the trim switches take 12 and 20 % of their trims' resistance. ODT is segments 0 and 1 pulling up. With ODT on, the pull-down trims and segment 2's pull-up trims are held off, so their channels do not load the pad through the idle legs. The kit's res_high_po model carries its own capacitance to the substrate, so no separate poly estimate is added. The rail wire loads (15 fF on the pull-down rail, 17 fF on the pull-up rail) are estimates scaled with the switch widths.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Pad capacitance at 800 MHz, ODT on (fF) | 639 | 679 | 593 | <= 600 |
| ODT at 800 MHz (ohm) | 59.7 | 59.6 | 59.8 | |
| Largest trim step (% of leg conductance) | 1.85 | 1.83 | 1.94 | <= 2.2 |
| Delay of a one-segment step, fall / rise (ps) | 327.4 / 322.2 | 418.9 / 380.5 | 256.9 / 275.8 | |
| Fall-rise skew, L0 to L3 (ps) | 7.0 | 11.6 | 15.2 | |

The largest trim step stays within 1.83 to 1.94 % at the -40 and 105 C ends as well. The table above is from the merged parts; the leg bases were then made 2.5 % longer to centre the trim range, and the first four rows below (`tx_driver_dc` at tt) are from that final design, the others from the merged parts:

| Figure at tt | Value |
|---|---|
| Leg at code 0 / 31, pull-up (ohm) | 152.1 / 98.0 |
| Leg at code 0 / 31, pull-down (ohm) | 152.2 / 97.0 |
| Codes from `tx_driver_dc`, pull-up / pull-down | 15 / 14 |
| Pull-up / pull-down / ODT at those codes (ohm) | 39.75 / 40.23 / 59.63 |
| Edges, L0 to L3 step, fall / rise (ps) | 67.7 / 56.9 |
| Edges, one-segment step, fall / rise (ps) | 63.1 / 80.3 |
| Levels L1 / L2 / L3 (V) | 1.4410 / 1.0783 / 0.7160 |
| DQ current from VDDQ / VDD (mA) | 4.08 / 0.279 |
| Strobe current from VDDQ / VDD (mA) | 1.16 / 0.210 |

### zq_replica and zq_comp (`zq_replica_dc`, `zq_comp_tb`, schematic)

Half-segment replicas of the driver's legs. Each of a segment's resistors appears twice in series, and each switch at half width (the weight-1 trim switch is a half-width unit), so every node sits at the segment's voltage at VDDQ/2. A res_high_po divider puts its tap a half step above VDDQ/2, and a StrongARM comparator with an SR latch makes the decisions.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Replica pull-down against two segment legs, worst (%) | 0.04 | 0.06 | 0.04 |
| Tap above VDDQ/2 (mV) | 3.60 | 3.52 | 3.59 |
| Comparator offset (mV) | -0.77 | -1.28 | -0.51 |
| Comparator clock to q at 1 mV (ps) | 803 | 1104 | 555 |
| Energy per decision (pJ) | 0.28 | 0.25 | 0.31 |

The pull-up replica is within 0.01 to 0.02 % of two segment legs at the three corners, and the worst of all temperature passes is 0.13 % (ff_cold at 105 C). At tt the replica gives 304.1 and 196.0 ohm pulling up at codes 0 and 31, and 304.4 and 194.1 ohm pulling down (model bench at tt on the final design, whose leg bases are 2.5 % longer). zq_comp did not change. Its tt figures were rerun with the same result, and its ss_hot and ff_cold figures are from the earlier run.

With mismatch (`zq_replica_dc`'s sample decks, seeds 1 to 10, run by hand outside signoff), the replica and a segment's legs differ by at most 1.21 % pulling up and 1.51 % pulling down at tt (medians 0.49 and 0.63 %), and 1.23 and 1.63 % at ff_cold (medians 0.50 and 0.68 %).

### pad_esd (`pad_esd_tb`, schematic)

Each primary diode is eight fingers of 5 by 0.5 um, with 20 um2 of junction and 88 um of edge. An HBM discharge is carried along the edge, so the edge keeps the length of the earlier 1 um fingers while the junction area, which was most of the diodes' capacitance and all of its spread over corners, is halved. The pad metal is trimmed to 199 fF so that the ss corner reaches 250 fF. A 50 ohm CDM resistor leads to the core.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Pad capacitance at VDDQ/2, 100 MHz (fF) | 244.0 | 249.9 | 237.8 | <= 250 |
| CDM resistor (ohm) | 51 | 63 | 42 | |
| Clamp voltage at 10 mA above VDDQ (V) | 0.93 | 0.75 | 1.07 | |
| Clamp voltage at 10 mA below VSS (V) | 0.85 | 0.74 | 0.92 | |

The clamp voltages are those of the earlier 1 um fingers. The narrow fingers move them by at most 0.02 V.

| Point | Pad capacitance (fF) |
|---|---|
| tt, -40 C | 242.9 |
| tt, 105 C | 244.9 |
| ss_hot, -40 C (ss_cold) | 247.6 |
| ff_cold, 105 C | 239.6 |
| ff_hot_low | 240.3 |
| ss_low_rc | 249.9 |
| ff_high_rc | 237.8 |

### rx_slicer, rx_slicer_low and rx_slicer_bank (`rx_slicer_tb`, `rx_slicer_bank_tb`, schematic)

rx_slicer serves the high and middle thresholds over 0.95 to 1.89 V of input common mode with a standard-Vt NMOS pair. rx_slicer_low serves the low threshold over 0.74 to 1.2 V. Its NMOS pair is nfet_01v8_lvt 12/0.3 on an 18 um tail, and a PMOS pair is folded onto the same integrating nodes through mirrors, with an nfet_01v8_lvt 1/0.15 equaliser on the fold nodes. Both cells drive q through balanced push-pull stages with a weak keeper, and cancel the pair's channel-charge kickback with a dummy channel on each gate. rx_slicer's dummies are clocked through a 2.2 kohm res_high_po, and rx_slicer_low's are nfet_01v8_lvt 6/0.5 on a 1.6 kohm delay. `rx_slicer_tb` makes 10 mV decisions in runs of 1 to 7 at each common mode, with passes at -40 and 105 C, and finds each cell's threshold after alternating decisions and after 16 equal ones.

rx_slicer_low's low-Vt pair was taken for ss at -40 C. There the previous standard-Vt pair was off at 0.74 V, and the latch regenerated through the fold mirrors alone (466 ps from clock to q, 70 ps of clock-to-q memory and 23.7 mV of threshold memory in rx_slicer_tb's cold pass). The standard-Vt equaliser barely turned on at the fold nodes' 0.8 V, which left the threshold memory. The larger pair needed the low-Vt dummies for its kickback.

In the bank, about 260 ohm of res_generic_po (w=2 um, l=10.4 um) is placed in series with vref0 and vref3, between the port and each high slicer's inn. Near VDDQ the middle and low slicers on dq decide high by a wide margin, and their kick pulls dq down while the high slicer decides. The extra resistance puts a matching drop on the high slicer's inn. It sits behind the Vref MIM, so it adds nothing to clock to q or to the kickback on the Vref.

rx_slicer_low in `rx_slicer_tb` at ss_hot (`python benches/blocks_record.py --benches rx_slicer_tb --corners ss_hot --record runs/blocks_rx_slicer.csv`, netlists of commit 75dcb9a, schematic). The record's first line names 6bc68be, the commit at the end of the run. rx_slicer's figures in that run carry a shorter cancel delay, since put back, and are not given here.

| rx_slicer_low | ss_hot, 105 C | ss_hot, -40 C | Limit |
|---|---|---|---|
| Clock to q at 10 mV, worst over 0.74 to 1.20 V (ps) | 283 | 345 | <= 350 at ss |
| Clock-to-q memory, worst feed (ps) | 15 | 16 | <= 20 |
| Threshold memory after 16 equal decisions (mV) | 0.50 | 0.52 | |
| Kickback on inn, worst feed, at 1.20 V (mV) | 2.96 | 3.46 | <= 3 |
| Offset on the ramp, nominal devices (mV) | 7.32 | 11.23 | |
| Clock load (fF) | 96.3 | 90.7 | |
| Decision errors | 0 | 0 | 0 |

Offset sigma of rx_slicer_low is 6.8 mV (mean 8.3 mV) over 20 fixed-seed mismatch samples at tt and 0.90 V, in a scratch deck outside signoff, against 8 mV. rx_slicer's is 6.9 mV at 1.26 V in an earlier deck of the same kind. rx_slicer_tb was not run at tt or ff_cold on the new cell. A lone cell in a scratch deck with all four feeds gives a worst kickback of 2.87 mV at tt, 2.77 mV at ff with low R and C and 2.58 mV at ff with high R and C (both -40 C), with 224, 175 and 175 ps from clock to q at 0.74 V.

The new cell falls short in three ways, each listed in `signoff/pending`:
- Its kickback on inn is 3.46 mV at ss and -40 C (above) and 3.24 mV at 0.74 V at ff, 1.89 V, 105 C, low R and C (lone cell, scratch deck), against 3 mV.
- Its pair of twice the area kicks dq on the same ckr edge as the high and middle slicers. In `rx_slicer_bank_tb` at tt (commit 6bc68be, `runs/blocks_rx_slicer_bank.csv`) the high threshold sits 13.72 mV above its Vref when the neighbours decide high and 9.62 mV when they decide low, a shift of 4.10 mV against 3 mV (0.03 mV before). The middle threshold sits 10.2 mV up in both cases and the low one 0.5 mV, with no error in 111 decisions.
- Its clock load grew from 61.2 to 96.3 fF a phase, which rx_strobe's testbench, the model bench and the lane have not seen yet.

Before commit 75dcb9a, with the previous rx_slicer_low (standard-Vt 6/0.3 pair, 2/0.5 dummies), `rx_slicer_tb` and `rx_slicer_bank_tb` gave the figures below (block records at commits 945cb5a and 1cace49). rx_slicer is the same cell now, so its figures stand.

| Previous cell, every pass | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Clock to q, rx_slicer / previous rx_slicer_low (ps) | 253 / 255 | 313 / 313 | 200 / 198 | <= 350 at ss |
| Clock-to-q memory (ps) | 7 | 13 | 6 | <= 20 |
| Threshold memory after 16 equal decisions, rx_slicer / previous rx_slicer_low (mV) | 0.10 / 1.03 | 0.97 / 0.53 | 0.23 / 0.99 | |
| Kickback on inn after 2 pF (mV) | 2.10 | 2.13 | 2.50 | <= 3 |
| Decision errors | 0 | 0 | 0 | 0 |
| Clock load, rx_slicer / previous rx_slicer_low (fF) | 39.1 / 60.5 | 41.0 / 61.2 | 37.2 / 60.2 | |
| Bank: worst threshold shift against the neighbours' decisions (mV) | 0.55 | 0.81 | 0.52 | <= 3 |

rx_slicer's own temperature passes gave 251 and 257 ps from clock to q at tt and -40 and 105 C, 311 ps at ss_hot and -40 C and 220 ps at ff_cold and 105 C. At ss_hot and -40 C its threshold sat at about 7.2 mV, at the top of its probes. At the crossed corners ff_hot_low and ss_low_rc (own-temperature pass only) clock to q was 234 / 237 and 313 / 313 ps, memory 3 and 5 ps and kickback 1.80 and 2.26 mV, with no decision error.

Offsets of the bank's slicers at tt with the previous rx_slicer_low, from a scratch deck outside signoff with nominal devices and the model bench's bank arrangement (100 ohm into 2 pF Vrefs, a ramp of 1 mV a cycle, 0.5 mV resolution). Each pair is ckr / ckf. The first figure is taken against the pad's undisturbed level, and the one in parentheses against dq at the clock crossing, as the model bench reads it. This deck was not run at ss_hot or ff_cold.

| Threshold | Without the Vref resistors (mV) | With them (mV) |
|---|---|---|
| 1.79 V, high | +15.5 / +16.0 (+23.3 / +23.8) | +4.5 / +4.0 (+11.0 / +10.6) |
| 1.62 V, high | +10.5 / +11.0 (+17.8 / +18.3) | +0.5 / 0.0 (+7.1 / +6.6) |
| 1.26 V, middle | -3.5 / -4.0 (+3.2 / +2.7) | -3.5 / -4.0 (+2.5 / +2.0) |
| 0.90 V, low | -5.5 / -5.0 (+0.3 / +0.7) | -5.5 / -5.0 (-0.4 / +0.1) |
| 0.74 V, low | not run | -2.5 / -2.0 (+1.7 / +2.2) |

#### Drawn bank (`rx_slicer_bank_cq`, extracted)

The bank is drawn in Magic from the kit's device generators (`make layout`, notes in `layout/README.md`). It is 125.9 x 186.9 um (23,526 um2). At commit eaa3c8d, with the bank's wire-load estimates out of its schematic, it passed DRC and LVS in `signoff run signoff/rx_slicer_bank.toml`, which also caught the layout fault. The estimates are back in the schematic while the lane runs on it, so LVS refuses the match again (`signoff/pending`).

| Load of the bank (extracted wiring, coupling counted as to ground) | Value |
|---|---|
| dq | 100.1 fF |
| ckr | 105.0 fF |
| ckf | 105.7 fF |
| Each Vref | 2.1 to 4.9 fF |

Each strobe phase also drives the gates and junctions of two rx_slicer and one rx_slicer_low (39.1 and 94.5 fF a slicer in `rx_slicer_tb` at tt, schematic).

`rx_slicer_bank_cq` moves each slicer's Vref to its own threshold by bisection (1 mV steps at the end) with the other five firing, then toggles dq 10 mV either side of it through the pad network (72 decisions a corner). The figures are from that signoff run. Shifts are the ckr slicer's, and the ckf twin is within 2 mV of it.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Clock to q, rx_slicer / rx_slicer_low, extracted (ps) | 396 / 384 | 534 / 497 | 306 / 299 | <= 350 |
| Threshold shift high / middle / low, extracted (mV) | +17 / +3 / +1 | +11 / -1 / +1 | +23 / +9 / +1 | |
| Decision errors, extracted | 0 | 0 | 0 | 0 |

One lane run was made on the extracted bank, with its layout key in `signoff/lovpod.toml` and the wire-load estimates out (commit e003ada, `signoff sim signoff/lovpod.toml lane --corner ss_hot`, 896 bits). The model found no flip for the high slicers and reported that they missed decisions at both Vref placements, so it closed their eyes and trained them on code 38 (model_slicer_offset_range).

| Figure, ss_hot, extracted bank | Value |
|---|---|
| Bit errors, write + read (896 bits) | 0 + 11 (4 of 256 read symbols) |
| Read eye, high / middle / low opening | 221.8 / 191.6 / 220.7 mV |
| Read eye width, smallest | 0.639 UI |
| Model inner read eye on the same symbols and instants, difference | 197.0 mV, 2.8 % |
| Read sampling instant, transistors / model | 2593 / 2585 ps |
| Write eye at the DRAM's sampling instants, transistors / model | 128.1 / 143.7 mV |
| Write / read energy | 16.03 / 19.70 pJ/bit |
| Vref codes, slicers 0 to 5 / strobe delay code | 38 33 37 38 32 37 / 32 |
| Model step / whole lane wall time | 22.3 / 45.6 minutes |

Each counted read error is an isolated symbol between two symbols two levels away (an L1 between L3s on slicer 4, an L3 between an L1 and an L0 on slicer 2). dq has swung back past the threshold 312 ps after the strobe, before the extracted slicer has resolved, so the slow clock to q decides these symbols wrongly. The bank is therefore not joined, and the lane rows above stay on its schematic. tt and ff_cold were not run on the extracted bank.

The output drivers were widened for the drawn q and set wiring (q_down 3.6 um, set_b_n 3 um, q_up 9 um), and the slicers' ideal capacitors were removed. The schematic was not rerun with these sizes. Before, at commit 46dcfda, the schematic gave 200 / 197, 264 / 262 and 146 / 143 ps. The high slicers' shift of 11 to 23 mV comes from rx_slicer_low's kick, against which their 260 ohm Vref resistors were not reset (`signoff/pending`).

![slicer bank layout](plots/rx_slicer_bank_layout.png)

### rx_vref_dac (`rx_vref_dac_dc`, `rx_vref_dac_tb`, `rx_vref_dac_kick`, `rx_vref_dac_aggressor`, `rx_vref_dac_ac`, schematic)

A 6-bit R-2R of 18 kohm res_high_po units whose legs swing between the rails, scaled through a series resistor onto a tap of the DAC's own res_high_po divider, so the span is 0.2825 x VDDQ. That is at least 0.48 V down to VDDQ = 1.71 V (481 to 484 mV there, an LSB of 7.95 mV at 1.8 V). The high variant's span ends at VDDQ, so its code 40 sits about 1.35 LSB below 0.9 x VDDQ and code 41 is nearest. The high slicers still start at code 40, because the high eye's centre on the model lies 31 mV below 0.9 x VDDQ and training lands them at 36 to 38. Code 41 changed no figure of the logic bench or of the vref bench's samples 1 and 2 at tt (schematic), and took 8 mV from the strobe step's noise-free high-threshold margin on the model (88.9 against 80.9 mV on the tt set). The output passes a transmission gate to a hold MIM of 34 x 34 um in all, split between VDDQ and VSS in the threshold's own ratio, so Vref follows VDDQ ripple as the pad does at every frequency, whether the DAC is enabled or holding. When en falls the gate opens first and the ladder and divider are cut one RC delay later, so the output is held on the MIM while writing.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Six DACs from VDDQ, enabled (mA) | 1.01 | 0.81 | 1.26 | <= 6 |
| DNL, worst of three variants (LSB) | 0.079 | 0.113 | 0.055 | <= 0.5, monotonic |
| Span (mV) | 507.6 to 508.3 | 481.0 to 482.3 | 534.0 to 534.5 | >= 480 at 1.71 V |
| Error 60 ns after en, after 2 us off (LSB) | 0.001 | 0.016 | 0.001 | <= 0.5 |
| One-LSB time constant, slowest (ns) | 16.2 | 22.3 | 11.0 | |
| Settling to 1/8 LSB (ns) | 34.5 | 47.8 | 23.5 | within 80 |
| Kickback peak, slicer at 800 MHz (mV) | 1.41 | 1.05 | 1.83 | <= 3 |
| Other five DACs swept (LSB) | 0.153 | 0.130 | 0.183 | <= 0.25 |
| 30 mV VDDQ ripple, worst threshold shift against the pad, 1 kHz to 1 GHz (mV) | 2.12 | 2.14 | 2.10 | |

With VDDQ at 1.71 V against the corner (`rx_vref_dac_dc --at vddq=1.71`) the span is 482.1 to 482.9 mV at tt and 483.1 to 483.5 mV at ff_cold, and at 1.71 V it is 482.7 to 483.2 mV at -40 C and 481.2 to 482.4 mV at 105 C (tt). Every curve is monotonic.

During a write the logic holds each DAC at most VREF_REFRESH cycles (2 us by default) and then enables it for 80 ns, so `rx_vref_dac_tb` holds for 2 us. At 105 C the held output drifts 1.45 LSB at tt and 9.84 LSB at ff_cold, through the subthreshold current of the output gate's PMOS, and is back within 0.5 LSB 24.5 and 39.8 ns after en. At the end of an 80 ns refresh every run is within 0.013 LSB, so holds do not add up over a long write.

The ripple figure comes from `rx_vref_dac_ac`, with the ripple common to the DACs, the ODT and the DRAM end. Its worst point is 1 GHz, where the bench pad's own pole lags by about 4 degrees, and at 100 MHz the shift is 0.12 to 0.25 mV. Ripple between vddq_rx and the driver's VDDQ is not tracked.

### rx_strobe (`rx_strobe_tb`, all 64 codes, schematic)

A differential line of an input pair and five resistor-loaded stages biased from a beta multiplier, with unit trim cells (PMOS switch and NMOS gate capacitor) on both outputs of all six stages. A preamp doubles the line swing into a converter with a 480 uA tail, and each clock leaves through a 10/6 um gate with an 18 um static stack and a 21/42 um output stage, sized for about 230 fF of clock load a phase. Both clocks come from the one line. The testbench loads each clock with a copy of the clock gates that it drives (two rx_slicer, one rx_slicer_low and the 56 flops of rx_demux) and 15 fF of wire, on a supply of its own. The figures below are with the previous rx_slicer_low, whose clock load was about 35 fF smaller a phase.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Delay at code 0 (ps) | 341.6 | 410.3 | 283.4 | <= 437.5 at ss_hot |
| Delay at code 63 (ps) | 980.3 | 1077.9 | 866.7 | >= 843.75 at ff_cold |
| Largest / smallest step (ps) | 14.6 / 4.9 | 15.1 / 5.9 | 13.0 / 2.9 | <= 20 at ss, monotonic |
| Duty error (ps) | 0.7 | 1.8 | 0.1 | <= 20 |
| Shortest high time (ps) | 722 | 732 | 737 | |
| VDD sensitivity, worst of codes 0, 32, 63 (ps/mV) | 0.126 | 0.201 | 0.162 | <= 0.25 |
| Spurious edges at ren | 0 | 2 | 0 | 0 |
| Codes losing the clock at +-250 mV | 0 | 0 | 0 | 0 |
| Supply current (mA) | 3.00 | 2.68 | 2.89 | |

| Point | Code 0 / 63 (ps) | Largest step (ps) | Duty error (ps) | VDD sensitivity (ps/mV) |
|---|---|---|---|---|
| tt, -40 C | 343.9 / 979.5 | 14.9 | 0.4 | 0.149 |
| tt, 105 C | 349.0 / 991.8 | 14.2 | 0.7 | 0.126 |
| ss_hot, -40 C (ss_cold) | 400.8 / 1055.6 | 15.8 | 2.2 | 0.212 |
| ff_cold, 105 C | 298.4 / 890.0 | 13.7 | 0.3 | 0.086 |
| ff_hot_low | 318.1 / 908.2 | 13.6 | | 0.132 |
| ss_low_rc | 362.1 / 909.6 | 11.8 | | 0.223 |
| ff_high_rc | 341.2 / 1042 | 16.8 | | 0.242 |

None of these points gives a spurious edge, and no code loses the clock at the crossed corners. The duty error stays within 2.2 ps and the shortest high time above 709 ps over all of them.

The two spurious edges at ss_hot are at code 63, where the line absorbs the first preamble edge after a park. In a scratch deck at ss_hot with the same clock load, code 60 gives that edge 189 ps late.

#### Bias start-up (`rx_strobe_start`, schematic)

The beta multiplier's start leg pulls pbias down while nbias is dead. Its sense transistor (4/1 um, twice the diode's width at the diode's length) follows the diode's threshold and can sink twice the branch current, so the leg lets go at every corner and under mismatch. With a 1/0.15 um sense the leg stayed on at ss and -40 C in 6 of 30 mismatch samples, adding up to 9.6 % of the branch current. The bias loop alone has one DC solution at tt, ss, ff and both crossed R and C corners, at -40, 27 and 105 C and 1.71, 1.8 and 1.89 V (loop broken at nbias, 45 cases), and so has the whole block at codes 0 and 63.

The testbench ramps VDD from zero over 1 ns, 1 us and 100 us, and also starts from the dead state with VDD up.

| Run | bias_source (mV) | Slowest settling to 1 % (ns) |
|---|---|---|
| tt | 110.0 | 257 |
| ss_hot | 133.5 | 327 |
| ff_cold | 89.0 | 166 |
| tt, -40 / 105 C | 87.1 / 137.9 | 204 / 301 |
| ss_hot, -40 C | 86.6 | 250 |
| ff_cold, 105 C | 146.3 | 274 |
| ff_cold, 1.71 V | 86.3 | 206 |
| ss_hot, 1.89 V | 137.4 | 305 |

Every start reaches its point within 0.003 %, the start leg ends below 6e-5 % of the branch current, and ckr and ckf stay below 0.51 V while VDD rises with ren low. The rx_strobe_tb figures above are from the 4/1 um sense and equal those of the 1/0.15 um one. The 0.068 V that the lane once met at ff_cold was no second state of the bias. ngspice's true gmin stepping returned a point that breaks the current balance by tens of uA at the bias and at the Vref DACs, and the lane's decks and the model's transients start by source stepping (`gminsteps=0`) instead. The model's DC sweeps keep gmin stepping, because source stepping fails there at ff_cold.

### rx_demux (`rx_demux_tb`, schematic)

Each slicer shifts on the next edge of its own clock. Slicer outputs arrive 0.15 to 1.2 ns after their clock through 500 ohm, with a 16-cycle burst and an 8-cycle postamble.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bit errors, arrivals up to 1.0 ns (288 bits) | 0 | 0 | 0 |
| Latest arrival that still captures (ps) | 1100 | 1100 | 1100 |
| First ckr edge to rclk rise (ps) | 297 | 377 | 234 |

| Word bits | Shifted on | Captured at | Read by rx_fifo |
|---|---|---|---|
| rdata[0:11], slicers 0 to 2 | ckr | ckf edge after ckr edge 4m | rclk fall |
| rdata[12:23], slicers 3 to 5 | ckf | ckr edge 4m+1 | rclk fall |

rdata[4s+k] is slicer s's k-th decision of the word.

## Controller logic

lovpod_ctrl runs at 100 MHz (clk), with ck200 from the same source and rclk from rx_demux. After reset and a start command it runs the ZQ search, then five training steps (strobe, Vref, framing, re-centring and write Vref), each with a time-out. Once trained, it repeats the ZQ search and retrains the receive and write Vrefs and the strobe delay during traffic.

The logic bench (`signoff sim signoff/lovpod.toml logic --corner tt`) runs the controller in Icarus under cocotb around the model, on the committed tt parameter set, on that set scaled slow and fast, and on sets shaped for single cases (a tall eye well before or after the centre of the strobe window, a small eye, drifted replicas). At commit 816095a it passes all 21 cases (457 checks) with no failure, and no output is X or Z after reset (model). The cases run in four Icarus processes at once, each from the same seed, and the bench took 165 s at a load average of 9.

### Training steps

The strobe step finds the centre of the eye's width with the Vrefs at their nominal codes. On this channel the eye opens slowly and closes steeply, so its tallest point lies 8 to 11 codes later, which re-centring finds.

The Vref step sweeps the 32 even codes with short windows that only pass or fail (5 words after the DAC settling, 16 cycles a code). Each slicer's longest passing run gives the start of a series of edge windows, three codes inside the first failing even code on either side, because a short window can pass a code just past an edge. The series walk outward, or inward where their first code fails in 7/16 or more of the level's symbols, and each edge is placed at the first failing code less twice its failing fraction. Every window that places an edge waits for the DAC settling and then counts one whole period of the 508-symbol training pattern (31 words and 12 symbols), 43 cycles with the default settling, so every symbol history is seen at the code tried.

Re-centring holds each ckr Vref two codes above and each ckf Vref two codes below its trained window (parameter STRESS), steps dly across the strobe window, and keeps the candidate with the fewest mismatches weighted with its neighbours. The candidates are every second code of a window of up to 16 even codes, every third code for 17 to 23 and every fourth beyond, at most 16 in all. The first candidate's window (24 cycles) also waits for the DACs to settle on the stressed codes. Only dly moves after it, so the other candidates count 31 cycles each with no settling, nearly one period of the pattern. A candidate's score is the mismatch count of all six slicers, taken once for each neighbouring candidate and twice for itself, and a tie goes to the middle of the longest run of best scores. A candidate at either end of the scan counts its missing neighbour as closed. Each Vref's upper and lower edges are then found again at the kept dly with whole-period windows, and the code nearest the new centre is kept. An edge that the first four codes do not reach is searched by up to two more series of four codes, outward or inward.

The re-centring step has its own review (rx_train re-centring design review). T2 (counts that follow the training pattern) was mended by the whole-period edge windows and T9 (edges past the rescan's reach) by the further series. T8 (time) and T10 (the strobe step's window bounded by the low slicers' start code) stay open.

Write-Vref training sets the DRAM bench's three write thresholds, each with 64 codes of 8 mV and code 32 at 0.9, 0.7 and 0.5 x VDDQ. All three hunt outward from code 32 on the same code (codes 8 apart, then the codes halfway between), then search their upper edges together and their lower edges together by halving, and each keeps the middle of its window. A search stops 42 codes short of its neighbour's passing code, so thresholds never cross. Write bursts carry the PRBS7 segment that starts at state 99, whose write eyes match those of the whole pattern.

During a write the Vref DACs are held on their MIMs. No hold lasts longer than VREF_REFRESH cycles (200, 2 us). The DACs are then enabled for 8 cycles (80 ns) and held again. Gaps of fewer than 8 cycles between bursts do not count as a refresh.

Time of each step in bring-up (logic bench at commit 816095a, model, us at 100 MHz):

| Step | Plan share | tt | slow | fast | Time-out |
|---|---|---|---|---|---|
| ZQ | 2.0 | 1.98 | 1.98 | 2.17 | 6.0 |
| Strobe | 7.7 | 6.08 | 6.08 | 6.08 | 17.0 |
| Vref | 8.6 | 8.52 | 8.52 | 8.52 | 19.0 |
| Framing | 0.5 | 0.39 | 0.39 | 0.39 | 3.0 |
| Re-centring | 4.3 | 8.04 | 9.76 | 8.59 | 20.0 |
| Write Vref | 6.4 | 5.34 | 5.34 | 5.34 | 18.0 |
| Total | 32 | 30.35 | 32.07 | 31.09 | |

Before the whole-period windows the totals were 28.66, 28.90 and 29.78 us. A ZQ comparison reads the comparator in the last cycle of its clock pulse, 19 cycles a comparison with 16 of settling. On the fast set the search needs an eleventh comparison at the code-0 end, so ZQ is over its plan share there. Re-centring is over its share on every set, because its candidates and its edge windows count nearly a whole pattern period each. Both are listed in `signoff/pending`, and every set is within the specification's 40 us.

### Periodic ZQ and retraining

Once the start-up has trained, the sequencer retrains every RETRAIN_INTERVAL cycles (1.024 s at reset). It waits for an idle gap of the bus, with no burst running or asked for, the receive FIFO drained and no ZQ search running. A retraining runs the Vref, re-centring and write-Vref steps (steps 2, 4 and 5) from the codes in use, with the same time-outs. STATUS bit 24 is set while it runs, busy stays low, and RETRAINS counts the retrainings since the last start. No retraining starts while a trained code is overridden, since its sweeps would not reach the slice.

zq_loop searches every RECAL_INTERVAL cycles (128 ms at reset) in an idle gap. A periodic search's codes are held and reach the driver and ODT one cycle before the next retraining starts, because one code moves a write or read eye by about 8 mV until the Vrefs are trained again. A search asked for through CONTROL bit 1 still takes effect at the next idle cycle.

A write or read burst asked for while training runs waits for its end, so traffic never overlaps a retraining. The PRBS checker counts only the words of traffic reads, so training bursts leave PRBS_ERRORS and PRBS_WORDS alone.

The logic bench's case `retrain` runs retraining intervals of 600 and 1500 cycles with the replica and the strobe drifted. It checks that no traffic runs during a retraining, that a read asked for during one waits, that the driver takes the ZQ codes only as a retraining starts, and the codes after it. Case `recal` follows the same ZQ rules. The model bench runs the whole -40 to 105 C ramp with retraining on the model (Temperature ramp).

### Ports and registers

| Port | Direction | Function |
|---|---|---|
| clk, ck200, rst_n | in | 100 MHz, 200 MHz rising with clk, asynchronous reset |
| reg_addr[5:0], reg_wdata[31:0], reg_we | in | register bus |
| reg_rdata[31:0] | out | register bus |
| zq_pu[4:0], zq_pd[4:0] | out | driver trims |
| replica_pu[4:0], replica_pd[4:0], zq_en, zq_clk, zq_pd_step | out | replica codes and comparator |
| zq_q | in | comparator decision |
| vref[35:0], vref_en, dly[5:0], ren, odt_en | out | receiver codes and enables (slicer s at vref[6s+5:6s]) |
| rclk, rdata[23:0] | in | from rx_demux, taken on the rclk fall |
| wen, t0[7:0], t1[7:0], t2[7:0] | out | serialiser lines at ck200 |
| write_vref[17:0], read_pattern | out | DRAM bench write Vrefs (high 5:0, middle 11:6, low 17:12) and training pattern |
| busy, trained, error | out | status (busy during the start-up only) |

| Address | Register | Fields (reset) |
|---|---|---|
| 0x00 | CONTROL (write pulses) | 0 start, 1 ZQ now, 2 clear, 3 write burst, 4 read burst |
| 0x01 | STATUS | 0 busy, 1 trained, 2 ZQ range, 3 no window, 4 framing, 5 overflow, 6 underflow, 7 time-out, 10:8 time-out step, 13:11 step, 14 ZQ busy, 15 last ZQ search failed, 23:16 ZQ updates, 24 retraining |
| 0x02 | STEPS | 4:0 step enables (0x1F) |
| 0x03 | ZQ_CODES | pu 4:0, pd 12:8, replica pu 20:16, replica pd 28:24 |
| 0x04, 0x05 | VREF_LOW, VREF_HIGH | 6-bit codes in bytes, slicers 0 to 3 and 4 to 5 |
| 0x06 | TIMING | dly 5:0, framing 11:8 |
| 0x07 | OVERRIDE | zq, vref, dly, framing, write Vref (0) |
| 0x08 to 0x0B | OVERRIDE_ZQ, OVERRIDE_VREF_LOW, OVERRIDE_VREF_HIGH, OVERRIDE_TIMING | override codes and the codes for skipped steps (OVERRIDE_TIMING: dly 5:0, framing 11:8) |
| 0x0C | RECAL_INTERVAL | cycles between periodic ZQ searches, 0 off (12,800,000, 128 ms) |
| 0x0D | SETTLE | ZQ 7:0 (16), Vref 15:8 (8) |
| 0x0E | BURST | words 7:0 (16), PRBS 9:8 (1, PRBS15) |
| 0x0F, 0x10 | PRBS_ERRORS, PRBS_WORDS | for the last traffic read burst |
| 0x11 | TRAIN_CYCLES | cycles from start to the end of the start-up training |
| 0x12 | VREF_REFRESH | 15:0 longest DAC hold during a write, in cycles (200) |
| 0x13 | WRITE_VREF | high 5:0, middle 13:8, low 21:16 |
| 0x14 | OVERRIDE_WRITE_VREF | high 5:0, middle 13:8, low 21:16 (0x202020) |
| 0x15 | RETRAIN_INTERVAL | cycles between periodic retrainings, 0 off (102,400,000, 1.024 s) |
| 0x16 | RETRAINS | 15:0 periodic retrainings since the last start, read only |

The ZQ settle count must be at least 16 cycles, because the comparator's divider tap needs about 80 ns to recover from each decision. A ZQ search takes 10 comparisons and 198 cycles at tt.

## Logic flow

The controller goes through the stock OpenROAD flow on sky130hd at the slow and fast Liberty with a 5 % derate (`make flow`, its own configuration `flow/lovpod_flow.toml`, outside the whole CI run). Its setup, constraints and results are in the notes Controller logic through the OpenROAD flow (`doc/flow.md`). The last run (commit a3ddd60) was stopped 78 minutes in, 60 % through detailed routing's first pass, so the figures below are from the flow's global-route database with global-route parasitics (report_checks at each corner).

| Figure | Value |
|---|---|
| Cells after global routing (after synthesis) | 41,376 (29,377, 3,207 flip-flops) |
| Core area, utilisation | 0.513 mm2, 60.9 % |
| Setup slack, slow / fast (ns) | -21.73 / +0.223 |
| Hold slack, slow / fast (ns) | 0.295 / 0.114 |
| Failing setup endpoints, slow / fast | 1,991 / 0 |

rx_train's strobe-step result is now found over 18 cycles and its re-centring judgement over three, and with the second change (commit 8a89cfc) the worst slow setup slack after placement moves from -25.99 to -7.19 ns. The PRBS checker's error count, the rescan edges, the slicer miss counts, the sequencer's cycle count, the MTA coder and the strobe step's runs still need a register stage each. The six flow rows and the flow's run time are listed in `signoff/pending`.
