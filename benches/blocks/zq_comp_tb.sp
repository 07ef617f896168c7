zq_comp offset, memory and clock to q at VDDQ/2

.param vcm={vddq/2} span=0.016 cycles=160 period=100n high=5n

* SUPPLY
vsupply vdd 0 {vdd}

* INPUT FEEDS
* inp sees the select switch and the replica node, inn the divider, each with its 2 pF filter.
* The clock is high for 5 ns once every 100 ns, as the loop fires it once per settled code,
* because the tap needs about 80 ns to recover from each decision's kick.
.subckt comp_fixture clk level q vdd
vclock clock_src 0 pulse(0 {vdd} 1n 100p 100p {high-100p} {period})
rclock clock_src clk 50
rsense level inp 500
csense inp 0 2p
vreference reference 0 {vcm}
rreference reference inn 8k
creference inn 0 2p
xcomp inp inn clk q vdd 0 zq_comp
cq q 0 5f $ flop input and wire to the logic
.ends comp_fixture

* OFFSET RAMP, UP THEN DOWN
* The input moves by span/cycles each clock cycle, so one decision resolves 0.1 mV. One
* comparator takes both directions, so a mismatch sample measures one device's offset.
vramp level_ramp 0 pwl(0 {vcm-span/2} 1n {vcm-span/2} {1n+cycles*period} {vcm+span/2} {1n+2*cycles*period} {vcm-span/2})
vflip level level_ramp pulse(0 0 50n 100p 100p {period-100p} {2*period})
xtest clk level q vdd comp_fixture

* CLOCK TO Q AT 1 MV
* For the second run the ramp is held at the measured threshold and the flip source moves the
* input 1 mV either side after each decision, so every decision is the opposite of the last.

.control
set num_threads=1
tran 1n 32.2u
let half = v(vdd)[0] / 2
let vcm_level = v(xtest.reference)[0]

* OFFSET
* q leaves its power-up state at the first decision, so the search for the flip starts after it.
* Each input is read 1 ns ahead of the clock edge that decided, before that edge's kick.
meas tran t_up when v(q)=half rise=1 td=150n
meas tran t_down when v(q)=half fall=1 td=16.05u
let edge_up = 1n + floor((t_up - 1n) / 100n) * 100n - 1n
let edge_down = 1n + floor((t_down - 1n) / 100n) * 100n - 1n
meas tran inp_up find v(xtest.inp) at=$&edge_up
meas tran inn_up find v(xtest.inn) at=$&edge_up
meas tran inp_down find v(xtest.inp) at=$&edge_down
meas tran inn_down find v(xtest.inn) at=$&edge_down
let vin_up = inp_up - inn_up
let vin_down = inp_down - inn_down
let offset_mv = 1000 * (vin_up + vin_down) / 2
let memory_mv = 1000 * (vin_up - vin_down)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&memory_mv"

* SUPPLY CHARGE PER DECISION
meas tran charge integ i(vsupply) from=1n to=1.601u
let energy_pj = -1e12 * charge * v(vdd)[0] / 16
echo "energy_per_decision_pj = $&energy_pj"

* CLOCK TO Q
let threshold = vcm_level + (vin_up + vin_down) / 2
alter @vramp[pwl] = [ 0 $&threshold 1 $&threshold ]
alter @vflip[pulse] = [ 1m -1m 50n 100p 100p 99.9n 200n ]
tran 100p 900n
let half = v(vdd)[0] / 2

* q is unknown before the first decision, so counting starts at 200 ns.
meas tran cq_rise1 trig v(clk) val=half rise=1 td=200n targ v(q) val=half rise=1 td=200n
meas tran cq_fall1 trig v(clk) val=half rise=2 td=200n targ v(q) val=half fall=1 td=200n
meas tran cq_rise2 trig v(clk) val=half rise=3 td=200n targ v(q) val=half rise=2 td=200n
meas tran cq_fall2 trig v(clk) val=half rise=4 td=200n targ v(q) val=half fall=2 td=200n
meas tran cq_rise3 trig v(clk) val=half rise=5 td=200n targ v(q) val=half rise=3 td=200n
meas tran cq_fall3 trig v(clk) val=half rise=6 td=200n targ v(q) val=half fall=3 td=200n
let cq_worst_ps = 1e12 * max(max(max(cq_rise1, cq_fall1), max(cq_rise2, cq_fall2)), max(cq_rise3, cq_fall3))
echo "clock_to_q_1mv_ps = $&cq_worst_ps"
.endc
.end
