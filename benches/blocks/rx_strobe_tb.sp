rx_strobe block testbench

.param code=0 sweep=1 supply_step=0
.param swing_low=0.9 swing_high={vddq}
.param small_low=1.175 small_high=1.425
.param window=5n first_window=5.5n

* SUPPLIES
Vvdd vdd 0 {vdd+supply_step}
Vhalf half 0 {(vdd+supply_step)/2}

* STROBE SOURCES
* A burst runs from 0.2 to 2.2 ns with ren low, the strobe parks with dqs_t low, ren rises at 3 ns and
* the preamble starts at 5 ns. From there the strobe toggles to the end of the run.
Vfull_t full_t_source 0 pwl(
+ 0n {swing_low} 0.2n {swing_low} 0.3n {swing_high} 0.825n {swing_high} 0.925n {swing_low} 1.45n {swing_low} 1.55n {swing_high} 2.075n {swing_high}
+ 2.175n {swing_low} 4.95n {swing_low} 5.05n {swing_high} 5.575n {swing_high} 5.675n {swing_low} 6.2n {swing_low} ) r=4.95n
Vfull_c full_c_source 0 pwl(
+ 0n {swing_high} 0.2n {swing_high} 0.3n {swing_low} 0.825n {swing_low} 0.925n {swing_high} 1.45n {swing_high} 1.55n {swing_low} 2.075n {swing_low}
+ 2.175n {swing_high} 4.95n {swing_high} 5.05n {swing_low} 5.575n {swing_low} 5.675n {swing_high} 6.2n {swing_high} ) r=4.95n
Rfull_t full_t_source full_t 40
Rfull_c full_c_source full_c 40
Cfull_t full_t 0 250f
Cfull_c full_c 0 250f

* 250 mV differential at 1.3 V common mode
Vsmall_t small_t_source 0 pwl(
+ 0n {small_low} 0.2n {small_low} 0.3n {small_high} 0.825n {small_high} 0.925n {small_low} 1.45n {small_low} 1.55n {small_high} 2.075n {small_high}
+ 2.175n {small_low} 4.95n {small_low} 5.05n {small_high} 5.575n {small_high} 5.675n {small_low} 6.2n {small_low} ) r=4.95n
Vsmall_c small_c_source 0 pwl(
+ 0n {small_high} 0.2n {small_high} 0.3n {small_low} 0.825n {small_low} 0.925n {small_high} 1.45n {small_high} 1.55n {small_low} 2.075n {small_low}
+ 2.175n {small_high} 4.95n {small_high} 5.05n {small_low} 5.575n {small_low} 5.675n {small_high} 6.2n {small_high} ) r=4.95n
Rsmall_t small_t_source small_t 40
Rsmall_c small_c_source small_c 40
Csmall_t small_t 0 250f
Csmall_c small_c 0 250f

* READ ENABLE
* ren falls at 12 ns in the fixed-code runs and stays high through the sweep.
Vren_rise ren_mid 0 pwl(0 0 2.95n 0 3.05n {vdd+supply_step})
Vren_fall ren_source ren_mid pwl(0 0 11.95n 0 12.05n {-(vdd+supply_step)*(1-sweep)})
Rren ren_source ren 500

