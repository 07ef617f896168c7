tx_driver transient levels, edges and supply current

* SUPPLIES
* Each driver has its own supplies, and each termination its own source, so currents can be split.
Vvdd_dq vdd_dq 0 {vdd}
Vvddq_dq vddq_dq 0 {vddq}
Vterm_dq term_dq 0 {vddq}
Vvdd_strobe vdd_strobe 0 {vdd}
Vvddq_strobe vddq_strobe 0 {vddq}
Vterm_strobe term_strobe 0 {vddq}

* CODE LINES
Vpu0 pu0_source 0 0
Vpu1 pu1_source 0 0
Vpu2 pu2_source 0 0
Vpu3 pu3_source 0 0
Vpu4 pu4_source 0 0
Vpd0 pd0_source 0 0
Vpd1 pd1_source 0 0
Vpd2 pd2_source 0 0
Vpd3 pd3_source 0 0
Vpd4 pd4_source 0 0
Rpu0 pu0_source pu0 500
Rpu1 pu1_source pu1 500
Rpu2 pu2_source pu2 500
Rpu3 pu3_source pu3 500
Rpu4 pu4_source pu4 500
Rpd0 pd0_source pd0 500
Rpd1 pd1_source pd1 500
Rpd2 pd2_source pd2 500
Rpd3 pd3_source pd3 500
Rpd4 pd4_source pd4 500

* DQ DRIVER
* Symbols L0 to L3 as thermometer lines, 625 ps a symbol: five-symbol holds of L0 to L3 from 1 ns,
* then L0-L3-L0-L1-L0 steps from 13.5 ns, then 64 PRBS7 symbols from 26 ns to 66 ns.
Vt0 t0_source 0 PWL(0p 0 4125p 0 4225p {vdd} 13500p {vdd} 13600p 0 16000p 0 16100p {vdd} 18500p {vdd} 18600p 0
+ 21000p 0 21100p {vdd} 23500p {vdd} 23600p 0 27875p 0 27975p {vdd} 28500p {vdd} 28600p 0 29750p 0 29850p
+ {vdd} 30375p {vdd} 30475p 0 31625p 0 31725p {vdd} 32875p {vdd} 32975p 0 33500p 0 33600p {vdd} 34750p {vdd}
+ 34850p 0 35375p 0 35475p {vdd} 36000p {vdd} 36100p 0 36625p 0 36725p {vdd} 37875p {vdd} 37975p 0 38500p 0
+ 38600p {vdd} 43500p {vdd} 43600p 0 44750p 0 44850p {vdd} 46000p {vdd} 46100p 0 46625p 0 46725p {vdd} 47875p
+ {vdd} 47975p 0 48500p 0 48600p {vdd} 54125p {vdd} 54225p 0 54750p 0 54850p {vdd} 59750p {vdd} 59850p 0
+ 60375p 0 60475p {vdd} 61000p {vdd} 61100p 0 61625p 0 61725p {vdd} 66000p {vdd} 66100p 0)
Vt1 t1_source 0 PWL(0p 0 7250p 0 7350p {vdd} 13500p {vdd} 13600p 0 16000p 0 16100p {vdd} 18500p {vdd} 18600p 0
+ 27875p 0 27975p {vdd} 28500p {vdd} 28600p 0 29750p 0 29850p {vdd} 30375p {vdd} 30475p 0 31625p 0 31725p
+ {vdd} 32875p {vdd} 32975p 0 33500p 0 33600p {vdd} 34750p {vdd} 34850p 0 35375p 0 35475p {vdd} 36000p {vdd}
+ 36100p 0 36625p 0 36725p {vdd} 37875p {vdd} 37975p 0 38500p 0 38600p {vdd} 41000p {vdd} 41100p 0 41625p 0
+ 41725p {vdd} 42875p {vdd} 42975p 0 44750p 0 44850p {vdd} 46000p {vdd} 46100p 0 46625p 0 46725p {vdd} 47250p
+ {vdd} 47350p 0 48500p 0 48600p {vdd} 49125p {vdd} 49225p 0 49750p 0 49850p {vdd} 51625p {vdd} 51725p 0
+ 52250p 0 52350p {vdd} 54125p {vdd} 54225p 0 55375p 0 55475p {vdd} 56625p {vdd} 56725p 0 57875p 0 57975p
+ {vdd} 58500p {vdd} 58600p 0 59125p 0 59225p {vdd} 59750p {vdd} 59850p 0 60375p 0 60475p {vdd} 61000p {vdd}
+ 61100p 0 61625p 0 61725p {vdd} 66000p {vdd} 66100p 0)
Vt2 t2_source 0 PWL(0p 0 10375p 0 10475p {vdd} 13500p {vdd} 13600p 0 16000p 0 16100p {vdd} 18500p {vdd} 18600p
+ 0 29750p 0 29850p {vdd} 30375p {vdd} 30475p 0 33500p 0 33600p {vdd} 34750p {vdd} 34850p 0 37250p 0 37350p
+ {vdd} 37875p {vdd} 37975p 0 38500p 0 38600p {vdd} 39125p {vdd} 39225p 0 41625p 0 41725p {vdd} 42875p {vdd}
+ 42975p 0 44750p 0 44850p {vdd} 45375p {vdd} 45475p 0 48500p 0 48600p {vdd} 49125p {vdd} 49225p 0 51000p 0
+ 51100p {vdd} 51625p {vdd} 51725p 0 52250p 0 52350p {vdd} 52875p {vdd} 52975p 0 53500p 0 53600p {vdd} 54125p
+ {vdd} 54225p 0 57875p 0 57975p {vdd} 58500p {vdd} 58600p 0 59125p 0 59225p {vdd} 59750p {vdd} 59850p 0
+ 60375p 0 60475p {vdd} 61000p {vdd} 61100p 0 63500p 0 63600p {vdd} 65375p {vdd} 65475p 0)
Rt0 t0_source t0 500
Rt1 t1_source t1 500
Rt2 t2_source t2 500
Vseg_en0 seg_en0 0 {vdd}
Vseg_en1 seg_en1 0 0
Vseg_en2 seg_en2 0 0
Vodt_en odt_en 0 0
Xdq t0 t1 t2 seg_en0 seg_en1 seg_en2 odt_en pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_dq vdd_dq vddq_dq 0 tx_driver
Rterm_dq pad_dq term_dq 60
Cload_dq pad_dq 0 250f

