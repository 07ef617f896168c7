# lovpod datasheet

lovpod is a PAM4 pseudo-open-drain DQ slice at 1.6 GBd with a forwarded 800 MHz strobe, MTA-coded to 2.8 Gb/s of data. The controller logic calibrates the driver and ODT against a 240 ohm reference, then trains the strobe delay, the six receive Vrefs, the read framing and the DRAM's write Vrefs. Each figure below names its bench and corner and says where it comes from: *schematic* for a transistor-level ngspice run on the SKY130 models, *model* for the statistical model built from those runs. No layout is extracted yet. Model eye rates are estimates that assume 4 mV rms Gaussian noise and 6 ps rms random jitter.

## Corners

| Corner | Process | VDD | VDDQ | Junction | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 1.71 V | 105 C | high |
| ff_cold | ff | 1.89 V | 1.89 V | -40 C | low |

## Lane

From `signoff sim signoff/lovpod.toml lane --corner CORNER`, schematic. The lane first runs the model step (block simulations and training of the RTL on the model), then writes 32 lead-in and 256 counted symbols of MTA-coded PRBS15 through the transistor serialisers, drivers, pads and channel, and reads back what the DRAM bench sampled on the codes that the logic found. Each direction runs as two transients at once, each with its own 32-symbol lead-in. 896 data bits are compared, 448 each way.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Bit errors, write + read (896 bits) | 0 + 0 | 0 + 0 | 0 + 0 | 0 |
| Read eye, high / middle / low opening (mV) | 217.5 / 181.6 / 206.4 | 216.6 / 183.4 / 207.2 | 244.9 / 208.8 / 243.8 | inner >= 120 at ss_hot |
| Read eye width, smallest (UI) | 0.658 | 0.632 | 0.627 | >= 0.45 at ss_hot (stretch) |
| Model inner read eye on the same symbols and instants (mV) | 179.3 | 184.7 | 219.0 | |
| Model against transistor inner eye (%) | 1.3 | 0.7 | 4.8 | <= 20 |
| Transient wall time, write a / b, read a / b (minutes) | 5.4 / 5.7 / 4.5 / 5.1 | 4.8 / 4.7 / 4.6 / 4.8 | 6.6 / 6.3 / 4.8 / 4.7 | |
| Lane wall time, model step included (minutes) | 15.2 | 14.2 | 16.9 | |
| zq_pu / zq_pd | 13 / 13 | 29 / 30 | 2 / 1 | |
| Vref codes, slicers 0 to 5 | 32 32 36 34 32 38 | 34 32 37 34 32 37 | 36 32 38 35 33 38 | |
| Strobe delay code | 32 | 30 | 51 | |
| DRAM write-Vref codes, high / middle / low | 3 / 8 / 12 | 4 / 8 / 13 | 3 / 8 / 12 | |

The three corners ran at once, each with its two transients at once, on the committed design, beside a 20-sample vref run and the logic bench. A run of 896 bits proves no low error rate.

Energy per data bit (pJ), schematic, same runs:

| Write | tt | ss_hot | ff_cold |
|---|---|---|---|
| Far-end termination | 12.38 | 10.76 | 13.91 |
| DQ driver | 3.59 | 3.25 | 3.97 |
| Strobe pair (drivers and serialisers) | 2.52 | 2.27 | 2.76 |
| Clock and data inputs | 0.19 | 0.18 | 0.21 |
| DQ serialisers | 0.14 | 0.13 | 0.15 |
| Write energy (specification <= 22 at tt) | 18.82 | 16.59 | 21.00 |
| Receiver idle, outside the figure | 0.97 | 0.91 | 1.02 |

| Read | tt | ss_hot | ff_cold |
|---|---|---|---|
| Strobe ODT | 11.42 | 10.35 | 12.62 |
| DQ ODT | 6.16 | 5.58 | 6.81 |
| Slicers and strobe receiver | 2.17 | 2.12 | 2.18 |
| Vref DACs | 0.46 | 0.38 | 0.67 |
| Demultiplexer | 0.18 | 0.17 | 0.18 |
| Read energy (not judged) | 20.38 | 18.59 | 22.47 |

The clock and data inputs are charged as CMOS buffers would drive them (VDD times the charge pushed into each pin). The strobe pair and its ODT are a large share of a single DQ's energy. In an eight-DQ byte that shares one strobe, the strobe's share would fall to an eighth, about 16.6 pJ per bit for writes and 10.4 pJ per bit for reads at tt. This is an estimate from the split above, not a simulated byte.

## Training on the model

