rx_slicer_bank clock to q at 10 mV, each slicer at its own threshold with the other five firing

.param od=0.01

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
* DC at the nominal thresholds through 5 kohm onto 2 pF, as a DAC holds them.
.subckt vref_feed vref level=1
vlevel source 0 {level}
rfeed source vref 5k
cfilter vref 0 2p
.ends vref_feed
xvref0 vref0 vref_feed level={0.9*vddq}
xvref1 vref1 vref_feed level={0.7*vddq}
xvref2 vref2 vref_feed level={0.5*vddq}
xvref3 vref3 vref_feed level={0.9*vddq}
xvref4 vref4 vref_feed level={0.7*vddq}
xvref5 vref5 vref_feed level={0.5*vddq}

* DQ
* Three windows of six cycles, at the high, middle and low threshold in turn. Within a window each
* phase's symbol is 10 mV above and below the threshold in alternate cycles, so every decision of
* the two slicers at that threshold flips q, while the other four decide firmly. Symbols change
* 300 ps before their strobe edge. The channel drives 40 ohm into the pad beside the 60 ohm ODT, and
* the source is set so the pad sits at the wanted level. dq is behind the 50 ohm CDM resistor.
vlevel level 0 pwl(0 {0.9*vddq} 8.22n {0.9*vddq} 8.28n {0.7*vddq} 15.72n {0.7*vddq} 15.78n {0.5*vddq})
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
tran 1p 24.2n 0 5p
linearize
let half = v(vdd)[0] / 2
let window_cycles = 6

* CLOCK TO Q
* Slicer i serves window i mod 3, on ckr for i < 3. Cycles 2 to 5 of each window are judged, the
* first two letting the Vref filters and q settle after the level step. q is judged 1150 ps after
* its edge, before that phase's next one. A decision that never arrives counts the whole 1150 ps.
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