* STROBE DRIVER
* Segment 0 alone, t0 starting high and toggling every 625 ps from 1 ns (800 MHz).
Vstrobe_t0 strobe_t0_source 0 PWL(0 {vdd} 1000p {vdd} 1100p 0 1625p 0 1725p {vdd} 2250p {vdd} 2350p 0 2875p 0
+ 2975p {vdd} 3500p {vdd} 3600p 0 4125p 0 4225p {vdd} 4750p {vdd} 4850p 0 5375p 0 5475p {vdd} 6000p {vdd}
+ 6100p 0 6625p 0 6725p {vdd} 7250p {vdd} 7350p 0 7875p 0 7975p {vdd} 8500p {vdd} 8600p 0 9125p 0 9225p {vdd}
+ 9750p {vdd} 9850p 0 10375p 0 10475p {vdd} 11000p {vdd} 11100p 0 11625p 0 11725p {vdd} 12250p {vdd} 12350p 0
+ 12875p 0 12975p {vdd} 13500p {vdd} 13600p 0 14125p 0 14225p {vdd} 14750p {vdd} 14850p 0 15375p 0 15475p
+ {vdd} 16000p {vdd} 16100p 0 16625p 0 16725p {vdd} 17250p {vdd} 17350p 0 17875p 0 17975p {vdd} 18500p {vdd}
+ 18600p 0 19125p 0 19225p {vdd} 19750p {vdd} 19850p 0 20375p 0 20475p {vdd} 21000p {vdd} 21100p 0 21625p 0
+ 21725p {vdd} 22250p {vdd} 22350p 0 22875p 0 22975p {vdd} 23500p {vdd} 23600p 0 24125p 0 24225p {vdd} 24750p
+ {vdd} 24850p 0 25375p 0 25475p {vdd} 26000p {vdd} 26100p 0 26625p 0 26725p {vdd} 27250p {vdd} 27350p 0
+ 27875p 0 27975p {vdd} 28500p {vdd} 28600p 0 29125p 0 29225p {vdd} 29750p {vdd} 29850p 0 30375p 0 30475p
+ {vdd} 31000p {vdd} 31100p 0 31625p 0 31725p {vdd} 32250p {vdd} 32350p 0 32875p 0 32975p {vdd} 33500p {vdd}
+ 33600p 0 34125p 0 34225p {vdd} 34750p {vdd} 34850p 0 35375p 0 35475p {vdd} 36000p {vdd} 36100p 0 36625p 0
+ 36725p {vdd} 37250p {vdd} 37350p 0 37875p 0 37975p {vdd} 38500p {vdd} 38600p 0 39125p 0 39225p {vdd} 39750p
+ {vdd} 39850p 0 40375p 0 40475p {vdd} 41000p {vdd} 41100p 0 41625p 0 41725p {vdd} 42250p {vdd} 42350p 0
+ 42875p 0 42975p {vdd} 43500p {vdd} 43600p 0 44125p 0 44225p {vdd} 44750p {vdd} 44850p 0 45375p 0 45475p
+ {vdd} 46000p {vdd} 46100p 0 46625p 0 46725p {vdd} 47250p {vdd} 47350p 0 47875p 0 47975p {vdd} 48500p {vdd}
+ 48600p 0 49125p 0 49225p {vdd} 49750p {vdd} 49850p 0 50375p 0 50475p {vdd} 51000p {vdd} 51100p 0 51625p 0
+ 51725p {vdd} 52250p {vdd} 52350p 0 52875p 0 52975p {vdd} 53500p {vdd} 53600p 0 54125p 0 54225p {vdd} 54750p
+ {vdd} 54850p 0 55375p 0 55475p {vdd} 56000p {vdd} 56100p 0 56625p 0 56725p {vdd} 57250p {vdd} 57350p 0
+ 57875p 0 57975p {vdd} 58500p {vdd} 58600p 0 59125p 0 59225p {vdd} 59750p {vdd} 59850p 0 60375p 0 60475p
+ {vdd} 61000p {vdd} 61100p 0 61625p 0 61725p {vdd} 62250p {vdd} 62350p 0 62875p 0 62975p {vdd} 63500p {vdd}
+ 63600p 0 64125p 0 64225p {vdd} 64750p {vdd} 64850p 0 65375p 0 65475p {vdd} 66000p {vdd} 66100p 0 66625p 0
+ 66725p {vdd} 67250p {vdd} 67350p 0 67875p 0 67975p {vdd})
Rstrobe_t0 strobe_t0_source strobe_t0 500
Rstrobe_high strobe_high vdd_strobe 500
Xstrobe strobe_t0 0 0 strobe_high 0 0 0 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_strobe vdd_strobe vddq_strobe 0 tx_driver
Rterm_strobe pad_strobe term_strobe 60
Cload_strobe pad_strobe 0 250f

