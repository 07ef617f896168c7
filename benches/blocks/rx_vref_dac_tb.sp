rx_vref_dac transient

* SUPPLIES
* The enabled DACs and the one held off each have their own VDDQ source.
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}
vsupply_on vddq_on 0 {vddq}
vsupply_off vddq_off 0 {vddq}

* STATIC BITS
vhigh_level one_source 0 {vdd}
rhigh_level one_source one 500
rlow_level zero 0 500

* ENABLE
* en rises at 20 ns with 60 ps 20-80 % edges.
venable en_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable en_source en 500

* CODE STEP
* Every bit toggles between codes 31 and 32 at 20 ns, the largest carry of the ladder.
vstep step_source 0 pwl(0 0 20n 0 20.1n {vdd})
rstep step_source step 500
vstep_b step_b_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rstep_b step_b_source step_b 500

* ENABLE SETTLING
xenable_hi zero zero zero one zero one en vref_hi vddq_on 0 rx_vref_dac thr=0.9
xenable_mid zero zero zero zero zero one en vref_mid vddq 0 rx_vref_dac thr=0.7
xenable_lo zero zero zero zero zero one en vref_lo vddq 0 rx_vref_dac thr=0.5

* ONE-LSB STEP
xstep step_b step_b step_b step_b step_b step one vref_step vddq 0 rx_vref_dac thr=0.7

* OUTPUT RESISTANCE
* A 10 uA step is drawn from the output at the nominal code. The high variant has the largest unit R.
xload zero zero zero zero zero one one vref_load vddq 0 rx_vref_dac thr=0.7
iload vref_load 0 pwl(0 0 20n 0 20.1n 10u)
xload_hi zero zero zero one zero one one vref_load_hi vddq 0 rx_vref_dac thr=0.9
iload_hi vref_load_hi 0 pwl(0 0 20n 0 20.1n 10u)

* HELD OFF
xoff zero zero zero zero zero one zero vref_off vddq_off 0 rx_vref_dac thr=0.7

.control
set num_threads=1
tran 0.1n 200n 0 0.2n
let tolerance = 0.5 * 0.0075 * {vddq} / 1.8
let start = 20.05e-9

* SETTLING
foreach name hi mid lo step
  let trace = v(vref_$name)
  let error_$name = abs(trace - trace[length(trace) - 1])
  meas tran last_$name when error_$name=tolerance fall=LAST
  let settle_$name = 1e9 * (last_$name - start)
end
let en_settle = max(max(settle_hi, settle_mid), settle_lo)
echo "rx_vref_dac_en_settle_ns_hi = $&settle_hi"
echo "rx_vref_dac_en_settle_ns_mid = $&settle_mid"
echo "rx_vref_dac_en_settle_ns_lo = $&settle_lo"
echo "rx_vref_dac_en_settle_ns = $&en_settle"
echo "rx_vref_dac_lsb_settle_ns = $&settle_step"

* OUTPUT RESISTANCE
meas tran before_load find v(vref_load) at=19n
meas tran after_load find v(vref_load) at=199n
meas tran before_load_hi find v(vref_load_hi) at=19n
meas tran after_load_hi find v(vref_load_hi) at=199n
let rout_mid = (before_load - after_load) / 10e-6
let rout_hi = (before_load_hi - after_load_hi) / 10e-6
let rout = max(rout_mid, rout_hi)
echo "rx_vref_dac_rout_ohm_mid = $&rout_mid"
echo "rx_vref_dac_rout_ohm_hi = $&rout_hi"
echo "rx_vref_dac_rout_ohm = $&rout"

* SUPPLY CURRENT
meas tran on_current find i(vsupply_on) at=199n
meas tran off_current find i(vsupply_off) at=199n
let on_ua = -1e6 * on_current
let off_ua = abs(1e6 * off_current)
echo "rx_vref_dac_on_ua = $&on_ua"
echo "rx_vref_dac_off_ua = $&off_ua"
.endc

.end
