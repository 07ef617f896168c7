.subckt zq_replica zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 en pd_step zq mid sense half vddq vss

* Each replica leg is half a tx_driver segment leg: each of the segment's resistors twice over in
* series, and switches of half the width, so every node sits at the segment's voltage at VDDQ/2.
* The weight-1 trim switch is half the segment's unit width, and the other trim switches keep
* the unit with half as many.

* ENABLES
xen_b_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xen_b_p en_b en vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xen_on_n en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xen_on_p en_on en_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xstep_b_n step_b pd_step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xstep_b_p step_b pd_step vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xstep_on_n step_on step_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xstep_on_p step_on step_b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static

* TRIM ENABLES
* Driven from VDDQ like the driver's, so the switches see the driver's gate voltages.
xup_enable0_n up_enable_b0 zq_pu0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xup_enable0_p up_enable_b0 zq_pu0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xup_enable1_n up_enable_b1 zq_pu1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xup_enable1_p up_enable_b1 zq_pu1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xup_enable2_n up_enable_b2 zq_pu2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xup_enable2_p up_enable_b2 zq_pu2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xup_enable3_n up_enable_b3 zq_pu3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xup_enable3_p up_enable_b3 zq_pu3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xup_enable4_n up_enable_b4 zq_pu4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xup_enable4_p up_enable_b4 zq_pu4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable_pre0_n down_enable_b0 zq_pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable_pre0_p down_enable_b0 zq_pd0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable0_n down_enable0 down_enable_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable0_p down_enable0 down_enable_b0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable_pre1_n down_enable_b1 zq_pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable_pre1_p down_enable_b1 zq_pd1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable1_n down_enable1 down_enable_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable1_p down_enable1 down_enable_b1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable_pre2_n down_enable_b2 zq_pd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable_pre2_p down_enable_b2 zq_pd2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable2_n down_enable2 down_enable_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable2_p down_enable2 down_enable_b2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable_pre3_n down_enable_b3 zq_pd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable_pre3_p down_enable_b3 zq_pd3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable3_n down_enable3 down_enable_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable3_p down_enable3 down_enable_b3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable_pre4_n down_enable_b4 zq_pd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable_pre4_p down_enable_b4 zq_pd4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xdown_enable4_n down_enable4 down_enable_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xdown_enable4_p down_enable4 down_enable_b4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static

* PULL-UP TO ZQ
xzq_switch zq_rail en_b vddq vddq sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=25 ad=22.62 as=22.62 pd=163.54 ps=163.54 $ half of the segment's switch, half as many fingers
xzq_base_a zq zq_base vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28 $ the segment's base, twice in series
xzq_base_b zq_base zq_rail vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28
xzq_trim0_a zq zq_trim0_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1 $ weight 1, the segment's trim twice in series
xzq_trim0_b zq_trim0_half zq_trim0 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1
xzq_trim_switch0 zq_trim0 up_enable_b0 zq_rail vddq sky130_fd_pr__pfet_01v8 w=1.27 l=0.15 mult=1 m=1 ad=0.368 as=0.368 pd=3.12 ps=3.12 $ half the segment's unit width
xzq_trim1_a zq zq_trim1_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2 $ weight 2
xzq_trim1_b zq_trim1_half zq_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2
xzq_trim_switch1 zq_trim1 up_enable_b1 zq_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=1 m=1 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ half of the segment's, in units
xzq_trim2_a zq zq_trim2_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4 $ weight 4
xzq_trim2_b zq_trim2_half zq_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4
xzq_trim_switch2 zq_trim2 up_enable_b2 zq_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=2 m=2 ad=0.368 as=0.737 pd=2.83 ps=5.66
xzq_trim3_a zq zq_trim3_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8 $ weight 8
xzq_trim3_b zq_trim3_half zq_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8
xzq_trim_switch3 zq_trim3 up_enable_b3 zq_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=4 m=4 ad=0.368 as=0.552 pd=2.83 ps=4.25
xzq_trim4_a zq zq_trim4_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16 $ weight 16
xzq_trim4_b zq_trim4_half zq_trim4 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16
xzq_trim_switch4 zq_trim4 up_enable_b4 zq_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=8 m=8 ad=0.368 as=0.46 pd=2.83 ps=3.54
czq_rail zq_rail vss 10f $ wire estimate

