pad_esd block testbench

* SUPPLY AND PAD BIAS
vvddq vddq 0 {vddq}
vpad pad 0 dc {vddq/2} ac 1
icore 0 core dc 0

* DEVICES UNDER TEST
xpad pad core vddq 0 pad_esd
xclamp clamp_pad clamp_core vddq 0 pad_esd
iclamp 0 clamp_pad dc 0
* The kit diodes carry no reverse current in ngspice, so the clamp pad needs its own DC path.
rclamp_bias clamp_pad vddq 10k

.control
set num_threads=1

* PAD CAPACITANCE
ac lin 1 100meg 100meg
let pad_cap_ff = 1e15 * abs(imag(i(vpad))) / (2 * pi * 100e6)
echo "pad_esd_cap_ff = $&pad_cap_ff"

* CDM RESISTANCE
* 1 mA is forced into the core node while the pad is held at VDDQ/2.
alter icore dc=1m
op
let cdm_resistance = (v(core) - v(pad)) / 1m
echo "pad_esd_cdm_ohm = $&cdm_resistance"
alter icore dc=0

* CLAMP VOLTAGES AT 10 MA
alter iclamp dc=10m
op
let clamp_high = v(clamp_pad) - v(vddq)
echo "pad_esd_clamp_high_v = $&clamp_high"
alter iclamp dc=-10m
op
let clamp_low = -v(clamp_pad)
echo "pad_esd_clamp_low_v = $&clamp_low"
.endc

.end
