rx_vref_dac DC transfer

* SUPPLIES
* Each DAC has its own VDDQ source so that its divider current can be read alone.
vsupply vdd 0 {vdd}
vsupply_high vddq_high 0 {vddq}
vsupply_middle vddq_middle 0 {vddq}
vsupply_low vddq_low 0 {vddq}

* CODES AND ENABLE
* The swept count is split into static bit levels, one code per sweep point.
vcount count 0 0
bcode0 code0_source 0 v = {vdd} * (floor(v(count) / 1 + 0.5 / 1) - 2 * floor(v(count) / 2 + 0.5 / 2))
bcode1 code1_source 0 v = {vdd} * (floor(v(count) / 2 + 0.5 / 2) - 2 * floor(v(count) / 4 + 0.5 / 4))
bcode2 code2_source 0 v = {vdd} * (floor(v(count) / 4 + 0.5 / 4) - 2 * floor(v(count) / 8 + 0.5 / 8))
bcode3 code3_source 0 v = {vdd} * (floor(v(count) / 8 + 0.5 / 8) - 2 * floor(v(count) / 16 + 0.5 / 16))
bcode4 code4_source 0 v = {vdd} * (floor(v(count) / 16 + 0.5 / 16) - 2 * floor(v(count) / 32 + 0.5 / 32))
bcode5 code5_source 0 v = {vdd} * (floor(v(count) / 32 + 0.5 / 32) - 2 * floor(v(count) / 64 + 0.5 / 64))
rcode0 code0_source code0 500
rcode1 code1_source code1 500
rcode2 code2_source code2 500
rcode3 code3_source code3 500
rcode4 code4_source code4 500
rcode5 code5_source code5 500
venable en_source 0 {vdd}
renable en_source en 500

* ONE DAC PER THRESHOLD
xhigh code0 code1 code2 code3 code4 code5 en vref_hi vddq_high 0 rx_vref_dac thr=0.9
xmiddle code0 code1 code2 code3 code4 code5 en vref_mid vddq_middle 0 rx_vref_dac thr=0.7
xlow code0 code1 code2 code3 code4 code5 en vref_lo vddq_low 0 rx_vref_dac thr=0.5

.control
set num_threads=1
dc vcount 0 63 1
let hi = v(vref_hi)
let mid = v(vref_mid)
let lo = v(vref_lo)
let supply_hi = -i(vsupply_high)
let supply_mid = -i(vsupply_middle)
let supply_lo = -i(vsupply_low)

* STEP STATISTICS
foreach name hi mid lo
  let curve = $name
  let steps = curve[1,63] - curve[0,62]
  let lsb_$name = (curve[63] - curve[0]) / 63
  let dnl_$name = vecmax(abs(steps / lsb_$name - 1))
  let rising_$name = vecmin(steps) gt 0
  let span = 1000 * 64 * lsb_$name
  let dnl = dnl_$name
  let current = 1e6 * vecmax(supply_$name)
  echo "dac_span_mv_$name = $&span"
  echo "dac_dnl_lsb_$name = $&dnl"
  echo "dac_supply_ua_$name = $&current"
end
let dnl_worst = max(max(dnl_hi, dnl_mid), dnl_lo)
let monotonic = rising_hi * rising_mid * rising_lo
let divider = 1e6 * max(max(vecmax(supply_hi), vecmax(supply_mid)), vecmax(supply_lo))
echo "dac_dnl_max_lsb = $&dnl_worst"
echo "dac_monotonic = $&monotonic"
echo "dac_divider_ua = $&divider"

* NOMINAL CODES
let nominal_hi = hi[40]
let nominal_mid = mid[32]
let nominal_lo = lo[32]
echo "dac_vref_nominal_hi = $&nominal_hi"
echo "dac_vref_nominal_mid = $&nominal_mid"
echo "dac_vref_nominal_lo = $&nominal_lo"
.endc

.end
