rx_strobe block testbench

.param code=0
.param swing_low=0.9 swing_high={vddq}
.param small_low=1.175 small_high=1.425
.param load=85f

* SUPPLIES
Vvdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* STROBE SOURCES
* A burst ends at 2.2 ns with ren low, the strobe parks with dqs_t low, ren rises at 3 ns and the preamble starts at 5 ns.
Vfull_t full_t_source 0 pwl(
+ 0n {swing_low} 0.2n {swing_low} 0.3n {swing_high} 0.825n {swing_high} 0.925n {swing_low} 1.45n {swing_low} 1.55n {swing_high} 2.075n {swing_high}
+ 2.175n {swing_low} 4.95n {swing_low} 5.05n {swing_high} 5.575n {swing_high} 5.675n {swing_low} 6.2n {swing_low} 6.3n {swing_high} 6.825n {swing_high}
+ 6.925n {swing_low} 7.45n {swing_low} 7.55n {swing_high} 8.075n {swing_high} 8.175n {swing_low} 8.7n {swing_low} 8.8n {swing_high} 9.325n {swing_high}
+ 9.425n {swing_low} 9.95n {swing_low} 10.05n {swing_high} 10.575n {swing_high} 10.675n {swing_low} 11.2n {swing_low} 11.3n {swing_high} 11.825n {swing_high}
+ 11.925n {swing_low} )
Vfull_c full_c_source 0 pwl(
+ 0n {swing_high} 0.2n {swing_high} 0.3n {swing_low} 0.825n {swing_low} 0.925n {swing_high} 1.45n {swing_high} 1.55n {swing_low} 2.075n {swing_low}
+ 2.175n {swing_high} 4.95n {swing_high} 5.05n {swing_low} 5.575n {swing_low} 5.675n {swing_high} 6.2n {swing_high} 6.3n {swing_low} 6.825n {swing_low}
+ 6.925n {swing_high} 7.45n {swing_high} 7.55n {swing_low} 8.075n {swing_low} 8.175n {swing_high} 8.7n {swing_high} 8.8n {swing_low} 9.325n {swing_low}
+ 9.425n {swing_high} 9.95n {swing_high} 10.05n {swing_low} 10.575n {swing_low} 10.675n {swing_high} 11.2n {swing_high} 11.3n {swing_low} 11.825n {swing_low}
+ 11.925n {swing_high} )
Rfull_t full_t_source full_t 40
Rfull_c full_c_source full_c 40
Cfull_t full_t 0 250f
Cfull_c full_c 0 250f

* 250 mV differential at 1.3 V common mode
Vsmall_t small_t_source 0 pwl(
+ 0n {small_low} 0.2n {small_low} 0.3n {small_high} 0.825n {small_high} 0.925n {small_low} 1.45n {small_low} 1.55n {small_high} 2.075n {small_high}
+ 2.175n {small_low} 4.95n {small_low} 5.05n {small_high} 5.575n {small_high} 5.675n {small_low} 6.2n {small_low} 6.3n {small_high} 6.825n {small_high}
+ 6.925n {small_low} 7.45n {small_low} 7.55n {small_high} 8.075n {small_high} 8.175n {small_low} 8.7n {small_low} 8.8n {small_high} 9.325n {small_high}
+ 9.425n {small_low} 9.95n {small_low} 10.05n {small_high} 10.575n {small_high} 10.675n {small_low} 11.2n {small_low} 11.3n {small_high} 11.825n {small_high}
+ 11.925n {small_low} )
Vsmall_c small_c_source 0 pwl(
+ 0n {small_high} 0.2n {small_high} 0.3n {small_low} 0.825n {small_low} 0.925n {small_high} 1.45n {small_high} 1.55n {small_low} 2.075n {small_low}
+ 2.175n {small_high} 4.95n {small_high} 5.05n {small_low} 5.575n {small_low} 5.675n {small_high} 6.2n {small_high} 6.3n {small_low} 6.825n {small_low}
+ 6.925n {small_high} 7.45n {small_high} 7.55n {small_low} 8.075n {small_low} 8.175n {small_high} 8.7n {small_high} 8.8n {small_low} 9.325n {small_low}
+ 9.425n {small_high} 9.95n {small_high} 10.05n {small_low} 10.575n {small_low} 10.675n {small_high} 11.2n {small_high} 11.3n {small_low} 11.825n {small_low}
+ 11.925n {small_high} )
Rsmall_t small_t_source small_t 40
Rsmall_c small_c_source small_c 40
Csmall_t small_t 0 250f
Csmall_c small_c 0 250f

* CONTROLS
Vren ren_source 0 pwl(0 0 2.95n 0 3.05n {vdd})
Rren ren_source ren 500
Vdly0 dly0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vdly1 dly1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vdly2 dly2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vdly3 dly3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vdly4 dly4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vdly5 dly5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rdly0 dly0_source dly0 500
Rdly1 dly1_source dly1 500
Rdly2 dly2_source dly2 500
Rdly3 dly3_source dly3 500
Rdly4 dly4_source dly4 500
Rdly5 dly5_source dly5 500

