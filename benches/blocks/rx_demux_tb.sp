rx_demux block testbench

.param arrival=0.15n

* SUPPLIES
Vvdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* CLOCKS AND ENABLE
* ren rises at 2.6 ns while both clocks are low, ckr first crosses half at 3.0 ns and every 1.25 ns after,
* ckf half a cycle later. Sixteen strobe cycles carry the checked decisions and the eight after them are
* the postamble, with ren high until 32.7 ns. The last two MTA groups of the burst land in the fourth word.
Vckr ckr_source 0 pulse(0 {vdd} 2.95n 100p 100p 600p 1.25n)
Vckf ckf_source 0 pulse(0 {vdd} 3.575n 100p 100p 600p 1.25n)
Rckr ckr_source ckr 50
Rckf ckf_source ckf 50
Vren ren_source 0 pwl(0 0 2.55n 0 2.65n {vdd} 32.65n {vdd} 32.75n 0)
Rren ren_source ren 500

* SLICER OUTPUTS
* Each q settles a fixed arrival time after its own clock edge, swept below.
Vq0 q0_source 0 pwl(
+ 0 {vdd*0} 2.95n {vdd*0} 3.05n {vdd*1} 4.2n {vdd*1} 4.3n {vdd*0} 5.45n {vdd*0} 5.55n {vdd*1} 6.7n {vdd*1}
+ 6.8n {vdd*0} 10.45n {vdd*0} 10.55n {vdd*1} 11.7n {vdd*1} 11.8n {vdd*0} 16.7n {vdd*0} 16.8n {vdd*1} 19.2n {vdd*1}
+ 19.3n {vdd*0} 22.95n {vdd*0} 23.05n {vdd*1} 24.2n {vdd*1} 24.3n {vdd*0} 29.2n {vdd*0} 29.3n {vdd*1} 30.45n {vdd*1}
+ 30.55n {vdd*0} ) td={arrival}
Rq0 q0_source q0 500
Vq1 q1_source 0 pwl(
+ 0 {vdd*0} 5.45n {vdd*0} 5.55n {vdd*1} 7.95n {vdd*1} 8.05n {vdd*0} 10.45n {vdd*0} 10.55n {vdd*1} 11.7n {vdd*1}
+ 11.8n {vdd*0} 15.45n {vdd*0} 15.55n {vdd*1} 16.7n {vdd*1} 16.8n {vdd*0} 21.7n {vdd*0} 21.8n {vdd*1} 30.45n {vdd*1}
+ 30.55n {vdd*0} ) td={arrival}
Rq1 q1_source q1 500
Vq2 q2_source 0 pwl(
+ 0 {vdd*1} 2.95n {vdd*1} 3.05n {vdd*0} 5.45n {vdd*0} 5.55n {vdd*1} 11.7n {vdd*1} 11.8n {vdd*0} 14.2n {vdd*0}
+ 14.3n {vdd*1} 15.45n {vdd*1} 15.55n {vdd*0} 16.7n {vdd*0} 16.8n {vdd*1} 17.95n {vdd*1} 18.05n {vdd*0} 19.2n {vdd*0}
+ 19.3n {vdd*1} 21.7n {vdd*1} 21.8n {vdd*0} 24.2n {vdd*0} 24.3n {vdd*1} 30.45n {vdd*1} 30.55n {vdd*0} ) td={arrival}
Rq2 q2_source q2 500
Vq3 q3_source 0 pwl(
+ 0 {vdd*0} 3.575n {vdd*0} 3.675n {vdd*1} 6.075n {vdd*1} 6.175n {vdd*0} 8.575n {vdd*0} 8.675n {vdd*1} 14.825n {vdd*1}
+ 14.925n {vdd*0} 16.075n {vdd*0} 16.175n {vdd*1} 18.575n {vdd*1} 18.675n {vdd*0} 21.075n {vdd*0} 21.175n {vdd*1} 22.325n {vdd*1}
+ 22.425n {vdd*0} 24.825n {vdd*0} 24.925n {vdd*1} 26.075n {vdd*1} 26.175n {vdd*0} 28.575n {vdd*0} 28.675n {vdd*1} 32.325n {vdd*1}
+ 32.425n {vdd*0} ) td={arrival}
Rq3 q3_source q3 500
Vq4 q4_source 0 pwl(
+ 0 {vdd*0} 4.825n {vdd*0} 4.925n {vdd*1} 8.575n {vdd*1} 8.675n {vdd*0} 9.825n {vdd*0} 9.925n {vdd*1} 16.075n {vdd*1}
+ 16.175n {vdd*0} 26.075n {vdd*0} 26.175n {vdd*1} 27.325n {vdd*1} 27.425n {vdd*0} 28.575n {vdd*0} 28.675n {vdd*1} 31.075n {vdd*1}
+ 31.175n {vdd*0} ) td={arrival}
Rq4 q4_source q4 500
Vq5 q5_source 0 pwl(
+ 0 {vdd*0} 3.575n {vdd*0} 3.675n {vdd*1} 7.325n {vdd*1} 7.425n {vdd*0} 9.825n {vdd*0} 9.925n {vdd*1} 16.075n {vdd*1}
+ 16.175n {vdd*0} 17.325n {vdd*0} 17.425n {vdd*1} 19.825n {vdd*1} 19.925n {vdd*0} 24.825n {vdd*0} 24.925n {vdd*1} 26.075n {vdd*1}
+ 26.175n {vdd*0} 28.575n {vdd*0} 28.675n {vdd*1} 29.825n {vdd*1} 29.925n {vdd*0} ) td={arrival}
Rq5 q5_source q5 500