* ODT PAD CAPACITANCE
* A third driver holds ODT on at the trimmed codes while its pad sits at VDDQ/2, and the AC current at
* 800 MHz gives the capacitance it adds to the pad. Pad, ESD and the far end are left out.
Vvdd_odt vdd_odt 0 {vdd}
Vvddq_odt vddq_odt 0 {vddq}
Vpad_odt pad_odt 0 dc {vddq/2} ac 1
Rodt_high odt_high vdd_odt 500
Rodt_low odt_low 0 500
Xodt odt_low odt_low odt_low odt_high odt_high odt_high odt_high pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_odt vdd_odt vddq_odt 0 tx_driver

.control
set num_threads=1
op
let vdd_level = v(vdd_dq)
let vddq_level = v(vddq_dq)
setplot const
let vdd_level = op.vdd_level
let vddq_level = op.vddq_level
let up_ohm = vector(32)
let down_ohm = vector(32)

* ZQ CODES FOR THIS CORNER
* At time zero the DQ driver pulls up with segment 0 alone against 60 ohm to ground and the strobe
* driver pulls down against 60 ohm to VDDQ, so one operating point gives both legs at each code.
alter vterm_dq dc = 0
let code = 0
while code < 32
  let b0 = vdd_level*(code - 2*floor(code/2))
  let b1 = vdd_level*(floor(code/2) - 2*floor(code/4))
  let b2 = vdd_level*(floor(code/4) - 2*floor(code/8))
  let b3 = vdd_level*(floor(code/8) - 2*floor(code/16))
  let b4 = vdd_level*floor(code/16)
  alter vpu0 dc = $&b0
  alter vpu1 dc = $&b1
  alter vpu2 dc = $&b2
  alter vpu3 dc = $&b3
  alter vpu4 dc = $&b4
  alter vpd0 dc = $&b0
  alter vpd1 dc = $&b1
  alter vpd2 dc = $&b2
  alter vpd3 dc = $&b3
  alter vpd4 dc = $&b4
  op
  let up = 60*(v(vddq_dq) - v(pad_dq))/v(pad_dq)
  let down = 60*v(pad_strobe)/(v(term_strobe) - v(pad_strobe))
  setplot const
  let up_ohm[code] = op.up
  let down_ohm[code] = op.down
  let code = code + 1
