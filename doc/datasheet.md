# lovpod datasheet

lovpod is a PAM4 pseudo-open-drain DQ slice at 1.6 GBd with a forwarded 800 MHz strobe, MTA-coded to 2.8 Gb/s of data. Every figure below comes from a transistor-level schematic simulation in ngspice on the SKY130 models, and names the bench and corner that produced it. No layout is extracted yet. There are no model estimates yet, because the statistical model is not built.

## Corners

| Corner | Process | VDD | VDDQ | Junction | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 1.71 V | 105 C | high |
| ff_cold | ff | 1.89 V | 1.89 V | -40 C | low |

## Lane

From `signoff sim signoff/lovpod.toml lane --corner CORNER`, schematic. Each run writes 32 lead-in and 256 counted symbols of MTA-coded PRBS15 and reads back what the DRAM bench sampled: 896 data bits compared, 448 each way.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Write bit errors (448 bits) | 0 | 101 | 0 | 0 |
| Read bit errors (448 bits) | 0 | 0 | 77 | 0 |
| Read eye, high / middle / low opening (mV) | 205.1 / 159.5 / 192.6 | 245.1 / 205.2 / 271.9 | 139.3 / 85.4 / 127.3 | inner >= 120 at ss_hot |
| Read eye width, smallest (UI) | 0.672 | 0.669 | 0.620 | >= 0.45 at ss_hot (stretch) |
| Write energy (pJ per data bit) | 18.90 | | | <= 22 at tt |
| Run time, one ngspice thread, wall clock (minutes) | 35.0 | 31.7 | 39.4 | |

The ss_hot and ff_cold runs use the tt stand-in codes below. The write energy is judged at tt only.

## Lane stand-in codes

The lane runs on fixed codes until the training logic sets them on the model. They are chosen at tt and kept at the other corners.

| Code | Value | Chosen from |
|---|---|---|
| zq_pu, zq_pd | 13, 13 | `tx_driver_dc` at tt: leg nearest 120 ohm at VDDQ/2 |
| Vref DACs 0 to 5 | 40, 32, 32, 40, 32, 32 | nominal-threshold codes (0.9, 0.7, 0.5 x VDDQ) |
| strobe delay | 32 | delay sweep of `rx_strobe` at tt: 628 ps from pad to ckr, nearest one UI |
| DRAM write Vref | 8, 8, 8 | nominal 0.9, 0.7, 0.5 x VDDQ |

## Blocks

Figures from the block testbenches in `benches/blocks`, each run with `signoff sim signoff/lovpod.toml BENCH --corner CORNER` at the three corners (`make blocks` runs them all at tt). No row or goal judges these figures yet, so `signoff run` and CI do not run them. Limits are the plan's block budgets.

### tx_mux8 (`tx_mux8_tb`, 184 bits)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| ck800 to q, worst edge (ps) | 107 | 141 | 82 | <= 150 at ss |
| Duty-cycle distortion (ps) | 7.1 | 7.5 | 10.9 | <= 15 |
| Latency, capturing ck200 edge to centre of d0 (ps) | 2295 | 2329 | 2269 | |
| VDD current on PRBS7 (uA) | 93 | 92 | 95 | |

### tx_driver (`tx_driver_dc`, `tx_driver_tb`; pad into 60 ohm to VDDQ and 250 fF)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| zq_pu / zq_pd nearest 120 ohm a leg | 13 / 13 | 29 / 30 | 2 / 1 | 0 to 31 |
| Same at -40 C | 10 / 9 | 21 / 19 | 2 / 1 | 0 to 31 |
| Same at 105 C | 18 / 18 | 29 / 30 | 9 / 10 | 0 to 31 |
| Pull-up / pull-down / ODT at VDDQ/2 (ohm) | 40.3 / 40.1 / 60.4 | 40.0 / 39.9 / 60.1 | 40.1 / 40.2 / 60.1 | 36 to 44, 54 to 66 |
| Largest trim step (% of leg conductance) | 2.10 | 2.12 | 2.16 | <= 2.2 |
| Levels L0 to L3 (V) | 1.800 / 1.443 / 1.083 / 0.721 | 1.710 / 1.371 / 1.027 / 0.683 | 1.890 / 1.514 / 1.137 / 0.759 | |
| Pad edge L0 to L3, fall / rise, 20-80 % (ps) | 91 / 75 | 128 / 95 | 71 / 58 | |
| t to pad delay skew, one segment / L0 to L3 (ps) | 2 / 16 | 29 / 2 | 15 / 20 | |

