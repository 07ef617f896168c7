rx_slicer and rx_slicer_low decisions, clock-to-q, memory, kickback and offset over input common mode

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
.subckt decision_feed clk inp inn reference vdd vddq vcm=1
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
.ends decision_feed

* OFFSET RAMP
* The pad rises by ramp_span over ramp_cycles clock cycles, centred on the reference.
.subckt ramp_feed clk inp inn reference vdd vddq vcm=1
vlevel level 0 pwl(0 {vcm-ramp_span/2} 1n {vcm-ramp_span/2} {1n+ramp_cycles*1.25n} {vcm+ramp_span/2})
xpad level inp vddq pad_feed
vreference reference 0 {vcm}
rreference reference inn {vref_r}
creference inn 0 {vref_c}
xclock clk vdd clock_feed
.ends ramp_feed

* HIGH AND MIDDLE THRESHOLDS
* rx_slicer serves thresholds from 0.7 x 1.71 V - 0.24 V (the middle DAC's lowest code) up to 1.89 V.
xfeed_high950 clk_high950 inp_high950 inn_high950 reference_high950 vdd vddq decision_feed vcm=0.95
xfeed_high1260 clk_high1260 inp_high1260 inn_high1260 reference_high1260 vdd vddq decision_feed vcm=1.26
xfeed_high1620 clk_high1620 inp_high1620 inn_high1620 reference_high1620 vdd vddq decision_feed vcm=1.62
xfeed_high1890 clk_high1890 inp_high1890 inn_high1890 reference_high1890 vdd vddq decision_feed vcm=1.89
xslicer_high950 inp_high950 inn_high950 clk_high950 q_high950 q_b_high950 vdd 0 rx_slicer
xslicer_high1260 inp_high1260 inn_high1260 clk_high1260 q_high1260 q_b_high1260 vdd 0 rx_slicer
xslicer_high1620 inp_high1620 inn_high1620 clk_high1620 q_high1620 q_b_high1620 vdd 0 rx_slicer
xslicer_high1890 inp_high1890 inn_high1890 clk_high1890 q_high1890 q_b_high1890 vdd 0 rx_slicer

* LOW THRESHOLD
* rx_slicer_low serves 0.74 V up to 0.5 x 1.89 V + 0.24 V (the low DAC's highest code).
xfeed_low740 clk_low740 inp_low740 inn_low740 reference_low740 vdd vddq decision_feed vcm=0.74
xfeed_low900 clk_low900 inp_low900 inn_low900 reference_low900 vdd vddq decision_feed vcm=0.90
xfeed_low1050 clk_low1050 inp_low1050 inn_low1050 reference_low1050 vdd vddq decision_feed vcm=1.05
xfeed_low1200 clk_low1200 inp_low1200 inn_low1200 reference_low1200 vdd vddq decision_feed vcm=1.20
xslicer_low740 inp_low740 inn_low740 clk_low740 q_low740 q_b_low740 vdd 0 rx_slicer_low
xslicer_low900 inp_low900 inn_low900 clk_low900 q_low900 q_b_low900 vdd 0 rx_slicer_low
xslicer_low1050 inp_low1050 inn_low1050 clk_low1050 q_low1050 q_b_low1050 vdd 0 rx_slicer_low
xslicer_low1200 inp_low1200 inn_low1200 clk_low1200 q_low1200 q_b_low1200 vdd 0 rx_slicer_low

* OFFSET RAMPS
xfeed_ramp_high clk_ramp_high inp_ramp_high inn_ramp_high reference_ramp_high vdd vddq ramp_feed vcm=1.26
xfeed_ramp_low clk_ramp_low inp_ramp_low inn_ramp_low reference_ramp_low vdd vddq ramp_feed vcm=0.90
xslicer_ramp_high inp_ramp_high inn_ramp_high clk_ramp_high q_ramp_high q_b_ramp_high vdd 0 rx_slicer
xslicer_ramp_low inp_ramp_low inn_ramp_low clk_ramp_low q_ramp_low q_b_ramp_low vdd 0 rx_slicer_low

* DEMUX LOADS
cq_high950 q_high950 0 10f
cq_high1260 q_high1260 0 10f
cq_high1620 q_high1620 0 10f
cq_high1890 q_high1890 0 10f
cq_low740 q_low740 0 10f
cq_low900 q_low900 0 10f
cq_low1050 q_low1050 0 10f
cq_low1200 q_low1200 0 10f
cq_ramp_high q_ramp_high 0 10f
cq_ramp_low q_ramp_low 0 10f
cq_b_high950 q_b_high950 0 10f
cq_b_high1260 q_b_high1260 0 10f
cq_b_high1620 q_b_high1620 0 10f
cq_b_high1890 q_b_high1890 0 10f
cq_b_low740 q_b_low740 0 10f
cq_b_low900 q_b_low900 0 10f
cq_b_low1050 q_b_low1050 0 10f
cq_b_low1200 q_b_low1200 0 10f
cq_b_ramp_high q_b_ramp_high 0 10f
cq_b_ramp_low q_b_ramp_low 0 10f

.control
set num_threads=1
compose expected values 0 1 0 1 0 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
compose low_flavour values 0 0 0 0 1 1 1 1

* The first pass runs at the corner's own temperature, then both ends of the junction range.
foreach pass 1 2 3
  set suffix = ""
  if $pass = 2
    option temp=-40
    set suffix = "_cold"
  end
  if $pass = 3
    option temp=105
    set suffix = "_hot"
  end
  tran 1p 84n 0 5p
  linearize
  let half = v(vdd)[0] / 2
  let cq_high = 0
  let cq_low = 0
  let memory = 0
  let kick_worst = 0
  let errors = 0
  let index = 0

  * DECISIONS, CLOCK-TO-Q AND MEMORY
  * Rising clock edges cross mid-supply about 1050 ps + k x 1250 ps, and q is judged just before the next edge.
  * Memory is the spread of clock to q over every transition, both directions, with runs of one to seven before it.
  foreach tag high950 high1260 high1620 high1890 low740 low900 low1050 low1200
    let clock_v = v(clk_$tag)
    let q_v = v(q_$tag)
    let inn_v = v(inn_$tag)
    let reference_v = v(reference_$tag)
    let cq_slowest = 0
    let cq_fastest = 1e6
    let k = 1
    while k < 66
      let start = 1050 + k * 1250
      let clock_window = clock_v[start - 200, start + 200]
      let edge = start - 200 + length(clock_window) * mean(clock_window lt half)
      if expected[k] ne expected[k - 1]
        let q_window = q_v[edge, start + 1150]
        if expected[k] > 0
          let delay = length(q_window) * mean(q_window lt half)
        else
          let delay = length(q_window) * mean(q_window gt half)
        end
        let cq_slowest = max(cq_slowest, delay)
        let cq_fastest = min(cq_fastest, delay)
      end
      if (q_v[start + 1150] gt half) ne expected[k]
        let errors = errors + 1
      end
      let k = k + 1
    end
    echo "clk_to_q_ps_$tag$suffix = $&cq_slowest"
    if low_flavour[index] > 0
      let cq_low = max(cq_low, cq_slowest)
    else
      let cq_high = max(cq_high, cq_slowest)
    end
    let memory = max(memory, cq_slowest - cq_fastest)

    * kickback against the Vref source
    * The window starts after six time constants of the Vref filter, so the start-up drift is gone.
    let kick = 1000 * vecmax(abs(inn_v[62000, 84000] - reference_v[62000, 84000]))
    echo "kickback_mv_$tag$suffix = $&kick"
    let kick_worst = max(kick_worst, kick)
    let index = index + 1
  end

  * OFFSET AT NOMINAL SIZES
  * The first cycle that decides high on the ramp gives the offset, counted from the Vref source.
  foreach tag ramp_high ramp_low
    let ramp_q = v(q_$tag)
    let ramp_inp = v(inp_$tag)
    let reference_v = v(reference_$tag)
    let offset = 1000
    let found = 0
    let k = 1
    while k < 66
      let start = 1050 + k * 1250
      if found eq 0
        if ramp_q[start + 1150] gt half
          let found = 1
          let offset = 1000 * (ramp_inp[start] - reference_v[start])
        end
      end
      let k = k + 1
    end
    echo "offset_mv_$tag$suffix = $&offset"
  end

  * CLOCK LOAD
  * Charge drawn from the clock source over one settled rising edge, as an equivalent capacitance.
  let clock_current = v.xfeed_high1260.xclock.vclock#branch
  let clock_edge = clock_current[50800, 51600]
  let clock_cap = -1e15 * mean(clock_edge) * length(clock_edge) * 1e-12 / v(vdd)[0]
  echo "rx_slicer_clock_cap_ff$suffix = $&clock_cap"
  let clock_current = v.xfeed_low900.xclock.vclock#branch
  let clock_edge = clock_current[50800, 51600]
  let clock_cap = -1e15 * mean(clock_edge) * length(clock_edge) * 1e-12 / v(vdd)[0]
  echo "rx_slicer_low_clock_cap_ff$suffix = $&clock_cap"

  echo "rx_slicer_clk_to_q_ps$suffix = $&cq_high"
  echo "rx_slicer_low_clk_to_q_ps$suffix = $&cq_low"
  echo "rx_slicer_memory_ps$suffix = $&memory"
  echo "rx_slicer_kickback_mv$suffix = $&kick_worst"
  echo "rx_slicer_errors$suffix = $&errors"
end

.endc

.end
