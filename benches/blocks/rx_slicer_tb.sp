rx_slicer decisions, clock-to-q, kickback and offset over input common mode

.param od=0.01 vref_r=5k vref_c=2p
.param ramp_span=0.032 ramp_cycles=64

* SUPPLY
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}

* CLOCK
* Every slicer has its own 50 ohm clock feed, so its clock charge can be read from its source.
.subckt clock_feed clk vdd
vclock source 0 pulse(0 {vdd} 1n 100p 100p 525p 1.25n)
rclock source clk 50
.ends clock_feed

* PAD NETWORK
* The channel source drives 40 ohm into the pad beside the 60 ohm ODT, and the source value is set so the pad sits at the wanted level.
.subckt pad_feed level inp vddq
bchannel source 0 v = (v(level) - 0.4 * v(vddq)) / 0.6
rchannel source pad 40
rtermination pad vddq 60
cpad pad 0 250f
rcdm pad inp 50
.ends pad_feed

* DECISIONS AT 10 MV
* Data change 500 ps before each rising edge, alternating at first and then in runs of up to seven.
.subckt decision_test clk q inn vdd vddq vcm=1
vlevel level 0 pwl(
+ 0 {vcm-od} 1800p {vcm-od} 1860p {vcm+od} 3050p {vcm+od} 3110p {vcm-od}
+ 4300p {vcm-od} 4360p {vcm+od} 5550p {vcm+od} 5610p {vcm-od} 6800p {vcm-od} 6860p {vcm+od}
+ 9300p {vcm+od} 9360p {vcm-od} 10550p {vcm-od} 10610p {vcm+od} 13050p {vcm+od} 13110p {vcm-od}
+ 16800p {vcm-od} 16860p {vcm+od} 19300p {vcm+od} 19360p {vcm-od} 20550p {vcm-od} 20610p {vcm+od}
+ 21800p {vcm+od} 21860p {vcm-od} 24300p {vcm-od} 24360p {vcm+od} 25550p {vcm+od} 25610p {vcm-od}
+ 26800p {vcm-od} 26860p {vcm+od} 30550p {vcm+od} 30610p {vcm-od} 31800p {vcm-od} 31860p {vcm+od}
+ 35550p {vcm+od} 35610p {vcm-od} 38050p {vcm-od} 38110p {vcm+od} 40550p {vcm+od} 40610p {vcm-od}
+ 43050p {vcm-od} 43110p {vcm+od} 44300p {vcm+od} 44360p {vcm-od} 45550p {vcm-od} 45610p {vcm+od}
+ 46800p {vcm+od} 46860p {vcm-od} 48050p {vcm-od} 48110p {vcm+od} 49300p {vcm+od} 49360p {vcm-od}
+ 50550p {vcm-od} 50610p {vcm+od} 59300p {vcm+od} 59360p {vcm-od} 66800p {vcm-od} 66860p {vcm+od}
+ 68050p {vcm+od} 68110p {vcm-od} 74300p {vcm-od} 74360p {vcm+od} 76800p {vcm+od} 76860p {vcm-od}
+ 81800p {vcm-od} 81860p {vcm+od})
xpad level inp vddq pad_feed
vreference reference 0 {vcm}
rreference reference inn {vref_r}
creference inn 0 {vref_c}
xclock clk vdd clock_feed
xslicer inp inn clk q q_b vdd 0 rx_slicer
cq q 0 10f
cq_b q_b 0 10f
.ends decision_test

xcm740 clk_cm740 q_cm740 inn_cm740 vdd vddq decision_test vcm=0.74
xcm1260 clk_cm1260 q_cm1260 inn_cm1260 vdd vddq decision_test vcm=1.26
xcm1890 clk_cm1890 q_cm1890 inn_cm1890 vdd vddq decision_test vcm=1.89

