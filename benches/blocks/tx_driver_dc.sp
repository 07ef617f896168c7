tx_driver DC resistance and ZQ code sweep at VDDQ/2

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* CODE LINES
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0

* ONE SEGMENT PULLING UP, ONE PULLING DOWN
Xleg_up lo lo lo hi lo lo lo pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_leg_up vdd vddq 0 tx_driver
Xleg_down hi lo lo hi lo lo lo pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_leg_down vdd vddq 0 tx_driver

* WHOLE DRIVER AND ODT
Xdriver_up lo lo lo hi hi hi lo pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_driver_up vdd vddq 0 tx_driver
Xdriver_down hi hi hi hi hi hi lo pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_driver_down vdd vddq 0 tx_driver
Xodt hi hi hi lo lo lo hi pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad_odt vdd vddq 0 tx_driver

* STATIC LOGIC LEVELS
Rhi vdd hi 500
Rlo lo 0 500

* PADS HELD AT VDDQ/2
Vleg_up pad_leg_up 0 {vddq/2}
Vleg_down pad_leg_down 0 {vddq/2}
Vdriver_up pad_driver_up 0 {vddq/2}
Vdriver_down pad_driver_down 0 {vddq/2}
Vodt pad_odt 0 {vddq/2}

.control
set num_threads=1
op
let vdd_level = v(vdd)
let half = v(vddq)/2
setplot const
let vdd_level = op.vdd_level
let half = op.half
let up_ohm = vector(32)
let down_ohm = vector(32)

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

  * LEG SWEEP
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
    let up = v(vddq)/2/i(vleg_up)
    let down = -v(vddq)/2/i(vleg_down)
    setplot const
    let up_ohm[code] = op.up
    let down_ohm[code] = op.down
    let code = code + 1
  end

  * NEAREST CODE AND LARGEST STEP
  let up_code = 0
  let down_code = 0
  let step_max = 0
  let code = 1
  while code < 32
    if abs(up_ohm[code] - 120) < abs(up_ohm[up_code] - 120)
      let up_code = code
    end
    if abs(down_ohm[code] - 120) < abs(down_ohm[down_code] - 120)
      let down_code = code
    end
    let up_step = 100*(up_ohm[code - 1]/up_ohm[code] - 1)
    let down_step = 100*(down_ohm[code - 1]/down_ohm[code] - 1)
    let step_max = max(step_max, max(up_step, down_step))
    let code = code + 1
  end

  * WHOLE DRIVER AT THE CHOSEN CODES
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
  op
  let pullup = v(vddq)/2/i(vdriver_up)
  let pulldown = -v(vddq)/2/i(vdriver_down)
  let odt = v(vddq)/2/i(vodt)
  setplot const
  let pullup = op.pullup
  let pulldown = op.pulldown
  let odt = op.odt
  let up_weak = up_ohm[0]
  let up_strong = up_ohm[31]
  let down_weak = down_ohm[0]
  let down_strong = down_ohm[31]
  echo "zq_pu_code$suffix = $&up_code"
  echo "zq_pd_code$suffix = $&down_code"
  echo "driver_pullup_ohm$suffix = $&pullup"
  echo "driver_pulldown_ohm$suffix = $&pulldown"
  echo "odt_ohm$suffix = $&odt"
  echo "leg_pullup_code0_ohm$suffix = $&up_weak"
  echo "leg_pullup_code31_ohm$suffix = $&up_strong"
  echo "leg_pulldown_code0_ohm$suffix = $&down_weak"
  echo "leg_pulldown_code31_ohm$suffix = $&down_strong"
  echo "trim_step_max_pct$suffix = $&step_max"
end
.endc
.end
