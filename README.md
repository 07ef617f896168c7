# lovpod

lovpod is one PAM4 pseudo-open-drain DQ slice of a memory controller's DRAM port on SKY130. It carries one single-ended DQ terminated to VDDQ at 1.6 GBd, with a forwarded 800 MHz differential strobe: 3.2 Gb/s raw, or 2.8 Gb/s of data after Maximum Transition Avoidance (MTA) coding. The transmit path is three 8:1 CMOS serialisers into a three-segment driver with 5-bit ZQ trims, whose pull-up segments also form the 60 ohm ODT. The receive path is six StrongARM slicers (three thresholds on each strobe phase) with their own 6-bit Vref DACs, a strobe receiver with a 6-bit delay trim, and a 1:4 demultiplexer. Core and VDDQ are 1.8 V +-5 %, junction -40 to 105 C.

Circuits are hand-written SPICE on the kit's devices, the logic is synthesisable SystemVerilog, and the channel, DRAM end and measurements are Python.

## Block diagram

```
                 rtl/ (100 MHz core, 200 MHz gear)                    circuits/                               benches/
 PRBS ─► mta_enc ─► tx_gear ─► 3 x 8 bits ─► 3 x tx_mux8 ─► tx_driver ─► pad_esd ═ dq ═══ channel ═══╗
                                  ck800q ─► 2 x tx_mux8 ─► 2 x tx_driver ─► pad_esd ═ dqs_t/c ═ channels ═╣ dram_model
                                                                                                     ║ (write sampling,
 PRBS check ◄─ mta_dec ◄─ rdata[23:0] @ rclk ◄─ rx_demux ◄─ rx_slicer_bank ◄─ pad_esd ◄═ dq (ODT on) ═╣  read strobe with
                                                   ▲            ▲ vref[5:0] ◄─ 6 x rx_vref_dac            ║  park, preamble,
                                                   └─ ckr, ckf ◄─ rx_strobe ◄─ pad_esd ◄═ dqs_t/c ═══════╝  postamble)
```

| Block | File | Function |
|---|---|---|
| tx_mux8 | `circuits/tx_mux8.sp` | 8:1 C2MOS serialiser, d retimed on ck200, last stage on ck800/ck800_b |
| tx_driver | `circuits/tx_driver.sp` | three 120 ohm push-pull segments, res_high_po legs with 1-2-4-8-16 trims, ODT on segments 0 and 1 with the idle trims held off |
| zq_replica | `circuits/zq_replica.sp` | half-segment replicas of the pull-up and pull-down legs, divider a half step above VDDQ/2 |
| zq_comp | `circuits/zq_comp.sp` | clocked comparator for the ZQ search |
| pad_esd | `circuits/pad_esd.sp` | kit ESD diodes in narrow fingers, pad metal, 50 ohm CDM resistor, at most 250 fF at the pad |
| rx_slicer | `circuits/rx_slicer.sp` | StrongARM latch with push-pull outputs, high and middle thresholds |
| rx_slicer_low | `circuits/rx_slicer_low.sp` | the same latch on a low-Vt NMOS pair (12/0.3) with a folded PMOS pair added, low-Vt dummies and fold equaliser, low threshold |
| rx_slicer_bank | `circuits/rx_slicer_bank.sp` | six slicers, high/middle/low on ckr and on ckf, about 260 ohm in series with each high slicer's Vref |
| rx_vref_dac | `circuits/rx_vref_dac.sp` | 6-bit rail-driven R-2R scaled onto a divider tap (span 0.2825 x VDDQ), hold MIM split between VDDQ and VSS in the threshold's ratio, output held while writing |
| rx_strobe | `circuits/rx_strobe.sp` | differential delay line on a beta-multiplier bias, 6-bit trim on both outputs of six stages, ren gating |
| rx_demux | `circuits/rx_demux.sp` | 1:4 per slicer, each slicer on its own clock, rclk = ckr / 4 restarted by ren |
| lovpod_slice | `circuits/lovpod_slice.sp` | wires the blocks; included by the benches |

rx_slicer_bank is drawn in Magic from the kit's device generators by `layout/rx_slicer_bank.tcl` (`make layout`), and `signoff/rx_slicer_bank.toml` checks it. Its notes are in `layout/README.md`. It is 125.9 x 186.9 um (23,526 um2), and its extracted wiring is 100.1 fF on dq, 105.0 fF on ckr and 105.7 fF on ckf (commit eaa3c8d). The lane still runs on its schematic, with wire-load estimates of 12 fF on dq and 10 fF on each strobe phase.

One lane run was made on the extracted bank, with its layout key in `signoff/lovpod.toml` and the estimates out (commit e003ada, `signoff sim signoff/lovpod.toml lane --corner ss_hot`). It made 11 read bit errors of 448 (0 on write), with the read eye at the slicer input at 191.6 mV and 0.639 UI (extracted bank, 896 bits). Each error is an isolated symbol between two symbols two levels away, which dq leaves before the extracted slicer has resolved, so the bank is not joined until its clock to q is shortened (`signoff/pending`).

The controller (`rtl/lovpod_ctrl.sv`) holds the register block, zq_loop, rx_train with rx_compare, rx_fifo, the sequencer, the PRBS generator and checker, the MTA encoder and decoder and tx_gear.

## Results

Lane figures are from transistor-level schematic simulation in ngspice, from the whole CI run on a clean clone of commit bd35a91 (`signoff sim signoff/lovpod.toml lane --corner CORNER`, the three corners at once beside the vref samples). The lane first trains the controller RTL on the statistical model at the corner, then writes 32 prefix and 256 counted symbols of MTA-coded PRBS15 to the DRAM bench on the codes and read framing that the logic found, and reads back what the DRAM sampled, so one run compares 896 data bits (448 each way). A run this short proves no low error rate. The slicer bank is the schematic with its wire-load estimates.

