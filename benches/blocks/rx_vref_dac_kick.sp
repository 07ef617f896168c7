rx_vref_dac kickback from the slicer it feeds

.param swing=0.06

* SUPPLIES
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}

* STATIC BITS
vone one_source 0 {vdd}
rone one_source one 500
rzero zero 0 500

* CLOCK
* 800 MHz through 50 ohm with 100 ps edges, held low for the first 5 ns.
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 525p 1.25n)
rclock clock_source clk 50

* PAD NETWORK
* The channel source drives 40 ohm into the pad beside the 60 ohm ODT; its value puts the pad at the level.
.subckt pad_feed level inp vddq
bchannel source 0 v = (v(level) - 0.4 * v(vddq)) / 0.6
rchannel source pad 40
rtermination pad vddq 60
cpad pad 0 250f
rcdm pad inp 50
.ends pad_feed

* ONE SLICER ON ITS DAC
* PRBS7 data of +-swing about the threshold, moving half a cycle after each rising clock edge.
.subckt kick_test clk vref bit3 vdd vddq one zero fraction=0.9
.param low={fraction*vddq - swing}
.param high={fraction*vddq + swing}
vlevel level 0 pwl(
+ 0 {low} 5595p {low} 5655p {high} 8095p {high} 8155p {low}
+ 9345p {low} 9405p {high} 14345p {high} 14405p {low}
+ 15595p {low} 15655p {high} 18095p {high} 18155p {low}
+ 21845p {low} 21905p {high} 24345p {high} 24405p {low}
+ 25595p {low} 25655p {high} 26845p {high} 26905p {low}
+ 29345p {low} 29405p {high} 30595p {high} 30655p {low}
+ 31845p {low} 31905p {high} 35595p {high} 35655p {low}
+ 36845p {low} 36905p {high} 40595p {high} 40655p {low}
+ 43095p {low} 43155p {high} 45595p {high} 45655p {low}
+ 48095p {low} 48155p {high} 49345p {high} 49405p {low}
+ 50595p {low} 50655p {high} 51845p {high} 51905p {low}
+ 53095p {low} 53155p {high} 54345p {high} 54405p {low}
+ 55595p {low} 55655p {high} 64345p {high} 64405p {low}
+ 71845p {low} 71905p {high} 73095p {high} 73155p {low}
+ 79345p {low} 79405p {high} 81845p {high} 81905p {low}
+ 86845p {low} 86905p {high} 88095p {high} 88155p {low}
+ 89345p {low} 89405p {high} 90595p {high} 90655p {low}
+ 94345p {low} 94405p {high} 99345p {high} 99405p {low}
+ 101845p {low} 101905p {high} 103095p {high} 103155p {low}
+ 106845p {low} 106905p {high} 108095p {high} 108155p {low}
+ 109345p {low} 109405p {high} 111845p {high} 111905p {low}
+ 114345p {low} 114405p {high})
xpad level inp vddq pad_feed
xdac zero zero zero bit3 zero one one vref vddq 0 rx_vref_dac thr={fraction}
xslicer inp vref clk q q_b vdd 0 rx_slicer
cq q 0 10f
cq_b q_b 0 10f
cvref vref 0 3f
.ends kick_test

* The high DAC sits at code 40, the others at code 32.
xhigh clk vref_high one vdd vddq one zero kick_test fraction=0.9
xmiddle clk vref_middle zero vdd vddq one zero kick_test fraction=0.7
xlow clk vref_low zero vdd vddq one zero kick_test fraction=0.5

.control
set num_threads=1
tran 2p 118n 0 10p
linearize
let dt = 2e-12
let index_before = floor(4e-9 / dt)
let index_start = floor(40e-9 / dt)
let index_end = length(v(vref_high)) - 1
let kick_worst = 0
foreach name high middle low
  let trace = v(vref_$name)
  let before = trace[index_before]
  let window = trace[index_start, index_end] - before
  let peak = 1000 * vecmax(abs(window))
  let shift = 1000 * mean(window)
  let ripple = 1000 * (vecmax(window) - vecmin(window))
  echo "kickback_mv_$name = $&peak"
  echo "kickback_shift_mv_$name = $&shift"
  echo "kickback_ripple_mv_$name = $&ripple"
  let kick_worst = max(kick_worst, peak)
end
echo "kickback_mv = $&kick_worst"
.endc

.end