From `signoff sim signoff/lovpod.toml model --corner CORNER`; the tt column is from the final design, and the ss_hot and ff_cold columns from the run before the rx_slicer_low fold equaliser. The bench simulates the blocks on transistors (read and write edge responses, driver legs, ZQ replica and comparator, DAC transfer and settling, slicer offset and clock to q, strobe delay per code), builds the statistical eye of each direction over the whole MTA code set, and trains the controller RTL (Icarus under cocotb) on it.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Initial ZQ and training time, RTL cycles at 100 MHz (us) | 31.8 | 33.4 | 33.6 | <= 40 |
| Read eye at 1e-12, smallest of six (mV, model estimate) | 101.3 | 115.1 | 123.2 | |
| Write eye at 1e-12, smallest of three (mV, model estimate) | 72.6 | 50.9 | 82.4 | |
| zq_pu / zq_pd | 13 / 13 | 29 / 30 | 2 / 1 | |
| Strobe delay code | 32 | 30 | 46 | |
| Vref codes, slicers 0 to 5 | 32 32 36 34 32 38 | 34 32 37 34 32 37 | 36 32 37 36 33 38 | |
| DRAM write-Vref codes, high / middle / low | 3 / 8 / 12 | 4 / 8 / 13 | 3 / 8 / 12 | |
| Strobe delay, code 0 / 63 (ps, schematic) | 364 / 991 | 428 / 1088 | 302 / 873 | |
| DAC one-LSB time constant (ns, schematic) | 16.1 | 22.4 | 11.0 | |
| Slicer offsets 0 to 5, nominal devices (mV, schematic) | 15.4 4.7 3.4 14.6 3.9 2.7 | 17.1 3.6 4.5 17.9 2.8 5.3 | 8.3 3.2 4.8 7.6 2.4 4.0 | |

The 1e-12 eyes are read about each slicer's trained effective threshold at the trained strobe delay, over the whole MTA code set with its inversion rule. The ss_hot write eye of 50.9 mV is below the 60 mV that the temperature-ramp row will ask of the worse direction.

The training trace at tt is in `doc/plots/training_trace_tt.png` (made by `make logic-trace` on the committed tt parameter set), and the read eye against strobe delay code at each corner in `doc/plots/margin_scan.png` (`make model-corners model-plot`).

## Vref training with mismatch

From `signoff sim signoff/lovpod.toml vref --corner tt --samples 20`, schematic with the kit's fixed-seed mismatch. For each sample the bench measures the six slicers' offsets and the six DACs on the transistors, trains the RTL on the tt model with them, and finds each slicer's threshold on the transistors at the trained code. The residual is the distance of that threshold from the centre of its eye at the trained strobe delay, slicer offset included, with no separate offset trim.

| Figure | Value | Specification |
|---|---|---|
| Worst residual of the six slicers, over 20 samples (mV) | 12.5 (sample 13) | <= 15 |
| Residual range over the samples (mV) | 6.0 to 12.5 | |

## Driver and ODT after ZQ calibration

From `signoff sim signoff/lovpod.toml zq --corner CORNER --at temp=T`, schematic. zq_loop (RTL in Icarus) searches on the comparator's transistor decisions, one ngspice transient a comparison, and the DQ driver is then measured at VDDQ/2 at the codes found.

| Point | zq_pu | zq_pd | Pull-up (ohm) | Pull-down (ohm) | ODT (ohm) |
|---|---|---|---|---|---|
| tt, -40 C | 10 | 9 | 40.17 | 40.18 | 60.26 |
| tt, 105 C | 18 | 19 | 39.84 | 39.66 | 59.76 |
| ss_hot, -40 C | 21 | 19 | 39.95 | 39.97 | 59.92 |
| ss_hot, 105 C | 29 | 30 | 40.14 | 39.91 | 60.21 |
| ff_cold, -40 C | 2 | 1 | 40.09 | 40.42 | 60.13 |
| ff_cold, 105 C | 9 | 10 | 39.78 | 39.91 | 59.66 |
| Specification | | | 36 to 44 | 36 to 44 | 54 to 66 |

A search takes 10 comparisons and 202 cycles. The codes reach 1 and 30 of 0 to 31 at the corners, so the trim range has one code of margin at each end.

## Blocks

Figures from the block testbenches in `benches/blocks`, each run with `signoff sim signoff/lovpod.toml BENCH --corner CORNER`. No row judges these figures, so `signoff run` and CI do not run them. Limits are the plan's block budgets. Budgets not met are listed on `signoff/pending`.

### tx_mux8 (`tx_mux8_tb`, 184 bits)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| ck800 to q, worst edge (ps) | 107 | 141 | 82 | <= 150 at ss |
| Duty-cycle distortion (ps) | 7.1 | 7.5 | 10.9 | <= 15 |
| Latency, capturing ck200 edge to centre of d0 (ps) | 2295 | 2329 | 2269 | |
| VDD current on PRBS7 (uA) | 93 | 92 | 95 | |

### tx_driver (`tx_driver_dc`, `tx_driver_tb`)