end
let up_code = 0
let down_code = 0
let code = 1
while code < 32
  if abs(up_ohm[code] - 120) < abs(up_ohm[up_code] - 120)
    let up_code = code
  end
  if abs(down_ohm[code] - 120) < abs(down_ohm[down_code] - 120)
    let down_code = code
  end
  let code = code + 1
end
let u0 = vdd_level*(up_code - 2*floor(up_code/2))
let u1 = vdd_level*(floor(up_code/2) - 2*floor(up_code/4))
let u2 = vdd_level*(floor(up_code/4) - 2*floor(up_code/8))
let u3 = vdd_level*(floor(up_code/8) - 2*floor(up_code/16))
let u4 = vdd_level*floor(up_code/16)
let d0 = vdd_level*(down_code - 2*floor(down_code/2))
let d1 = vdd_level*(floor(down_code/2) - 2*floor(down_code/4))
let d2 = vdd_level*(floor(down_code/4) - 2*floor(down_code/8))
let d3 = vdd_level*(floor(down_code/8) - 2*floor(down_code/16))
let d4 = vdd_level*floor(down_code/16)
alter vpu0 dc = $&u0
alter vpu1 dc = $&u1
alter vpu2 dc = $&u2
alter vpu3 dc = $&u3
alter vpu4 dc = $&u4
alter vpd0 dc = $&d0
alter vpd1 dc = $&d1
alter vpd2 dc = $&d2
alter vpd3 dc = $&d3
alter vpd4 dc = $&d4
echo "zq_pu_code = $&up_code"
echo "zq_pd_code = $&down_code"

* TRANSIENT
alter vterm_dq dc = $&vddq_level
alter vseg_en1 dc = $&vdd_level
alter vseg_en2 dc = $&vdd_level
tran 5p 68.5n

* STATIC LEVELS
meas tran level0_v find v(pad_dq) at=4.0n
meas tran level1_v find v(pad_dq) at=7.1n
meas tran level2_v find v(pad_dq) at=10.2n
meas tran level3_v find v(pad_dq) at=13.3n

* EDGES
let high80 = level0_v - 0.2*(level0_v - level3_v)
let low20 = level0_v - 0.8*(level0_v - level3_v)
meas tran fall_full trig v(pad_dq) val=$&high80 fall=1 from=15.9n targ v(pad_dq) val=$&low20 fall=1 from=15.9n
meas tran rise_full trig v(pad_dq) val=$&low20 rise=1 from=18.4n targ v(pad_dq) val=$&high80 rise=1 from=18.4n
let step_high = level0_v - 0.2*(level0_v - level1_v)
let step_low = level0_v - 0.8*(level0_v - level1_v)
meas tran fall_step trig v(pad_dq) val=$&step_high fall=1 from=20.9n targ v(pad_dq) val=$&step_low fall=1 from=20.9n
meas tran rise_step trig v(pad_dq) val=$&step_low rise=1 from=23.4n targ v(pad_dq) val=$&step_high rise=1 from=23.4n
let fall_full_ps = fall_full*1e12
let rise_full_ps = rise_full*1e12
let fall_step_ps = fall_step*1e12
let rise_step_ps = rise_step*1e12
echo "pad_fall_ps = $&fall_full_ps"
echo "pad_rise_ps = $&rise_full_ps"
echo "pad_fall_step_ps = $&fall_step_ps"
echo "pad_rise_step_ps = $&rise_step_ps"