* DELAY CODE
* In the sweep the code counts up by one every window, four strobe cycles, from first_window on.
* A fixed-code run holds the code on the DC sources instead.
Vsweep0 dly0_mid 0 pulse(0 {(vdd+supply_step)*sweep} {first_window+1*window-50p} 100p 100p {1*window-100p} {2*window})
Vsweep1 dly1_mid 0 pulse(0 {(vdd+supply_step)*sweep} {first_window+2*window-50p} 100p 100p {2*window-100p} {4*window})
Vsweep2 dly2_mid 0 pulse(0 {(vdd+supply_step)*sweep} {first_window+4*window-50p} 100p 100p {4*window-100p} {8*window})
Vsweep3 dly3_mid 0 pulse(0 {(vdd+supply_step)*sweep} {first_window+8*window-50p} 100p 100p {8*window-100p} {16*window})
Vsweep4 dly4_mid 0 pulse(0 {(vdd+supply_step)*sweep} {first_window+16*window-50p} 100p 100p {16*window-100p} {32*window})
Vsweep5 dly5_mid 0 pulse(0 {(vdd+supply_step)*sweep} {first_window+32*window-50p} 100p 100p {32*window-100p} {64*window})
Vfixed0 dly0_source dly0_mid {(vdd+supply_step)*(1-sweep)*(floor(code/1)-2*floor(code/2))}
Vfixed1 dly1_source dly1_mid {(vdd+supply_step)*(1-sweep)*(floor(code/2)-2*floor(code/4))}
Vfixed2 dly2_source dly2_mid {(vdd+supply_step)*(1-sweep)*(floor(code/4)-2*floor(code/8))}
Vfixed3 dly3_source dly3_mid {(vdd+supply_step)*(1-sweep)*(floor(code/8)-2*floor(code/16))}
Vfixed4 dly4_source dly4_mid {(vdd+supply_step)*(1-sweep)*(floor(code/16)-2*floor(code/32))}
Vfixed5 dly5_source dly5_mid {(vdd+supply_step)*(1-sweep)*(floor(code/32)-2*floor(code/64))}
Rdly0 dly0_source dly0 500
Rdly1 dly1_source dly1 500
Rdly2 dly2_source dly2 500
Rdly3 dly3_source dly3 500
Rdly4 dly4_source dly4 500
Rdly5 dly5_source dly5 500

* DEVICES UNDER TEST
Xfull full_t full_c ren dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd 0 rx_strobe
Xsmall small_t small_c ren dly0 dly1 dly2 dly3 dly4 dly5 small_ckr small_ckf vdd 0 rx_strobe

* SLICER AND DEMUX CLOCK LOAD
* Each clock drives two rx_slicer, one rx_slicer_low, rx_demux's 56 flop clock gates and 15 fF of wire.
* The load is a copy of those clock gates on the rails, with the dummy channels behind their resistors,
* the rx_slicer_low clock inverter with its PMOS tail, and the demux gates widened by a fifth for the
* coupling to their own switching nodes. It takes 222 fF of charge per edge at tt and 229 fF at
* ss_hot, where the real cells took 222 to 226 fF and 228 to 233 fF in a scratch deck.
.subckt clock_load clock common vdd vss
xtail vss clock vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=37.8 ps=37.8
xreset vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.6 ps=42.6
xcancel_delay_a clock cancel_a vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xcancel_delay_b clock cancel_b vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xcancel_delay_c clock cancel_c vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xdummy_a cancel_a common cancel_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdummy_b cancel_b common cancel_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdummy_c cancel_c common cancel_c vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
xinverter_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinverter_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xtail_low vdd clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.4 as=10.4 pd=72.6 ps=72.6
xequalise vss clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_gates vdd clock vdd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.2 ps=33.2
xdemux_n vss clock vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=0.15 ad=8.28 as=8.28 pd=57.7 ps=57.7
xdemux_p vdd clock vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.28 as=8.28 pd=57.7 ps=57.7
cwire clock vss 15f
.ends clock_load

Vload vdd_load 0 {vdd+supply_step}
Vcommon common 0 1.26
Xload_ckr ckr common vdd_load 0 clock_load
Xload_ckf ckf common vdd_load 0 clock_load
Xload_small_ckr small_ckr common vdd_load 0 clock_load
Xload_small_ckf small_ckf common vdd_load 0 clock_load

.control
set num_threads=1
setplot const
let failures = 0
let spurious = 0
let low_delay = 0
let high_delay = 0
let delay = vector(64)*0
let duty = vector(64)*0
let high = vector(64)*0
let lost = vector(64)*0
let small_delay = vector(64)*0
let sensitivity = vector(3)*0
let supply_ma = 0

* SWEEP OVER EVERY CODE
* The edges measured in a window leave the strobe pads 2 ns after the code changed and are out of
* the block before the next change.
alterparam sweep=1
reset
tran 10p 326n

