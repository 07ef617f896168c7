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
| tx_driver | `circuits/tx_driver.sp` | three 120 ohm push-pull segments, poly legs with 1-2-4-8-16 trims, ODT on segments 0 and 1 |
| pad_esd | `circuits/pad_esd.sp` | kit ESD diodes, pad metal, 50 ohm CDM resistor, 250 fF at the pad |
| rx_slicer | `circuits/rx_slicer.sp` | StrongARM latch with NAND output latch, lvt input pair |
| rx_slicer_bank | `circuits/rx_slicer_bank.sp` | six slicers, high/middle/low on ckr and on ckf |
| rx_vref_dac | `circuits/rx_vref_dac.sp` | 6-bit res_high_po R-2R between taps of its own divider, 2 pF MIM, enable |
| rx_strobe | `circuits/rx_strobe.sp` | differential receivers, 6-bit delay trim, ren gating |
| rx_demux | `circuits/rx_demux.sp` | 1:4 per slicer, rclk = ckr / 4 restarted by ren |
| lovpod_slice | `circuits/lovpod_slice.sp` | wires the blocks; included by the benches |

## Results

All figures are from transistor-level schematic simulation in ngspice (no layout is extracted yet), from `signoff sim signoff/lovpod.toml lane --corner CORNER` on the committed design. Each lane run writes 32 lead-in and 256 counted symbols of MTA-coded PRBS15 to the DRAM bench and reads back what the DRAM sampled, so one run compares 896 data bits (448 each way). A run this short proves no low error rate. The write transient holds the serialisers, drivers, pads and receivers, and the read transient the drivers (as ODT), pads, receivers and demultiplexer. Each leaves out the block that is idle in its direction, because the whole slice in both runs would not fit the bench's 45 minutes. Even so, a corner takes 40 to 45 minutes when three run at once, so `signoff/lovpod.toml` sets `patience = 2`, which doubles the time-outs.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Bit errors, write + read (896 bits) | 0 + 0 | 101 + 0 | 0 + 77 | 0 |
| Inner read-eye height at the slicer input (mV) | 159.5 | 205.2 | 85.4 | >= 120 at ss_hot |
| Inner read-eye width (UI) | 0.672 | 0.669 | 0.620 | >= 0.45 at ss_hot (stretch) |
| Write energy, far-end termination and strobe pair included (pJ/bit) | 18.90 | | | <= 22 at tt |
| Run time of the lane, one ngspice thread, wall clock (minutes) | 35.0 | 31.7 | 39.4 | |

The ss_hot and ff_cold runs use the tt stand-in codes (ZQ 13/13, Vref 40/32/32, strobe delay 32, write Vref 8), because the training logic is not built yet. With them the DRAM samples 32 of 256 write symbols wrong at ss_hot, and the read misses 25 symbols at ff_cold, where the slicer thresholds sit off the shifted read levels. That row stays on `signoff/pending` until the logic trains the codes at each corner.

Write energy at tt, split by block (pJ per data bit): far-end termination 12.40, DQ driver 3.61, strobe pair (drivers and serialisers) 2.56, clock and data inputs (charged as CMOS buffers would drive them) 0.19, DQ serialisers 0.14. The receiver, idle while writing, adds 0.37 outside the figure. Block figures are in `doc/datasheet.md`, design failures met on the way in `doc/failures.rst`, and the review findings with the run that covers each in `doc/design_review.rst`.

![read eye at tt](doc/plots/read_eye_tt.png)
![channel loss](doc/plots/channel_loss.png)


## Running it

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Python packages are installed into `.venv` by the Makefile from `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest).

```
make lane     # the lane at tt: MTA-coded PRBS written to the DRAM bench and read back
make test     # the tests of every measurement, the channel, the DRAM bench and the logic
```

Other targets: `make plots` (the channel-loss plot, and the read-eye plot of the last `make lane`), `make rtl` (MTA table check and logic build), `make channel` (channel fit and its checks), `make blocks` (every block testbench at tt), `make lane-corners`, `make signoff` (the whole sign-off, as CI runs it). CI runs `.ci/run`, which builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

Only a run whose last line is SIGNOFF PASS is signed off. Everything not met yet, with its reason, is listed in `signoff/pending`.