Three segments of 120 ohm pull-up and pull-down legs (res_generic_po in series with fingered switches), 5-bit trims of weights 1-2-4-8-16, ODT on segments 0 and 1.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Pad capacitance at 800 MHz, ODT on, poly estimate included (fF) | 1212 | 1249 | 1147 | <= 600 |
| ODT at 800 MHz (ohm) | 56.8 | 55.6 | 58.2 | |
| Largest trim step (% of leg conductance) | 2.1 | | | <= 2.2 |

The poly-to-substrate estimate is 106 aF/um2 of leg area plus 55 aF/um of edge (poly over field). At tt, `tx_driver_dc` gives codes 14 and 13, 39.7 ohm pull-up, 40.1 ohm pull-down and 59.6 ohm ODT.

### zq_replica and zq_comp (`zq_replica_dc`, `zq_comp_tb`)

Half-segment replicas (240 ohm) of the driver's legs with 16-unit base arrays, a res_high_po divider whose tap sits a half step above VDDQ/2, and a StrongARM comparator with an SR latch.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Replica pull-up, code 0 / 31 (ohm) | 306.8 / 189.1 | 383.1 / 234.6 | 250.7 / 155.1 |
| Replica pull-down, code 0 / 31 (ohm) | 305.6 / 186.9 | 384.5 / 236.5 | 246.7 / 148.8 |
| Replica against two segment legs, worst (%) | 0.045 | 0.050 | 0.048 |
| Tap above VDDQ/2 (mV) | 3.60 | 3.52 | 3.59 |
| Comparator offset (mV) | -0.77 | -1.28 | -0.51 |
| Comparator clock to q at 1 mV (ps) | 803 | 1104 | 555 |
| Energy per decision (pJ) | 0.28 | 0.25 | 0.31 |

### pad_esd (`pad_esd_tb`)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Pad capacitance at VDDQ/2, 100 MHz (fF) | 250 | 261 | 239 | 250 at tt |
| CDM resistor (ohm) | 51 | 63 | 42 | |
| Clamp voltage at 10 mA above VDDQ (V) | 0.93 | 0.75 | 1.07 | |
| Clamp voltage at 10 mA below VSS (V) | 0.85 | 0.74 | 0.92 | |

### rx_slicer, rx_slicer_low and rx_slicer_bank (`rx_slicer_tb`, `rx_slicer_bank_tb`)

rx_slicer serves the high and middle thresholds over 0.95 to 1.89 V of input common mode with a standard-Vt NMOS pair. rx_slicer_low adds a PMOS pair folded onto the same integrating nodes and serves the low threshold over 0.74 to 1.2 V. Both drive q through balanced push-pull stages with a weak keeper, and cancel the pair's channel-charge kickback with a dummy channel on each gate. `rx_slicer_tb` makes 10 mV decisions in runs of 1 to 7 at each common mode, with passes at -40 and 105 C, and finds each cell's threshold after alternating decisions and after 16 equal ones. The threshold-memory row is from the corner-temperature pass with the fold equaliser; the other rows are from the run before it.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Clock to q, rx_slicer / rx_slicer_low (ps) | 253 / 249 | 313 / 309 | 200 / 193 | <= 350 at ss |
| Clock-to-q memory (ps) | 10 | 16 | 6 | <= 20 |
| Threshold memory after 16 equal decisions, rx_slicer / rx_slicer_low (mV) | 0.10 / 1.52 | 0.97 / 1.01 | 0.23 / 0.48 | |
| Kickback on inn after 2 pF (mV) | 2.06 | 2.11 | 2.49 | <= 3 |
| Decision errors | 0 | 0 | 0 | 0 |
| Clock load, rx_slicer / rx_slicer_low (fF) | 39 / 69 | 41 / 70 | 37 / 68 | |
| Bank: errors of 111 decisions at 1.6 GBd | 0 | 0 | 0 | 0 |
| Bank: threshold shift against the neighbours' decisions, high / middle / low (mV) | 3.10 / 0.06 / 0.03 | 2.26 / 0.08 / 0.46 | 3.31 / 1.01 / 0.03 | |

Offset sigma from 20 fixed-seed mismatch samples at tt in a scratch deck (outside signoff): 6.9 mV for rx_slicer at 1.26 V and 11.1 mV for rx_slicer_low at 0.9 V, against 8 mV.

### rx_vref_dac (`rx_vref_dac_dc`, `rx_vref_dac_tb`, `rx_vref_dac_kick`, `rx_vref_dac_aggressor`)