* OFFSET RAMP
* The pad rises by ramp_span over ramp_cycles clock cycles, centred on the reference.
.subckt offset_test q inp inn vdd vddq vcm=1
vlevel level 0 pwl(0 {vcm-ramp_span/2} 1n {vcm-ramp_span/2} {1n+ramp_cycles*1.25n} {vcm+ramp_span/2})
xpad level inp vddq pad_feed
vreference reference 0 {vcm}
rreference reference inn {vref_r}
creference inn 0 {vref_c}
xclock clk vdd clock_feed
xslicer inp inn clk q q_b vdd 0 rx_slicer
cq q 0 10f
cq_b q_b 0 10f
.ends offset_test

xoffset740 ramp_q_cm740 ramp_inp_cm740 ramp_inn_cm740 vdd vddq offset_test vcm=0.74
xoffset1260 ramp_q_cm1260 ramp_inp_cm1260 ramp_inn_cm1260 vdd vddq offset_test vcm=1.26
xoffset1890 ramp_q_cm1890 ramp_inp_cm1890 ramp_inn_cm1890 vdd vddq offset_test vcm=1.89

.control
set num_threads=1
tran 1p 84n 0 5p
linearize
let half = v(vdd)[0] / 2
let cq_worst = 0
let kick_worst = 0
let errors = 0
let offset_worst = 0

* DECISIONS AND CLOCK-TO-Q
* Rising clock edges cross mid-supply about 1050 ps + k x 1250 ps, and q is judged just before the next edge.
compose expected values 0 1 0 1 0 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
foreach cm 740 1260 1890
  let clock_v = v(clk_cm$cm)
  let q_v = v(q_cm$cm)
  let inn_v = v(inn_cm$cm)
  let cq_cm = 0
  let k = 1
  while k < 66
    let start = 1050 + k * 1250
    let clock_window = clock_v[start - 200, start + 200]
    let edge = start - 200 + length(clock_window) * mean(clock_window lt half)
    let q_window = q_v[edge, start + 1150]
    if expected[k] ne expected[k - 1]
      if expected[k] > 0
        let delay = length(q_window) * mean(q_window lt half)
      else
        let delay = length(q_window) * mean(q_window gt half)
      end
      if delay > cq_cm
        let cq_cm = delay
      end
    end
    if (q_v[start + 1150] gt half) ne expected[k]
      let errors = errors + 1
    end
    let k = k + 1
  end
  echo "rx_slicer_clk_to_q_ps_cm$cm = $&cq_cm"
  let cq_worst = max(cq_worst, cq_cm)

  * kickback against the Vref source
  * The window starts after six time constants of the Vref filter, so the start-up drift is gone.
  let kick = 1000 * vecmax(abs(inn_v[62000, 84000] - $cm / 1000))
  echo "rx_slicer_kickback_mv_cm$cm = $&kick"
  let kick_worst = max(kick_worst, kick)

  * offset from the first cycle that decides high on the ramp
  let ramp_q = v(ramp_q_cm$cm)
  let ramp_inp = v(ramp_inp_cm$cm)
  let k = 1
  let found = 0
  while k < 66
    let start = 1050 + k * 1250
    if found eq 0
      if ramp_q[start + 1150] gt half
        let found = 1
        let offset = 1000 * (ramp_inp[start] - $cm / 1000)
      end
    end
    let k = k + 1
  end
  if found eq 0
    let offset = 1000
  end
  echo "rx_slicer_offset_mv_cm$cm = $&offset"
  if abs(offset) > abs(offset_worst)
    let offset_worst = offset
  end
end
* CLOCK LOAD
* Charge drawn from the clock source over one settled rising edge, as an equivalent capacitance.
let clock_current = v.xcm1260.xclock.vclock#branch
let clock_edge = clock_current[50800, 51600]
let clock_cap = -1e15 * mean(clock_edge) * length(clock_edge) * 1e-12 / v(vdd)[0]
echo "rx_slicer_clock_cap_ff = $&clock_cap"

echo "rx_slicer_clk_to_q_ps = $&cq_worst"
echo "rx_slicer_kickback_mv = $&kick_worst"
echo "rx_slicer_errors = $&errors"
echo "rx_slicer_offset_mv = $&offset_worst"
.endc

.end