* DEVICE UNDER TEST
Xdemux q0 q1 q2 q3 q4 q5 ckr ckf ren rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 rdata16 rdata17 rdata18 rdata19 rdata20 rdata21 rdata22 rdata23 rclk vdd 0 rx_demux

* rx_fifo inputs and wire
Crdata0 rdata0 0 10f
Crdata1 rdata1 0 10f
Crdata2 rdata2 0 10f
Crdata3 rdata3 0 10f
Crdata4 rdata4 0 10f
Crdata5 rdata5 0 10f
Crdata6 rdata6 0 10f
Crdata7 rdata7 0 10f
Crdata8 rdata8 0 10f
Crdata9 rdata9 0 10f
Crdata10 rdata10 0 10f
Crdata11 rdata11 0 10f
Crdata12 rdata12 0 10f
Crdata13 rdata13 0 10f
Crdata14 rdata14 0 10f
Crdata15 rdata15 0 10f
Crdata16 rdata16 0 10f
Crdata17 rdata17 0 10f
Crdata18 rdata18 0 10f
Crdata19 rdata19 0 10f
Crdata20 rdata20 0 10f
Crdata21 rdata21 0 10f
Crdata22 rdata22 0 10f
Crdata23 rdata23 0 10f
Crclk rclk 0 20f

.control
set num_threads=1
setplot const
compose arrivals values 0.15e-9 0.6e-9 1.0e-9 1.1e-9 1.2e-9
let word_errors = vector(5)*0
let failures = 0
let checked = 0
let first_rclk = 0
let index_arrival = 0

* ARRIVAL SWEEP
foreach value 0.15n 0.6n 1.0n 1.1n 1.2n
  alterparam arrival=$value
  reset
  tran 10p 34n
  compose expected values 1 0 1 0 0 0 1 1 0 0 1 1 1 1 0 0 0 1 1 1 1 1 1 0 0 0 1 0 0 0 1 0 1 1 1 0 1 1 1 1 0 1 1 1 0 1 1 1 0 0 0 1 0 0 1 0 0 1 0 1 1 0 1 1 1 1 0 0 1 1 0 1 1 0 0 0 0 0 0 1 0 1 1 0 0 0 1 0 0 0 0 0 1 0 0 0
  let errors = 0

  * words after the first rclk fall hold ckr edges 4m-4 to 4m-1 and the ckf edges after them
  foreach word 1 2 3 4
    let fall = $word + 1
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
      let level = -1
      meas tran level find v(rdata$bit) when v(rclk)=v(half) fall=$&fall
      let index = ($word - 1)*24 + $bit
      let got = level gt v(half)[0]
      let errors = errors + (got ne expected[index])*(level gt -0.5)
      let const.failures = const.failures + (level lt -0.5)
      let const.checked = const.checked + (const.arrivals[const.index_arrival] le 1.0e-9)
    end
  end
  let const.word_errors[const.index_arrival] = errors
  let rclk_rise = -1
  meas tran rclk_rise when v(rclk)=v(half) rise=1
  let const.failures = const.failures + (rclk_rise lt 0)
  let const.first_rclk = (rclk_rise - 3.0e-9)*1e12
  echo "arrival $value errors $&errors"
  let const.index_arrival = const.index_arrival + 1
  destroy
end

* FIGURES
* errors count the arrivals up to 1 ns, the later ones only find the limit
setplot const
let errors = word_errors[0] + word_errors[1] + word_errors[2]
let latest = 0
let k = 0
let clean = 1
while k < 5
  let clean = clean*(word_errors[k] eq 0)
  let latest = latest + clean*(arrivals[k] - latest)
  let k = k + 1
end
let latest_ps = latest*1e12
echo "rx_demux_errors = $&errors"
echo "rx_demux_bits_checked = $&checked"
echo "rx_demux_latest_arrival_ps = $&latest_ps"
echo "rx_demux_rclk_delay_ps = $&first_rclk"
echo "rx_demux_failed_measures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