let i = 0
while i < 64
  let start = 5.5e-9 + i*5e-9 + 1.9e-9

  let cross_rise = -1
  let cross_fall = -1
  let ckr_rise = -1
  let ckr_fall = -1
  let ckf_rise = -1
  let ckf_fall = -1
  meas tran cross_rise when v(full_t)=v(full_c) rise=1 td=$&start
  meas tran cross_fall when v(full_t)=v(full_c) fall=1 td=$&cross_rise
  meas tran ckr_rise when v(ckr)=v(half) rise=1 td=$&cross_rise
  meas tran ckr_fall when v(ckr)=v(half) fall=1 td=$&ckr_rise
  meas tran ckf_rise when v(ckf)=v(half) rise=1 td=$&cross_fall
  meas tran ckf_fall when v(ckf)=v(half) fall=1 td=$&ckf_rise
  let ok = (cross_rise gt 0)*(cross_fall gt 0)*(ckr_rise gt 0)*(ckr_fall gt 0)*(ckf_rise gt 0)*(ckf_fall gt 0)
  let const.failures = const.failures + 1 - ok

  let small_cross_rise = -1
  let small_cross_fall = -1
  let small_ckr_rise = -1
  let small_ckr_fall = -1
  let small_ckf_rise = -1
  let small_ckf_fall = -1
  meas tran small_cross_rise when v(small_t)=v(small_c) rise=1 td=$&start
  meas tran small_cross_fall when v(small_t)=v(small_c) fall=1 td=$&small_cross_rise
  meas tran small_ckr_rise when v(small_ckr)=v(half) rise=1 td=$&small_cross_rise
  meas tran small_ckr_fall when v(small_ckr)=v(half) fall=1 td=$&small_ckr_rise
  meas tran small_ckf_rise when v(small_ckf)=v(half) rise=1 td=$&small_cross_fall
  meas tran small_ckf_fall when v(small_ckf)=v(half) fall=1 td=$&small_ckf_rise

  * a clock is lost when an edge is missing or lands outside its own strobe cycle
  let small_ok = (small_cross_rise gt 0)*(small_cross_fall gt 0)*(small_ckr_rise gt 0)*(small_ckr_fall gt 0)*(small_ckf_rise gt 0)*(small_ckf_fall gt 0)
  let small_r = small_ckr_rise - small_cross_rise
  let small_f = small_ckf_rise - small_cross_fall
  let small_high_r = small_ckr_fall - small_ckr_rise
  let small_high_f = small_ckf_fall - small_ckf_rise
  let small_ok = small_ok*(small_r lt 1.25e-9)*(small_f lt 1.25e-9)*(small_high_r gt 0.1e-9)*(small_high_f gt 0.1e-9)

  let delay_r = ckr_rise - cross_rise
  let delay_f = ckf_rise - cross_fall
  let high_r = ckr_fall - ckr_rise
  let high_f = ckf_fall - ckf_rise
  let error_full = abs(delay_f - delay_r)
  let error_small = abs(small_f - small_r)*small_ok
  let high_small = small_ok*min(small_high_r, small_high_f) + (1 - small_ok)*1

  let const.delay[i] = delay_r*1e12
  let const.duty[i] = max(error_full, error_small)*1e12
  let const.high[i] = min(min(high_r, high_f), high_small)*1e12
  let const.lost[i] = 1 - small_ok
  let const.small_delay[i] = small_r*1e12
  echo "code $&i delay_r $&delay_r delay_f $&delay_f high_r $&high_r high_f $&high_f small_r $&small_r small_ok $&small_ok"
  let i = i + 1
end
destroy