* PULL-UP TO MID
* A copy of the pull-up to zq, so the pull-down is matched against the pull-up the first step found.
xmid_switch mid_rail en_b vddq vddq sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=25 ad=22.62 as=22.62 pd=163.54 ps=163.54 $ same as xzq_switch
xmid_base_a mid mid_base vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28 $ same as the zq base
xmid_base_b mid_base mid_rail vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28
xmid_trim0_a mid mid_trim0_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1 $ weight 1, the segment's trim twice in series
xmid_trim0_b mid_trim0_half mid_trim0 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1
xmid_trim_switch0 mid_trim0 up_enable_b0 mid_rail vddq sky130_fd_pr__pfet_01v8 w=1.27 l=0.15 mult=1 m=1 ad=0.368 as=0.368 pd=3.12 ps=3.12 $ half the segment's unit width
xmid_trim1_a mid mid_trim1_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2 $ weight 2
xmid_trim1_b mid_trim1_half mid_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2
xmid_trim_switch1 mid_trim1 up_enable_b1 mid_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=1 m=1 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ half of the segment's, in units
xmid_trim2_a mid mid_trim2_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4 $ weight 4
xmid_trim2_b mid_trim2_half mid_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4
xmid_trim_switch2 mid_trim2 up_enable_b2 mid_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=2 m=2 ad=0.368 as=0.737 pd=2.83 ps=5.66
xmid_trim3_a mid mid_trim3_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8 $ weight 8
xmid_trim3_b mid_trim3_half mid_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8
xmid_trim_switch3 mid_trim3 up_enable_b3 mid_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=4 m=4 ad=0.368 as=0.552 pd=2.83 ps=4.25
xmid_trim4_a mid mid_trim4_half vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16 $ weight 16
xmid_trim4_b mid_trim4_half mid_trim4 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16
xmid_trim_switch4 mid_trim4 up_enable_b4 mid_rail vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=8 m=8 ad=0.368 as=0.46 pd=2.83 ps=3.54
cmid_rail mid_rail vss 10f $ wire estimate

* PULL-DOWN FROM MID
xdown_switch down_rail en_on vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ half of the segment's switch, half as many fingers
xdown_base_a mid down_base vss sky130_fd_pr__res_high_po w=0.35 l=3.132 mult=28 m=28 $ the segment's base, twice in series
xdown_base_b down_base down_rail vss sky130_fd_pr__res_high_po w=0.35 l=3.132 mult=28 m=28
xdown_trim0_a mid down_trim0_half vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=1 m=1 $ weight 1, the segment's trim twice in series
xdown_trim0_b down_trim0_half down_trim0 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=1 m=1
xdown_trim_switch0 down_trim0 down_enable0 down_rail vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 mult=1 m=1 ad=0.131 as=0.131 pd=1.48 ps=1.48 $ half the segment's unit width
xdown_trim1_a mid down_trim1_half vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=2 m=2 $ weight 2
xdown_trim1_b down_trim1_half down_trim1 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=2 m=2
xdown_trim_switch1 down_trim1 down_enable1 down_rail vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ half of the segment's, in units
xdown_trim2_a mid down_trim2_half vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=4 m=4 $ weight 4
xdown_trim2_b down_trim2_half down_trim2 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=4 m=4
xdown_trim_switch2 down_trim2 down_enable2 down_rail vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=2 m=2 ad=0.131 as=0.261 pd=1.19 ps=2.38
xdown_trim3_a mid down_trim3_half vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=8 m=8 $ weight 8
xdown_trim3_b down_trim3_half down_trim3 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=8 m=8
xdown_trim_switch3 down_trim3 down_enable3 down_rail vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=4 m=4 ad=0.131 as=0.196 pd=1.19 ps=1.78
xdown_trim4_a mid down_trim4_half vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=16 m=16 $ weight 16
xdown_trim4_b down_trim4_half down_trim4 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=16 m=16
xdown_trim_switch4 down_trim4 down_enable4 down_rail vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=8 m=8 ad=0.131 as=0.163 pd=1.19 ps=1.49
cdown_rail down_rail vss 10f $ wire estimate
cmid mid vss 20f $ wire estimate

* SENSE SELECT
* The comparator sees zq in the pull-up step and mid in the pull-down step on the same input,
* so its offset moves both steps alike and cancels in the pull-down.
xselect_zq_n zq step_b sense vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ with the PMOS about 1 kohm at VDDQ/2, so the 2 pF settles in 25 ns
xselect_zq_p zq step_on sense vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ both halves conduct at VDDQ/2, even at ss
xselect_mid_n mid step_on sense vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xselect_zq_n
xselect_mid_p mid step_b sense vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xselect_zq_p
xsense_filter sense vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ same 2 pF as the tap, so the comparator's kick lands alike on both inputs

* REFERENCE DIVIDER
* The lower resistor is slightly longer, so the tap sits half a trim step above VDDQ/2 and the
* search rounds to the nearest code. Head and foot switches are wide so that their unequal drops
* move the tap by less than 0.4 mV.
xhalf_head half_top en_b vddq vddq sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ about 30 ohm against 32 kohm
xhalf_top half_top half vss sky130_fd_pr__res_high_po w=2 l=100 $ about 16 kohm, 200 um2 for a 0.15 % sigma
xhalf_bottom half half_foot vss sky130_fd_pr__res_high_po w=2 l=100.9 $ 0.9 % longer, the tap 3.6 mV above VDDQ/2 at tt, half of a step near code 13
xhalf_foot half_foot en_on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 20 ohm
xhalf_filter half vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF holds the tap against the comparator's kick
.ends zq_replica
