rx_demux block testbench

* SUPPLIES
Vvdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* CLOCKS AND ENABLE
* ckr rises at 0.5 ns and every 1.25 ns, ckf half a cycle later, and ren rises at 2.6 ns while ckr is low,
* so the first ckr edge of the burst is at 3.0 ns.
Vckr ckr_source 0 pulse(0 {vdd} 0.45n 100p 100p 525p 1.25n)
Vckf ckf_source 0 pulse(0 {vdd} 1.075n 100p 100p 525p 1.25n)
Rckr ckr_source ckr 50
Rckf ckf_source ckf 50
Vren ren_source 0 pwl(0 0 2.55n 0 2.65n {vdd})
Rren ren_source ren 500

* SLICER OUTPUTS
* Each q changes 300 ps after its own clock edge with a fixed random pattern.
Vq0 q0_source 0 pwl(
+ 0 {vdd*1} 2n {vdd*1} 2.1n {vdd*0} 3.25n {vdd*0} 3.35n {vdd*1} 4.5n {vdd*1} 4.6n {vdd*0} 8.25n {vdd*0}
+ 8.35n {vdd*1} 9.5n {vdd*1} 9.6n {vdd*0} 14.5n {vdd*0} 14.6n {vdd*1} 17n {vdd*1} 17.1n {vdd*0} 20.75n {vdd*0}
+ 20.85n {vdd*1} 22n {vdd*1} 22.1n {vdd*0} 27n {vdd*0} 27.1n {vdd*1} 28.25n {vdd*1} 28.35n {vdd*0} )
Rq0 q0_source q0 500
Vq1 q1_source 0 pwl(
+ 0 {vdd*0} 2n {vdd*0} 2.1n {vdd*1} 4.5n {vdd*1} 4.6n {vdd*0} 7n {vdd*0} 7.1n {vdd*1} 8.25n {vdd*1}
+ 8.35n {vdd*0} 12n {vdd*0} 12.1n {vdd*1} 13.25n {vdd*1} 13.35n {vdd*0} 18.25n {vdd*0} 18.35n {vdd*1} 27n {vdd*1}
+ 27.1n {vdd*0} )
Rq1 q1_source q1 500
Vq2 q2_source 0 pwl(
+ 0 {vdd*1} 7n {vdd*1} 7.1n {vdd*0} 9.5n {vdd*0} 9.6n {vdd*1} 10.75n {vdd*1} 10.85n {vdd*0} 12n {vdd*0}
+ 12.1n {vdd*1} 13.25n {vdd*1} 13.35n {vdd*0} 14.5n {vdd*0} 14.6n {vdd*1} 17n {vdd*1} 17.1n {vdd*0} 19.5n {vdd*0}
+ 19.6n {vdd*1} 25.75n {vdd*1} 25.85n {vdd*0} 28.25n {vdd*0} 28.35n {vdd*1} 30.75n {vdd*1} 30.85n {vdd*0} )
Rq2 q2_source q2 500
Vq3 q3_source 0 pwl(
+ 0 {vdd*0} 2.625n {vdd*0} 2.725n {vdd*1} 8.875n {vdd*1} 8.975n {vdd*0} 10.125n {vdd*0} 10.225n {vdd*1} 12.625n {vdd*1}
+ 12.725n {vdd*0} 15.125n {vdd*0} 15.225n {vdd*1} 16.375n {vdd*1} 16.475n {vdd*0} 18.875n {vdd*0} 18.975n {vdd*1} 20.125n {vdd*1}
+ 20.225n {vdd*0} 22.625n {vdd*0} 22.725n {vdd*1} 26.375n {vdd*1} 26.475n {vdd*0} 28.875n {vdd*0} 28.975n {vdd*1} )
Rq3 q3_source q3 500
Vq4 q4_source 0 pwl(
+ 0 {vdd*0} 2.625n {vdd*0} 2.725n {vdd*1} 8.875n {vdd*1} 8.975n {vdd*0} 18.875n {vdd*0} 18.975n {vdd*1} 20.125n {vdd*1}
+ 20.225n {vdd*0} 21.375n {vdd*0} 21.475n {vdd*1} 23.875n {vdd*1} 23.975n {vdd*0} 26.375n {vdd*0} 26.475n {vdd*1} 30.125n {vdd*1}
+ 30.225n {vdd*0} )
Rq4 q4_source q4 500
Vq5 q5_source 0 pwl(
+ 0 {vdd*1} 7.625n {vdd*1} 7.725n {vdd*0} 8.875n {vdd*0} 8.975n {vdd*1} 11.375n {vdd*1} 11.475n {vdd*0} 16.375n {vdd*0}
+ 16.475n {vdd*1} 17.625n {vdd*1} 17.725n {vdd*0} 20.125n {vdd*0} 20.225n {vdd*1} 21.375n {vdd*1} 21.475n {vdd*0} 27.625n {vdd*0}
+ 27.725n {vdd*1} 28.875n {vdd*1} 28.975n {vdd*0} )
Rq5 q5_source q5 500

* DEVICE UNDER TEST
Xdemux q0 q1 q2 q3 q4 q5 ckr ckf ren rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 rdata16 rdata17 rdata18 rdata19 rdata20 rdata21 rdata22 rdata23 rclk vdd 0 rx_demux

* logic inputs and wire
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
tran 2p 26.5n
compose expected values 1 0 0 0 1 0 0 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 0 1 0 0 0 0 0 0 1 0 1 0 1 0 1 1 0 0 0 0 0 1 1 0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 1 0 1 1 1 1 0 1 1 1 1 0 0 1 1 0 1 1 0 1 0 0
let errors = 0
let checked = 0
foreach word 1 2 3 4
  let fall = $word + 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    meas tran level find v(rdata$bit) when v(rclk)=v(half) fall=$&fall
    let index = ($word - 1)*24 + $bit
    let got = level gt v(half)[0]
    let errors = errors + (got ne expected[index])
    let checked = checked + 1
  end
end
meas tran rclk_rise when v(rclk)=v(half) rise=1
let first_rclk_ps = (rclk_rise - 3.0e-9)*1e12
echo "rx_demux_errors = $&errors"
echo "rx_demux_bits_checked = $&checked"
echo "rx_demux_rclk_delay_ps = $&first_rclk_ps"
.endc
.end
