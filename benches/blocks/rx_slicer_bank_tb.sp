rx_slicer_bank decisions and threshold shift against the neighbours, through the pad network with all six slicers firing

.param ramp_span=0.016 ramp_cycles=32 aside=0.1

* SUPPLY
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}

* PAD NETWORK AND BANK
* The channel source drives 40 ohm into the pad, where pad_esd and a tx_driver holding ODT at the tt
* codes (13 up and down) sit as in the slice. Each Vref is a 5 kohm source on the kit MIM, as the DAC
* drives it, and both strobe phases come from 50 ohm with 100 ps edges.
.subckt bank_front channel vref_source0 vref_source1 vref_source2 vref_source3 vref_source4 vref_source5
+ q0 q1 q2 q3 q4 q5 dq vref0 vref1 vref2 vdd vddq
rchannel channel pad 40
xpad pad dq vddq 0 pad_esd
rhigh vdd high 500
rlow low 0 500
xodt low low low high high high high high low high high low high low high high low pad vdd vddq 0 tx_driver
rvref0 vref_source0 vref0 5k
rvref1 vref_source1 vref1 5k
rvref2 vref_source2 vref2 5k
rvref3 vref_source3 vref3 5k
rvref4 vref_source4 vref4 5k
rvref5 vref_source5 vref5 5k
xfilter0 vref0 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xfilter1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xfilter2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xfilter3 vref3 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xfilter4 vref4 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xfilter5 vref5 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
vckr ckr_source 0 pulse(0 {vdd} 1262.5p 100p 100p 525p 1250p)
vckf ckf_source 0 pulse({vdd} 0 1262.5p 100p 100p 525p 1250p)
rckr ckr_source ckr 50
rckf ckf_source ckf 50
xbank dq vref0 vref1 vref2 vref3 vref4 vref5 ckr ckf q0 q1 q2 q3 q4 q5 vdd 0 rx_slicer_bank
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
.ends bank_front

* DECISIONS ON THE FOUR LEVELS
* Symbols are 625 ps long from 1 ns. Source values 1, 2/3, 1/3 and 0 x vddq behind 40 ohm against the
* 60 ohm ODT give the pad levels L0 to L3 (1.0, 0.8, 0.6 and 0.4 x vddq).
vchannel channel 0 pwl(
+ 0 {vddq} 1575p {vddq} 1675p 0 2200p 0 2300p {vddq} 3450p {vddq} 3550p {0.6667*vddq}
+ 4075p {0.6667*vddq} 4175p {vddq} 4700p {vddq} 4800p {0.3333*vddq} 5325p {0.3333*vddq} 5425p {vddq}
+ 5950p {vddq} 6050p 0 6575p 0 6675p {0.6667*vddq} 7825p {0.6667*vddq} 7925p {0.3333*vddq}
+ 8450p {0.3333*vddq} 8550p {0.6667*vddq} 9075p {0.6667*vddq} 9175p 0 9700p 0 9800p {0.3333*vddq}
+ 10950p {0.3333*vddq} 11050p 0 12200p 0 12300p {vddq} 14075p {vddq} 14175p {0.6667*vddq}
+ 14700p {0.6667*vddq} 14800p {vddq} 15325p {vddq} 15425p {0.3333*vddq}
+ 15950p {0.3333*vddq} 16050p {vddq} 16575p {vddq} 16675p 0 17200p 0 17300p {0.6667*vddq}
+ 18450p {0.6667*vddq} 18550p {0.3333*vddq} 19075p {0.3333*vddq} 19175p {0.6667*vddq}
+ 19700p {0.6667*vddq} 19800p 0 20325p 0 20425p {0.3333*vddq} 21575p {0.3333*vddq} 21675p 0
+ 22825p 0 22925p {0.6667*vddq} 23450p {0.6667*vddq} 23550p {0.3333*vddq}
+ 24075p {0.3333*vddq} 24175p {vddq} 24700p {vddq} 24800p 0)
vthreshold_high high_source 0 {0.9*vddq}
vthreshold_middle middle_source 0 {0.7*vddq}
vthreshold_low low_source 0 {0.5*vddq}
xlevels channel high_source middle_source low_source high_source middle_source low_source
+ q0 q1 q2 q3 q4 q5 dq vref0 vref1 vref2 vdd vddq bank_front

* THRESHOLD SHIFT AGAINST THE NEIGHBOURS
* Each ckr slicer in turn is the target. The pad ramps through its threshold by ramp_span over
* ramp_cycles cycles, while the five other Vrefs sit aside below the pad (every neighbour decides
* high) or aside above it (every neighbour decides low). Both phases fire throughout. The target's
* Vref source is set in the control section to the pad's own DC level, since the trimmed ODT moves
* the pad off the ideal level by more than the ramp spans.
.subckt shift_case source0 source1 source2 source_other q0 q1 q2 dq vref0 vref1 vref2 vdd vddq centre=1
vlevel channel_mid 0 {(centre - 0.4*vddq)/0.6}
vramp channel channel_mid pwl(0 {-ramp_span/1.2} 1n {-ramp_span/1.2} {1n + ramp_cycles*1.25n} {ramp_span/1.2})
xfront channel source0 source1 source2 source_other source_other source_other
+ q0 q1 q2 q3 q4 q5 dq vref0 vref1 vref2 vdd vddq bank_front
.ends shift_case

