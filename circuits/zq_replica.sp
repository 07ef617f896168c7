.subckt zq_replica zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 en pd_step zq mid sense half vddq vss

* Each replica leg is half a tx_driver segment leg: the same resistor widths at twice the length,
* and switches of half the width, so every node sits at the segment's voltage at VDDQ/2.
* A base is sixteen units, four in series of four in parallel, because one unit's 2.5 % mismatch
* sigma in the kit would take most of the replica's 2 % budget. The array's is 0.6 %.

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
xzq_switch zq_rail en_b vddq vddq sky130_fd_pr__pfet_01v8 w=175 l=0.15 ad=50.75 as=50.75 pd=350.6 ps=350.6 $ half of the segment's pull-up switch
xzq_base0_0 zq zq_base1 sky130_fd_pr__res_generic_po w=2 l=11.6 $ each unit 288 ohm, twice the segment's base, so the array is 288 ohm
xzq_base0_1 zq zq_base1 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base0_2 zq zq_base1 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base0_3 zq zq_base1 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base1_0 zq_base1 zq_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base1_1 zq_base1 zq_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base1_2 zq_base1 zq_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base1_3 zq_base1 zq_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base2_0 zq_base2 zq_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base2_1 zq_base2 zq_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base2_2 zq_base2 zq_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base2_3 zq_base2 zq_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base3_0 zq_base3 zq_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base3_1 zq_base3 zq_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base3_2 zq_base3 zq_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_base3_3 zq_base3 zq_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xzq_trim0 zq zq_trim0 sky130_fd_pr__res_generic_po w=1 l=208.16 $ weight 1
xzq_trim_switch0 zq_trim0 up_enable_b0 zq_rail vddq sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ half of the segment's
xzq_trim1 zq zq_trim1 sky130_fd_pr__res_generic_po w=1 l=104.08 $ weight 2
xzq_trim_switch1 zq_trim1 up_enable_b1 zq_rail vddq sky130_fd_pr__pfet_01v8 w=3.55 l=0.15 ad=1.029 as=1.029 pd=7.68 ps=7.68 $ half of the segment's
xzq_trim2 zq zq_trim2 sky130_fd_pr__res_generic_po w=1 l=52.04 $ weight 4
xzq_trim_switch2 zq_trim2 up_enable_b2 zq_rail vddq sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ half of the segment's
xzq_trim3 zq zq_trim3 sky130_fd_pr__res_generic_po w=2 l=53.58 $ weight 8
xzq_trim_switch3 zq_trim3 up_enable_b3 zq_rail vddq sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 ad=4.118 as=4.118 pd=28.98 ps=28.98 $ half of the segment's
xzq_trim4 zq zq_trim4 sky130_fd_pr__res_generic_po w=2 l=26.8 $ weight 16
xzq_trim_switch4 zq_trim4 up_enable_b4 zq_rail vddq sky130_fd_pr__pfet_01v8 w=28.45 l=0.15 ad=8.25 as=8.25 pd=57.48 ps=57.48 $ half of the segment's
czq_rail zq_rail vss 10f $ wire estimate

