rx_slicer_bank clock to q at 10 mV about each slicer's own threshold, with the other five firing

.param od=0.01 window=7.5n
.param shift0=0 shift1=0 shift2=0 shift3=0 shift4=0 shift5=0

* SUPPLY
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}

* STROBES
* Both phases from 50 ohm with 100 ps edges. ckr crosses mid-supply near 1050 ps + k x 1250 ps and
* ckf near 1675 ps + k x 1250 ps.
vckr ckr_source 0 pulse(0 {vdd} 1n 100p 100p 525p 1250p)
vckf ckf_source 0 pulse({vdd} 0 1n 100p 100p 525p 1250p)
rckr ckr_source ckr 50
rckf ckf_source ckf 50

* VREFS
* DC through 5 kohm onto 2 pF, as a DAC holds them, at the nominal thresholds moved by each slicer's
* shift, which the control section finds as training would.
.subckt vref_feed vref level=1
vlevel source 0 {level}
rfeed source vref 5k
cfilter vref 0 2p
.ends vref_feed
xvref0 vref0 vref_feed level={0.9*vddq + shift0}
xvref1 vref1 vref_feed level={0.7*vddq + shift1}
xvref2 vref2 vref_feed level={0.5*vddq + shift2}
xvref3 vref3 vref_feed level={0.9*vddq + shift3}
xvref4 vref4 vref_feed level={0.7*vddq + shift4}
xvref5 vref5 vref_feed level={0.5*vddq + shift5}

* DQ
* Three windows, at the high, middle and low threshold in turn, of six cycles for clock to q. Within a window each
* phase's symbol is 10 mV above and below the threshold in alternate cycles, so every decision of
* the two slicers at that threshold flips q, while the other four decide firmly. Symbols change
* 300 ps before their strobe edge. The channel drives 40 ohm into the pad beside the 60 ohm ODT, and
* the source is set so the pad sits at the wanted level. dq is behind the 50 ohm CDM resistor.
vlevel level 0 pwl(0 {0.9*vddq} {window + 0.72n} {0.9*vddq} {window + 0.78n} {0.7*vddq}
+ {2*window + 0.72n} {0.7*vddq} {2*window + 0.78n} {0.5*vddq})
vsign symbol level pwl(0 {od} 0.75n {od} 1.345n {od} 1.405n {-od} 2.595n {-od} 2.655n {od} 3.25n {od} r=0.75n)
bchannel channel 0 v = (v(symbol) - 0.4 * {vddq}) / 0.6
rchannel channel pad 40
rtermination pad vddq 60
cpad pad 0 250f
rcdm pad dq 50

* BANK
xbank dq vref0 vref1 vref2 vref3 vref4 vref5 ckr ckf q0 q1 q2 q3 q4 q5 vdd 0 rx_slicer_bank
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f

.control
set num_threads=1

* THRESHOLDS
* Each slicer's Vref is moved until its threshold sits at the nominal level, by bisection from 32 mV
* steps down to 1 mV. dq holds each window's level for two cycles, and the second decision of the
* slicers at that level is read. A decision high means the threshold is below the level, so the Vref
* goes up. Without this the neighbours' kick, which training removes, decides alone at 10 mV.
let shift = vector(6) * 0
let step = 0.032
alterparam od = 0
alterparam window = 2.5n
while step > 0.0009
  let value = shift[0]
  alterparam shift0 = $&value
  let value = shift[1]
  alterparam shift1 = $&value
  let value = shift[2]
  alterparam shift2 = $&value
  let value = shift[3]
  alterparam shift3 = $&value
  let value = shift[4]
  alterparam shift4 = $&value
  let value = shift[5]
  alterparam shift5 = $&value
  reset
  tran 1p 9.2n 0 5p
  linearize
  let half = v(vdd)[0] / 2
  let slicer = 0
  foreach q_name q0 q1 q2 q3 q4 q5
    let window_served = slicer - 3 * floor(slicer / 3)
    let judge = 1050 + (slicer ge 3) * 625 + (2 * window_served + 1) * 1250 + 1150
    let q_v = v($q_name)
    if q_v[judge] gt half
      let shift[slicer] = shift[slicer] + step
    else
      let shift[slicer] = shift[slicer] - step
    end
    let slicer = slicer + 1
  end
  let step = step / 2
end
let slicer = 0
while slicer < 6
  let offset = -1000 * shift[slicer]
  echo "threshold_shift_mv_slicer$&slicer = $&offset"
  let slicer = slicer + 1
end

* FINAL RUN
alterparam od = 0.01
alterparam window = 7.5n
let value = shift[0]
alterparam shift0 = $&value
let value = shift[1]
alterparam shift1 = $&value
let value = shift[2]
alterparam shift2 = $&value
let value = shift[3]
alterparam shift3 = $&value
let value = shift[4]
alterparam shift4 = $&value
let value = shift[5]
alterparam shift5 = $&value
reset
tran 1p 24.2n 0 5p
linearize

* CLOCK TO Q
* Slicer i serves window i mod 3, on ckr for i < 3. Cycles 2 to 5 of each window are judged, the
* first two letting the Vref filters and q settle after the level step. q is judged 1150 ps after
* its edge, before that phase's next one. A decision that never arrives counts the whole 1150 ps.
let half = v(vdd)[0] / 2
let window_cycles = 6
let worst = 0
let errors = 0
let judged = 0
foreach slicer 0 1 2 3 4 5
  let window_served = $slicer - 3 * floor($slicer / 3)
  if $slicer < 3
    let clock_v = v(ckr)
    let first_edge = 1050
  else
    let clock_v = v(ckf)
    let first_edge = 1675
  end
  let q_v = v(q$slicer)
  let slowest = 0
  let window = 0
  while window < 3
    let k = 2
    while k < window_cycles
      let cycle = window * window_cycles + k
      let start = first_edge + cycle * 1250
      let clock_window = clock_v[start - 200, start + 200]
      let edge = start - 200 + length(clock_window) * mean(clock_window lt half)
      if window eq window_served
        let expected = (k - 2 * floor(k / 2)) eq (($slicer ge 3) * 1)
        let q_window = q_v[edge, start + 1150]
        if expected
          let delay = length(q_window) * mean(q_window lt half)
        else
          let delay = length(q_window) * mean(q_window gt half)
        end
        let slowest = max(slowest, delay)
      else
        let expected = window lt window_served
      end
      if (q_v[start + 1150] gt half) ne expected
        let errors = errors + 1
      end
      let judged = judged + 1
      let k = k + 1
    end
    let window = window + 1
  end
  echo "clk_to_q_ps_slicer$slicer = $&slowest"
  let worst = max(worst, slowest)
end
echo "rx_slicer_bank_decisions = $&judged"
echo "rx_slicer_bank_decision_errors = $&errors"
echo "rx_slicer_bank_clk_to_q_ps = $&worst"
.endc

.end