| Figure (CI run of commit bd35a91) | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Bit errors, write + read (896 bits, schematic) | 0 + 0 | 0 + 0 | 0 + 0 | 0 |
| Inner read-eye height at the slicer input (mV, schematic) | 202.1 | 185.7 | 213.7 | >= 120 at ss_hot |
| Inner read-eye width (UI, schematic) | 0.638 | 0.619 | 0.657 | >= 0.45 at ss_hot (stretch) |
| Model against transistor inner read eye (%) | 4.7 | 5.6 | 4.6 | <= 20 |
| Read sampling instant, transistors against model (ps) | 5.3 | 6.9 | 4.3 | <= 10 (project row) |
| Write eye at the DRAM's sampling instants, transistors / model (mV) | 158.2 / 166.0 | 129.7 / 143.4 | 172.9 / 177.9 | |
| Write energy, far-end termination and strobe pair included (pJ/bit, schematic) | 18.49 | 16.02 | 20.63 | <= 22 at tt |
| Read energy, ODT and receiver (pJ/bit, schematic) | 21.10 | 18.99 | 23.14 | |
| Initial ZQ and training time (us, RTL on the model, model bench) | 33.75 | 31.41 | 30.63 | <= 40 |
| Read / write eye at 1e-12 at the trained codes (mV, model estimate) | 137.5 / 73.3 | 109.4 / 64.1 | 139.5 / 87.5 | |
| Worst eye at 1e-12 along the -40 to 105 C ramp, read / write (mV, model estimate, make ramp) | 86.9 / 57.4 | 78.4 / 35.2 | 87.6 / 69.0 | >= 60 (worse of the two) |
| Lane wall time, model step included (minutes) | 35.1 | 30.8 | 38.5 | |

The model estimates assume 4 mV rms noise and 6 ps rms random jitter. The ramp runs outside CI (`make ramp`, commits 8fae8dc and ab7f9ad, records in `runs/`), because it takes 18 to 31 minutes a corner. It misses 60 mV in the write direction at tt and ss_hot, where the DRAM samples the write data early and the write-Vref step can leave the middle threshold a code or two off centre (datasheet, Temperature ramp). MTA changes the inner eye by less than 4 mV on this channel (0.71 % at tt, stretch goal 10 %). Vref training with mismatch (the vref bench at tt, same CI run, schematic) leaves the six slicers' thresholds within 9.27 mV of their eye centres over the 20 fixed-seed samples (sample 4), slicer offset included, against the specification's 15 mV and the plan's 11 mV. Driver pull-up and pull-down after ZQ calibration are 39.8 to 40.3 ohm and the ODT 59.6 to 60.5 ohm at every corner and at -40 and 105 C (zq bench, schematic, same CI run). The lane at ss, 1.71 V, -40 C (`make lane-ss-cold`, commit 9a0f2ab) trained and made no error in 896 bits, with a 183.2 mV read eye.

## Running it

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Python packages are installed into `.venv` by the Makefile from `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb).

```
make lane     # the lane at tt: training on the model, then MTA-coded PRBS written to the DRAM bench and read back
make test     # the tests of every measurement, the channel, the DRAM bench and the logic
```

Other targets:
- `make plots` (the channel-loss plot, and the read-eye plot of the last `make lane`), `make rtl` (MTA table check and logic build), `make channel` (channel fit and its checks).
- `make model` and `make model-corners` (the model bench), and `make model-plot`, which draws the read margin scan (read eye against strobe delay code) beside the write margin scan (write eye against a shift of the DRAM's sampling instant) at the three corners into `doc/plots/margin_scan.png`. `make ramp RAMP_CORNER=CORNER` runs the model bench with its -40 to 105 C ramp, which the whole CI run leaves out, and records its figures in `runs/ramp_CORNER.csv`, and `make ramp-plot RAMP_CORNER=CORNER` draws that ramp (worst eye of each span between retrainings against temperature) into `doc/plots/ramp_eye_CORNER.png`.
- `make logic` (the logic bench) and `make logic-trace` (the training trace plot).
- `make lane-corners`, and `make lane-ss-cold`, the lane at ss, 1.71 V, -40 C, whose figures go to `runs/lane_ss_cold.csv`, failures too (outside CI).
- `make flow`, the controller through the OpenROAD flow on sky130hd with its own configuration `flow/lovpod_flow.toml` (outside the whole CI run, notes in `doc/flow.md`).
- `make layout` (the slicer bank's GDS from Magic) and `make layout-plot` (its plot in `doc/plots/rx_slicer_bank_layout.png`).
- `make zq` and `make zq-points` (ZQ calibration on the transistors), `make vref` (three mismatch samples of the vref bench), `make blocks`, `make vref-dac` and `make zq-blocks` (block testbenches), `make crossed` (block testbenches at crossed corners, outside CI).
- `make blocks-record` (every block testbench at the locked corners and at -40 and 105 C into `runs/blocks.csv` and `runs/blocks_temps.csv`, outside CI). The later rx_vref_dac and slicer records are in `runs/blocks_rx_vref_dac*.csv` and `runs/blocks_rx_slicer*.csv`.
- `make signoff` (the whole sign-off, as CI runs it).

CI runs `.ci/run`, which builds everything (the slicer bank's layout too), runs `make test`, then `signoff run` on each configuration in `signoff/` (the flow's is in `flow/`, so it is left out), and prints `signoff/pending`.

Only a run whose last line is SIGNOFF PASS is signed off. Everything not met yet, with its reason, is listed in `signoff/pending`.