A 6-bit R-2R of 18 kohm res_high_po units whose legs swing between the rails, scaled through a series resistor onto a tap of the DAC's own res_high_po divider (1.0, 0.77 and 0.5 of VDDQ for the high, middle and low variants), so the span is 0.2667 x VDDQ. The output passes a transmission gate to a 34 x 34 um MIM. When en falls the gate opens first and the ladder and divider are cut one RC delay later, so the output is held on the MIM while writing.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Six DACs from VDDQ, enabled (mA) | 1.01 | 0.81 | 1.27 | <= 6 |
| DNL, worst of three variants (LSB) | 0.079 | 0.113 | 0.055 | <= 0.5, monotonic |
| Span (mV) | 479 to 480 | 454 to 455 | 504 to 505 | 0.2667 x VDDQ |
| Error 60 ns after en, after 400 ns off (LSB) | 0.001 | 0.003 | 0.001 | <= 0.5 |
| One-LSB time constant, slowest (ns) | 15.4 | 21.3 | 10.5 | |
| Settling to 1/8 LSB, carry step included (ns) | 32.9 | 45.6 | 22.4 | within 80 |
| Kickback peak, slicer at 800 MHz (mV) | 1.69 | 1.48 | 2.03 | <= 3 |
| Other five DACs swept (LSB) | 0.166 | 0.141 | 0.197 | <= 0.25 |

### rx_strobe (`rx_strobe_tb`, all 64 codes)

A differential line of an input pair and five resistor-loaded stages biased from a beta multiplier, with unit trim cells (PMOS switch and NMOS gate capacitor) on both outputs of all six stages. Both clocks come from the one line.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Delay at code 0 (ps) | 354.0 | 414.3 | 294.6 | <= 437.5 at ss_hot |
| Delay at code 63 (ps) | 978.8 | 1072.0 | 863.9 | >= 843.75 at ff_cold |
| Largest / smallest step (ps) | 13.4 / 4.4 | 14.5 / 6.1 | 12.2 / 2.1 | <= 20 at ss, monotonic |
| Duty error (ps) | 0.4 | 1.8 | 0.1 | <= 20 |
| Shortest high time (ps) | 773 | 769 | 799 | |
| VDD sensitivity, worst of codes 0, 32, 63 (ps/mV) | 0.144 | 0.190 | 0.185 | <= 0.25 |
| Spurious edges at ren | 0 | 2 | 0 | 0 |
| Codes losing the clock at +-250 mV | 0 | 0 | 0 | 0 |
| Supply current (mA) | 1.87 | 1.84 | 1.76 | |

The two spurious edges at ss_hot are at code 63, where the line absorbs the first preamble edge after a park.

### rx_demux (`rx_demux_tb`)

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

lovpod_ctrl runs at 100 MHz (clk), with ck200 from the same source and rclk from rx_demux. After reset and a start command it runs the ZQ search, then five training steps (strobe, Vref, framing, re-centring and write Vref), each with a time-out. The logic bench (`signoff sim signoff/lovpod.toml logic --corner tt`) runs it in Icarus under cocotb around the model on the committed tt parameter set and on that set scaled slow and fast.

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
| write_vref[11:0], read_pattern | out | DRAM bench write Vrefs (high 3:0, middle 7:4, low 11:8) and training pattern |
| busy, trained, error | out | status |

| Address | Register | Fields (reset) |
|---|---|---|
| 0x00 | CONTROL (write pulses) | 0 start, 1 ZQ now, 2 clear, 3 write burst, 4 read burst |
| 0x01 | STATUS | 0 busy, 1 trained, 2 ZQ range, 3 no window, 4 framing, 5 overflow, 6 underflow, 7 time-out, 10:8 time-out step, 13:11 step, 14 ZQ busy, 15 last ZQ search failed, 23:16 ZQ updates |
| 0x02 | STEPS | 4:0 step enables (0x1F) |
| 0x03 | ZQ_CODES | pu 4:0, pd 12:8, replica pu 20:16, replica pd 28:24 |
| 0x04, 0x05 | VREF_LOW, VREF_HIGH | 6-bit codes in bytes, slicers 0 to 3 and 4 to 5 |
| 0x06 | TIMING | dly 5:0, framing 11:8, write Vref 27:16 |
| 0x07 | OVERRIDE | zq, vref, dly, framing, write Vref (0) |
| 0x08 to 0x0B | OVERRIDE_ZQ, OVERRIDE_VREF_LOW, OVERRIDE_VREF_HIGH, OVERRIDE_TIMING | override codes and the codes for skipped steps |
| 0x0C | RECAL_INTERVAL | cycles between ZQ recalibrations, 0 off (0) |
| 0x0D | SETTLE | ZQ 7:0 (16), Vref 15:8 (8) |
| 0x0E | BURST | words 7:0 (16), PRBS 9:8 (1, PRBS15) |
| 0x0F, 0x10 | PRBS_ERRORS, PRBS_WORDS | for the last read burst |
| 0x11 | TRAIN_CYCLES | cycles from start to the end of training |

The ZQ settle count must be at least 16 cycles, because the comparator's divider tap needs about 80 ns to recover from each decision.