* PULL-UP TO MID
* A copy of the pull-up to zq, so the pull-down is matched against the pull-up the first step found.
xmid_switch mid_rail en_b vddq vddq sky130_fd_pr__pfet_01v8 w=175 l=0.15 ad=50.75 as=50.75 pd=350.6 ps=350.6 $ same as xzq_switch
xmid_base0_0 mid mid_base1 sky130_fd_pr__res_generic_po w=2 l=11.6 $ same as the zq base array
xmid_base0_1 mid mid_base1 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base0_2 mid mid_base1 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base0_3 mid mid_base1 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base1_0 mid_base1 mid_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base1_1 mid_base1 mid_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base1_2 mid_base1 mid_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base1_3 mid_base1 mid_base2 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base2_0 mid_base2 mid_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base2_1 mid_base2 mid_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base2_2 mid_base2 mid_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base2_3 mid_base2 mid_base3 sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base3_0 mid_base3 mid_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base3_1 mid_base3 mid_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base3_2 mid_base3 mid_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_base3_3 mid_base3 mid_rail sky130_fd_pr__res_generic_po w=2 l=11.6
xmid_trim0 mid mid_trim0 sky130_fd_pr__res_generic_po w=1 l=208.16 $ weight 1
xmid_trim_switch0 mid_trim0 up_enable_b0 mid_rail vddq sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same as xzq_trim_switch0
xmid_trim1 mid mid_trim1 sky130_fd_pr__res_generic_po w=1 l=104.08 $ weight 2
xmid_trim_switch1 mid_trim1 up_enable_b1 mid_rail vddq sky130_fd_pr__pfet_01v8 w=3.55 l=0.15 ad=1.029 as=1.029 pd=7.68 ps=7.68 $ same as xzq_trim_switch1
xmid_trim2 mid mid_trim2 sky130_fd_pr__res_generic_po w=1 l=52.04 $ weight 4
xmid_trim_switch2 mid_trim2 up_enable_b2 mid_rail vddq sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78 $ same as xzq_trim_switch2
xmid_trim3 mid mid_trim3 sky130_fd_pr__res_generic_po w=2 l=53.58 $ weight 8
xmid_trim_switch3 mid_trim3 up_enable_b3 mid_rail vddq sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 ad=4.118 as=4.118 pd=28.98 ps=28.98 $ same as xzq_trim_switch3
xmid_trim4 mid mid_trim4 sky130_fd_pr__res_generic_po w=2 l=26.8 $ weight 16
xmid_trim_switch4 mid_trim4 up_enable_b4 mid_rail vddq sky130_fd_pr__pfet_01v8 w=28.45 l=0.15 ad=8.25 as=8.25 pd=57.48 ps=57.48 $ same as xzq_trim_switch4
cmid_rail mid_rail vss 10f $ wire estimate

* PULL-DOWN FROM MID
xdown_switch down_rail en_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ half of the segment's pull-down switch
xdown_base0_0 mid down_base1 sky130_fd_pr__res_generic_po w=2 l=11.94 $ each unit 296 ohm, twice the segment's base, so the array is 296 ohm
xdown_base0_1 mid down_base1 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base0_2 mid down_base1 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base0_3 mid down_base1 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base1_0 down_base1 down_base2 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base1_1 down_base1 down_base2 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base1_2 down_base1 down_base2 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base1_3 down_base1 down_base2 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base2_0 down_base2 down_base3 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base2_1 down_base2 down_base3 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base2_2 down_base2 down_base3 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base2_3 down_base2 down_base3 sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base3_0 down_base3 down_rail sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base3_1 down_base3 down_rail sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base3_2 down_base3 down_rail sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_base3_3 down_base3 down_rail sky130_fd_pr__res_generic_po w=2 l=11.94
xdown_trim0 mid down_trim0 sky130_fd_pr__res_generic_po w=1 l=254.16 $ weight 1
xdown_trim_switch0 down_trim0 down_enable0 down_rail vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ half of the segment's
xdown_trim1 mid down_trim1 sky130_fd_pr__res_generic_po w=1 l=127.08 $ weight 2
xdown_trim_switch1 down_trim1 down_enable1 down_rail vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ half of the segment's
xdown_trim2 mid down_trim2 sky130_fd_pr__res_generic_po w=1 l=63.54 $ weight 4
xdown_trim_switch2 down_trim2 down_enable2 down_rail vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ half of the segment's
xdown_trim3 mid down_trim3 sky130_fd_pr__res_generic_po w=2 l=65.42 $ weight 8
xdown_trim_switch3 down_trim3 down_enable3 down_rail vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ half of the segment's
xdown_trim4 mid down_trim4 sky130_fd_pr__res_generic_po w=2 l=32.72 $ weight 16
xdown_trim_switch4 down_trim4 down_enable4 down_rail vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 ad=5.336 as=5.336 pd=37.38 ps=37.38 $ half of the segment's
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