* DEVICES UNDER TEST
Xfull full_t full_c ren dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd 0 rx_strobe
Xsmall small_t small_c ren dly0 dly1 dly2 dly3 dly4 dly5 small_ckr small_ckf vdd 0 rx_strobe

* three slicer clocks, rx_demux and wire on every clock
Cckr ckr 0 {load}
Cckf ckf 0 {load}
Csmall_ckr small_ckr 0 {load}
Csmall_ckf small_ckf 0 {load}

.control
set num_threads=1
setplot const
let codes = vector(64)
let rise_delay = vector(64)*0
let small_delay = vector(64)*0
let duty_error = vector(64)*0
let spurious = vector(64)*0
let small_lost = vector(64)*0
let count = 0

foreach code 0 1 7 8 15 16 31 32 47 48 62 63
  alterparam code=$code
  reset
  tran 2p 12n

  * steady edges, fourth after the preamble starts
  meas tran cross_rise when v(full_t)=v(full_c) rise=4 td=4.5n
  meas tran cross_fall when v(full_t)=v(full_c) fall=4 td=4.5n
  meas tran ckr_rise when v(ckr)=v(half) rise=4 td=4.5n
  meas tran ckf_rise when v(ckf)=v(half) rise=4 td=4.5n
  meas tran small_cross_rise when v(small_t)=v(small_c) rise=4 td=4.5n
  meas tran small_cross_fall when v(small_t)=v(small_c) fall=4 td=4.5n

  * the small swing can lose its clock altogether, so look before measuring
  meas tran small_area_r integ v(small_ckr) from=5.5n to=12n
  meas tran small_area_f integ v(small_ckf) from=5.5n to=12n
  let small_ok = (small_area_r gt 3.5e-9) * (small_area_r lt 8e-9) * (small_area_f gt 3.5e-9) * (small_area_f lt 8e-9)
  if small_ok
    meas tran small_ckr_rise when v(small_ckr)=v(half) rise=4 td=4.5n
    meas tran small_ckf_rise when v(small_ckf)=v(half) rise=4 td=4.5n
  else
    let small_ckr_rise = small_cross_rise
    let small_ckf_rise = small_cross_fall
  end

  * first edges after ren
  meas tran first_cross when v(full_t)=v(full_c) rise=1 td=4.5n
  meas tran first_ckr when v(ckr)=v(half) rise=1 td=2.5n
  meas tran first_ckf when v(ckf)=v(half) rise=1 td=2.5n
  meas tran early_ckr max v(ckr) from=0 to=5.15n
  meas tran early_ckf max v(ckf) from=0 to=5.15n
  meas tran early_small_ckr max v(small_ckr) from=0 to=5.15n
  meas tran early_small_ckf max v(small_ckf) from=0 to=5.15n

  let delay_r = ckr_rise - cross_rise
  let delay_f = ckf_rise - cross_fall
  let small_r = small_ckr_rise - small_cross_rise
  let small_f = small_ckf_rise - small_cross_fall
  let error_full = abs(delay_f - delay_r)
  let error_small = abs(small_f - small_r)
  let early = (early_ckr gt v(half)[0]) + (early_ckf gt v(half)[0])
  let early = early + (early_small_ckr gt v(half)[0]) + (early_small_ckf gt v(half)[0])
  let missed = abs(first_ckr - first_cross - delay_r) gt 1e-10
  let late_f = first_ckf lt first_ckr

  let i = const.count
  let const.codes[i] = $code
  let const.rise_delay[i] = delay_r*1e12
  let const.small_delay[i] = small_r*1e12
  let const.duty_error[i] = max(error_full, error_small)*1e12
  let const.spurious[i] = early + missed + late_f
  let const.small_lost[i] = 1 - small_ok
  let const.count = const.count + 1
  echo "code $code delay_r $&delay_r delay_f $&delay_f small_r $&small_r small_f $&small_f"
  destroy
end

setplot const
let n = count
let steps = vector(n - 1)*0
let k = 0
while k < n - 1
  let steps[k] = (rise_delay[k+1] - rise_delay[k])/(codes[k+1] - codes[k])
  let k = k + 1
end
let delay0 = rise_delay[0]
let delay63 = rise_delay[n-1]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let duty_max = vecmax(duty_error)
let spurious_total = mean(spurious)*length(spurious)
let small0 = small_delay[0]
let lost_total = mean(small_lost)*length(small_lost)
echo "rx_strobe_delay_code0_ps = $&delay0"
echo "rx_strobe_delay_code63_ps = $&delay63"
echo "rx_strobe_step_max_ps = $&step_max"
echo "rx_strobe_step_min_ps = $&step_min"
echo "rx_strobe_duty_error_ps = $&duty_max"
echo "rx_strobe_spurious_edges = $&spurious_total"
echo "rx_strobe_small_swing_delay_code0_ps = $&small0"
echo "rx_strobe_small_swing_lost_codes = $&lost_total"
.endc
.end
