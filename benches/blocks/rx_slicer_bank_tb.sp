rx_slicer_bank decisions on the four pad levels at 1.6 GBd

* SUPPLY
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}

* REFERENCES
* Thresholds at 0.9, 0.7 and 0.5 x vddq, each behind its own DAC output resistance and filter.
.subckt reference_feed vref vddq fraction=0.5
bsource source 0 v = {fraction} * v(vddq)
rsource source vref 5k
cfilter vref 0 2p
.ends reference_feed
xreference0 vref0 vddq reference_feed fraction=0.9
xreference1 vref1 vddq reference_feed fraction=0.7
xreference2 vref2 vddq reference_feed fraction=0.5
xreference3 vref3 vddq reference_feed fraction=0.9
xreference4 vref4 vddq reference_feed fraction=0.7
xreference5 vref5 vddq reference_feed fraction=0.5

* PAD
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
rchannel channel pad 40
rtermination pad vddq 60
cpad pad 0 250f
rcdm pad dq 50

* STROBE PHASES
* ckr rises at the centre of the even symbols and ckf at the centre of the odd ones.
vckr ckr_source 0 pulse(0 {vdd} 1262.5p 100p 100p 525p 1250p)
vckf ckf_source 0 pulse({vdd} 0 1262.5p 100p 100p 525p 1250p)
rckr ckr_source ckr 50
rckf ckf_source ckf 50

* BANK AND LOADS
xbank dq vref0 vref1 vref2 vref3 vref4 vref5 ckr ckf q0 q1 q2 q3 q4 q5 vdd 0 rx_slicer_bank
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f

.control
set num_threads=1
tran 1p 26n 0 5p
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
.endc

.end