* DELAY FROM T0 TO PAD
let t_half = vdd_level/2
let step_mid = (level0_v + level1_v)/2
let full_mid = (level0_v + level3_v)/2
meas tran step_delay_fall trig v(t0) val=$&t_half rise=1 from=20.9n targ v(pad_dq) val=$&step_mid fall=1 from=20.9n
meas tran step_delay_rise trig v(t0) val=$&t_half fall=1 from=23.4n targ v(pad_dq) val=$&step_mid rise=1 from=23.4n
meas tran full_delay_fall trig v(t0) val=$&t_half rise=1 from=15.9n targ v(pad_dq) val=$&full_mid fall=1 from=15.9n
meas tran full_delay_rise trig v(t0) val=$&t_half fall=1 from=18.4n targ v(pad_dq) val=$&full_mid rise=1 from=18.4n
let delay_fall_ps = step_delay_fall*1e12
let delay_rise_ps = step_delay_rise*1e12
let delay_skew_ps = abs(delay_rise_ps - delay_fall_ps)
let full_fall_ps = full_delay_fall*1e12
let full_rise_ps = full_delay_rise*1e12
let full_skew_ps = abs(full_rise_ps - full_fall_ps)
echo "tx_driver_delay_fall_ps = $&delay_fall_ps"
echo "tx_driver_delay_rise_ps = $&delay_rise_ps"
echo "tx_driver_delay_skew_ps = $&delay_skew_ps"
echo "tx_driver_delay_full_fall_ps = $&full_fall_ps"
echo "tx_driver_delay_full_rise_ps = $&full_rise_ps"
echo "tx_driver_delay_full_skew_ps = $&full_skew_ps"

* INPUT CAPACITANCE OF T0
meas tran charge_t0 integ i(vt0) from=20.95n to=22.5n
let t0_input_ff = -charge_t0/vdd_level*1e15
echo "t_input_ff = $&t0_input_ff"

* CURRENTS ON PRBS SYMBOLS
meas tran dq_vddq_avg avg i(vvddq_dq) from=26n to=66n
meas tran dq_term_avg avg i(vterm_dq) from=26n to=66n
meas tran dq_vdd_avg avg i(vvdd_dq) from=26n to=66n
let dq_vddq_ma = -dq_vddq_avg*1e3
let dq_term_ma = -dq_term_avg*1e3
let dq_vdd_ma = -dq_vdd_avg*1e3
echo "dq_vddq_ma = $&dq_vddq_ma"
echo "dq_term_ma = $&dq_term_ma"
echo "dq_vdd_ma = $&dq_vdd_ma"

* STROBE
* The strobe levels are read just before the next pad edge, which comes about 300 ps after t at ff_cold.
meas tran strobe_low_v find v(pad_strobe) at=27.45n
meas tran strobe_high_v find v(pad_strobe) at=28.075n
let strobe_top80 = strobe_high_v - 0.2*(strobe_high_v - strobe_low_v)
let strobe_bottom20 = strobe_high_v - 0.8*(strobe_high_v - strobe_low_v)
meas tran strobe_fall trig v(pad_strobe) val=$&strobe_top80 fall=1 from=27.85n targ v(pad_strobe) val=$&strobe_bottom20 fall=1 from=27.85n
meas tran strobe_rise trig v(pad_strobe) val=$&strobe_bottom20 rise=1 from=28.45n targ v(pad_strobe) val=$&strobe_top80 rise=1 from=28.45n
meas tran strobe_vddq_avg avg i(vvddq_strobe) from=26n to=66n
meas tran strobe_term_avg avg i(vterm_strobe) from=26n to=66n
meas tran strobe_vdd_avg avg i(vvdd_strobe) from=26n to=66n
let strobe_fall_ps = strobe_fall*1e12
let strobe_rise_ps = strobe_rise*1e12
let strobe_vddq_ma = -strobe_vddq_avg*1e3
let strobe_term_ma = -strobe_term_avg*1e3
let strobe_vdd_ma = -strobe_vdd_avg*1e3
echo "strobe_fall_ps = $&strobe_fall_ps"
echo "strobe_rise_ps = $&strobe_rise_ps"
echo "strobe_vddq_ma = $&strobe_vddq_ma"
echo "strobe_term_ma = $&strobe_term_ma"
echo "strobe_vdd_ma = $&strobe_vdd_ma"
wrdata tx_driver_tb_pads.txt v(pad_dq) v(pad_strobe)
* PAD CAPACITANCE WITH ODT ON
ac lin 1 800meg 800meg
let odt_admittance = -i(vpad_odt)
let pad_cap_ff = 1e15 * imag(odt_admittance) / (2 * pi * 800e6)
let odt_ac_ohm = 1 / real(odt_admittance)
echo "tx_driver_pad_cap_ff = $&pad_cap_ff"
echo "tx_driver_odt_800mhz_ohm = $&odt_ac_ohm"
.endc
.end
