zq_replica against one tx_driver segment leg at VDDQ/2, every code

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}

* CODE LINES
* One swept source sets the code, and each bit line follows it through 1 kohm.
vcode code 0 0
bbit0 bit0_src 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor((v(code) + 0.01) / 2))
bbit1 bit1_src 0 v = {vdd} * (floor((v(code) + 0.01) / 2) - 2 * floor((v(code) + 0.01) / 4))
bbit2 bit2_src 0 v = {vdd} * (floor((v(code) + 0.01) / 4) - 2 * floor((v(code) + 0.01) / 8))
bbit3 bit3_src 0 v = {vdd} * (floor((v(code) + 0.01) / 8) - 2 * floor((v(code) + 0.01) / 16))
bbit4 bit4_src 0 v = {vdd} * floor((v(code) + 0.01) / 16)
rbit0 bit0_src bit0 1k
rbit1 bit1_src bit1 1k
rbit2 bit2_src bit2 1k
rbit3 bit3_src bit3 1k
rbit4 bit4_src bit4 1k

* STATIC LOGIC LEVELS
rhi vdd hi 1k
rlo lo 0 1k

* REPLICA WITH ZQ AND MID HELD AT VDDQ/2
xreplica bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 hi lo zq mid sense half vddq 0 zq_replica
vzq zq 0 {vddq/2}
vmid mid 0 {vddq/2}

* ONE SEGMENT PULLING UP, ONE PULLING DOWN
xleg_up lo lo lo hi lo lo lo bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 pad_up vdd vddq 0 tx_driver
xleg_down hi lo lo hi lo lo lo bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 pad_down vdd vddq 0 tx_driver
vpad_up pad_up 0 {vddq/2}
vpad_down pad_down 0 {vddq/2}

.control
set num_threads=1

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

  dc vcode 0 31 1
  let half_vddq = v(vddq)/2
  let replica_pu = half_vddq / i(vzq)
  let replica_pd = half_vddq / (i(vzq) - i(vmid))
  let leg_pu = half_vddq / i(vpad_up)
  let leg_pd = half_vddq / (-i(vpad_down))
  let track_pu = 100 * (replica_pu / (2 * leg_pu) - 1)
  let track_pd = 100 * (replica_pd / (2 * leg_pd) - 1)
  let track_pu_worst = vecmax(abs(track_pu))
  let track_pd_worst = vecmax(abs(track_pd))
  let track_pu_mean = mean(track_pu)
  let track_pd_mean = mean(track_pd)
  let pu_weak = replica_pu[0]
  let pu_strong = replica_pu[31]
  let pd_weak = replica_pd[0]
  let pd_strong = replica_pd[31]
  let tap_mv = 1000 * (v(half)[0] - half_vddq[0])
  let supply_ma = -1000 * i(vvddq)[13]
  echo "replica_pu_code0_ohm$suffix = $&pu_weak"
  echo "replica_pu_code31_ohm$suffix = $&pu_strong"
  echo "replica_pd_code0_ohm$suffix = $&pd_weak"
  echo "replica_pd_code31_ohm$suffix = $&pd_strong"
  echo "tracking_pu_worst_pct$suffix = $&track_pu_worst"
  echo "tracking_pd_worst_pct$suffix = $&track_pd_worst"
  echo "tracking_pu_mean_pct$suffix = $&track_pu_mean"
  echo "tracking_pd_mean_pct$suffix = $&track_pd_mean"
  echo "divider_tap_above_half_mv$suffix = $&tap_mv"
  let head_mv = 1000 * (v(vddq)[0] - v(xreplica.half_top)[0])
  let foot_mv = 1000 * v(xreplica.half_foot)[0]
  echo "divider_head_drop_mv$suffix = $&head_mv"
  echo "divider_foot_drop_mv$suffix = $&foot_mv"
end
.endc
.end