* FIXED CODES
* Each code runs at nominal VDD and 30 mV either side: the ren start on a parked strobe, the hold
* after ren falls and the delay of a steady edge.
alterparam sweep=0
foreach code 0 32 63
  foreach step -0.03 0.03 0
    alterparam code=$code
    alterparam supply_step=$step
    reset
    tran 10p 15n

    * steady edge, fifth after the preamble starts
    let cross_rise = -1
    let ckr_rise = -1
    meas tran cross_rise when v(full_t)=v(full_c) rise=5 td=4.5n
    meas tran ckr_rise when v(ckr)=v(half) rise=1 td=$&cross_rise
    let ok = (cross_rise gt 0)*(ckr_rise gt 0)
    let const.failures = const.failures + 1 - ok
    let steady = ckr_rise - cross_rise

    if $step < 0
      let const.low_delay = steady
    end
    if $step > 0
      let const.high_delay = steady
    end
    if $step = 0

      * nothing above half before the preamble, the first edge is ckr and comes one delay after the first crossing
      let first_cross = -1
      let first_ckr = -1
      let first_ckf = -1
      meas tran first_cross when v(full_t)=v(full_c) rise=1 td=4.5n
      meas tran first_ckr when v(ckr)=v(half) rise=1 td=2.5n
      meas tran first_ckf when v(ckf)=v(half) rise=1 td=2.5n
      meas tran early_ckr max v(ckr) from=0 to=5.2n
      meas tran early_ckf max v(ckf) from=0 to=5.2n
      meas tran early_small_ckr max v(small_ckr) from=0 to=5.2n
      meas tran early_small_ckf max v(small_ckf) from=0 to=5.2n
      meas tran after_ckr max v(ckr) from=13.5n to=15n
      meas tran after_ckf max v(ckf) from=13.5n to=15n
      meas tran after_small_ckr max v(small_ckr) from=13.5n to=15n
      meas tran after_small_ckf max v(small_ckf) from=13.5n to=15n
      let ok = (first_cross gt 0)*(first_ckr gt 0)*(first_ckf gt 0)
      let const.failures = const.failures + 1 - ok
      let level = v(half)[0]
      let early = (early_ckr gt level) + (early_ckf gt level) + (early_small_ckr gt level) + (early_small_ckf gt level)
      let after = (after_ckr gt level) + (after_ckf gt level) + (after_small_ckr gt level) + (after_small_ckf gt level)
      let missed = abs(first_ckr - first_cross - steady) gt 300e-12
      let ckf_first = first_ckf lt first_ckr
      let const.spurious = const.spurious + early + after + missed + ckf_first
      meas tran supply avg i(Vvdd) from=6n to=11n
      let const.supply_ma = max(const.supply_ma, -supply*1e3/2)
      let slope = (const.high_delay - const.low_delay)/60
      echo "code $code steady $&steady early $&early after $&after missed $&missed ckf_first $&ckf_first ps_per_mv $&slope"
      let index = floor($code/32 + 0.1)
      let const.sensitivity[index] = slope*1e12
    end
    destroy
  end
end

* FIGURES
setplot const
let steps = vector(63)*0
let k = 0
while k < 63
  let steps[k] = delay[k+1] - delay[k]
  let k = k + 1
end
let inversions = mean(steps lt 0)*length(steps)
let delay0 = delay[0]
let delay63 = delay[63]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let duty_max = vecmax(duty)
let high_min = vecmin(high)
let lost_total = mean(lost)*length(lost)
let sensitivity_max = vecmax(abs(sensitivity))
let small0 = small_delay[0]
echo "rx_strobe_delay_code0_ps = $&delay0"
echo "rx_strobe_delay_code63_ps = $&delay63"
echo "rx_strobe_step_max_ps = $&step_max"
echo "rx_strobe_step_min_ps = $&step_min"
echo "rx_strobe_inversions = $&inversions"
echo "rx_strobe_duty_error_ps = $&duty_max"
echo "rx_strobe_high_time_min_ps = $&high_min"
echo "rx_strobe_vdd_sensitivity_ps_per_mv = $&sensitivity_max"
echo "rx_strobe_spurious_edges = $&spurious"
echo "rx_strobe_small_swing_delay_code0_ps = $&small0"
echo "rx_strobe_small_swing_lost_codes = $&lost_total"
echo "rx_strobe_supply_ma = $&supply_ma"
echo "rx_strobe_failed_measures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