* CASES
vtarget_up_high target_up_high 0 {0.9*vddq}
vaside_up_high aside_up_high 0 {0.9*vddq - aside}
xshift_up_high target_up_high aside_up_high aside_up_high aside_up_high q_up_high0 q_up_high1 q_up_high2 dq_up_high vref_up_high0 vref_up_high1 vref_up_high2 vdd vddq shift_case centre={0.9*vddq}
vtarget_down_high target_down_high 0 {0.9*vddq}
vaside_down_high aside_down_high 0 {0.9*vddq + aside}
xshift_down_high target_down_high aside_down_high aside_down_high aside_down_high q_down_high0 q_down_high1 q_down_high2 dq_down_high vref_down_high0 vref_down_high1 vref_down_high2 vdd vddq shift_case centre={0.9*vddq}
vtarget_up_middle target_up_middle 0 {0.7*vddq}
vaside_up_middle aside_up_middle 0 {0.7*vddq - aside}
xshift_up_middle aside_up_middle target_up_middle aside_up_middle aside_up_middle q_up_middle0 q_up_middle1 q_up_middle2 dq_up_middle vref_up_middle0 vref_up_middle1 vref_up_middle2 vdd vddq shift_case centre={0.7*vddq}
vtarget_down_middle target_down_middle 0 {0.7*vddq}
vaside_down_middle aside_down_middle 0 {0.7*vddq + aside}
xshift_down_middle aside_down_middle target_down_middle aside_down_middle aside_down_middle q_down_middle0 q_down_middle1 q_down_middle2 dq_down_middle vref_down_middle0 vref_down_middle1 vref_down_middle2 vdd vddq shift_case centre={0.7*vddq}
vtarget_up_low target_up_low 0 {0.5*vddq}
vaside_up_low aside_up_low 0 {0.5*vddq - aside}
xshift_up_low aside_up_low aside_up_low target_up_low aside_up_low q_up_low0 q_up_low1 q_up_low2 dq_up_low vref_up_low0 vref_up_low1 vref_up_low2 vdd vddq shift_case centre={0.5*vddq}
vtarget_down_low target_down_low 0 {0.5*vddq}
vaside_down_low aside_down_low 0 {0.5*vddq + aside}
xshift_down_low aside_down_low aside_down_low target_down_low aside_down_low q_down_low0 q_down_low1 q_down_low2 dq_down_low vref_down_low0 vref_down_low1 vref_down_low2 vdd vddq shift_case centre={0.5*vddq}

.control
set num_threads=1
op
foreach case up_high down_high up_middle down_middle up_low down_low
  let level = v(dq_$case)
  alter vtarget_$case dc = $&level
end
tran 1p 42n 0 5p
linearize
let half = v(vdd)[0] / 2
compose symbols values 0 3 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 1 2 0 3
let symbol_count = length(symbols)
let errors = 0
let decisions = 0

* DECISIONS
* Symbol k is sampled at 1312.5 ps + k x 625 ps, and its q is judged 1150 ps later, before the next edge of that phase.
let k = 1
while k < symbol_count - 1
  let judge = 1313 + k * 625 + 1150
  let level = symbols[k]
  if k - 2 * floor(k / 2) eq 0
    let high = v(q0)[judge] gt half
    let middle = v(q1)[judge] gt half
    let low = v(q2)[judge] gt half
  else
    let high = v(q3)[judge] gt half
    let middle = v(q4)[judge] gt half
    let low = v(q5)[judge] gt half
  end
  let errors = errors + (high ne (level lt 1)) + (middle ne (level lt 2)) + (low ne (level lt 3))
  let decisions = decisions + 3
  let k = k + 1
end
echo "rx_slicer_bank_decisions = $&decisions"
echo "rx_slicer_bank_errors = $&errors"

* THRESHOLD SHIFT
* The threshold is the slicer-side dq minus the target's own Vref, both read 50 ps before the first ckr
* edge whose decision is high. The shift is the difference between the two neighbour cases.
let shift_worst = 0
let index = 0
foreach target high middle low
  let found_up = 0
  let found_down = 0
  let threshold_up = 1000
  let threshold_down = -1000
  let m = 1
  while m < 34
    let sample = 1313 + m * 1250 - 50
    let judge = 1313 + m * 1250 + 1150
    if found_up eq 0
      if v(q_up_$target$&index)[judge] gt half
        let found_up = 1
        let threshold_up = 1000 * (v(dq_up_$target)[sample] - v(vref_up_$target$&index)[sample])
      end
    end
    if found_down eq 0
      if v(q_down_$target$&index)[judge] gt half
        let found_down = 1
        let threshold_down = 1000 * (v(dq_down_$target)[sample] - v(vref_down_$target$&index)[sample])
      end
    end
    let m = m + 1
  end
  let shift = threshold_up - threshold_down
  echo "threshold_high_neighbours_mv_$target = $&threshold_up"
  echo "threshold_low_neighbours_mv_$target = $&threshold_down"
  echo "threshold_shift_mv_$target = $&shift"
  let shift_worst = max(shift_worst, abs(shift))
  let index = index + 1
end
echo "rx_slicer_bank_threshold_shift_mv = $&shift_worst"
.endc

.end