The driver and ODT rows of the specification need the ZQ loop and are not judged yet. The resistances above are at the code the DC bench picks by sweeping, not at a code that the logic found.

### pad_esd (`pad_esd_tb`)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Pad capacitance at VDDQ/2, 100 MHz (fF) | 250 | 261 | 239 | 250 at tt |
| CDM resistor (ohm) | 51 | 63 | 42 | |
| Clamp voltage at 10 mA above VDDQ (V) | 0.93 | 0.75 | 1.07 | |
| Clamp voltage at 10 mA below VSS (V) | 0.85 | 0.74 | 0.92 | |

### rx_slicer and rx_slicer_bank (`rx_slicer_tb`: 65 decisions of +-10 mV at each common mode; `rx_slicer_bank_tb`: 111 decisions on the four levels at 1.6 GBd)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Clock to q at 0.74 / 1.26 / 1.89 V (ps) | 566 / 336 / 364 | 723 / 447 / 497 | 446 / 259 / 272 | <= 350 at ss |
| Kickback on Vref after 2 pF, worst (mV) | 2.4 | 2.3 | 2.4 | <= 3 |
| Systematic offset, worst (mV) | 0.34 | 0.96 | 0.85 | |
| Decision errors, slicer / bank | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Clock input load per slicer (fF) | 7.3 | 7.3 | 7.3 | |

The offset sigma is a Pelgrom estimate of 6.5 to 7.5 mV against 8 mV. No mismatch run has been made.

### rx_vref_dac (`rx_vref_dac_dc`, `rx_vref_dac_tb`)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| DNL, worst of the three variants (LSB) | 0.28 | 0.29 | 0.27 | <= 0.5 |
| Monotonic | yes | yes | yes | yes |
| Span, middle variant (mV) | 473 | 446 | 503 | 480 at 1.8 V |
| Settling from en, worst (ns) | 41 | 54 | 31 | <= 60 |
| One-LSB settling (ns) | 13.9 | 16.1 | 11.4 | < 30 |
| Output resistance, worst (ohm) | 4004 | 4703 | 3365 | <= 5000 |
| Supply current of the 0.9 variant, enabled (mA) | 6.7 | 5.3 | 8.5 | |
| Supply current, disabled (nA) | 5 | 70 | 10 | |

The dividers are stiff so that the ladder's code-dependent current cannot move the taps. The six DACs draw about 35 mA at tt while reading, and nothing while writing.

### rx_strobe (`rx_strobe_tb`, twelve codes from 0 to 63)

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Pad to ckr, code 0 (ps) | 411 | 534 | 317 | <= 437 at ss_hot |
| Pad to ckr, code 63 (ps) | 829 | 872 | 688 | >= 844 at ff_cold |
| Largest step between adjacent codes (ps) | 13.4 | 27.0 | 12.0 | <= 20 at ss |
| Duty error ckr to ckf (ps) | 0.3 | 1.3 | 0.1 | <= 20 |
| Spurious edges at ren | 0 | 2 | 0 | 0 |
| Codes at which the +-250 mV strobe loses its clock | 0 | 3 | 0 | 0 |

The trim is not monotonic: code 16 is about 90 ps shorter than code 15 at every corner. The range, the monotonicity and the small-swing losses at ss_hot are open and listed on `signoff/pending`.

### rx_demux (`rx_demux_tb`, 96 bits)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bit errors | 0 | 0 | 0 |
| First ckr edge to rclk (ps) | 359 | 448 | 292 |
