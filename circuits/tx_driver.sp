.subckt tx_driver t0 t1 t2 seg_en0 seg_en1 seg_en2 odt_en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 pad vdd vddq vss

* SHARED CONTROL
Xodt_n odt_off odt_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xodt_p odt_off odt_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static

* TRIM ENABLES
* The pull-up enables are driven from VDDQ so that they turn fully off when VDD sits below VDDQ.
Xup_enable0_n up_enable_b0 zq_pu0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xup_enable0_p up_enable_b0 zq_pu0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xup_enable1_n up_enable_b1 zq_pu1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xup_enable1_p up_enable_b1 zq_pu1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xup_enable2_n up_enable_b2 zq_pu2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xup_enable2_p up_enable_b2 zq_pu2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xup_enable3_n up_enable_b3 zq_pu3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xup_enable3_p up_enable_b3 zq_pu3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xup_enable4_n up_enable_b4 zq_pu4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xup_enable4_p up_enable_b4 zq_pu4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre0_n down_enable_b0 zq_pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable_pre0_p down_enable_b0 zq_pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable0_n down_enable0 down_enable_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable0_p down_enable0 down_enable_b0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre1_n down_enable_b1 zq_pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable_pre1_p down_enable_b1 zq_pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable1_n down_enable1 down_enable_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable1_p down_enable1 down_enable_b1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre2_n down_enable_b2 zq_pd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable_pre2_p down_enable_b2 zq_pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable2_n down_enable2 down_enable_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable2_p down_enable2 down_enable_b2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre3_n down_enable_b3 zq_pd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable_pre3_p down_enable_b3 zq_pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable3_n down_enable3 down_enable_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable3_p down_enable3 down_enable_b3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre4_n down_enable_b4 zq_pd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable_pre4_p down_enable_b4 zq_pd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable4_n down_enable4 down_enable_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable4_p down_enable4 down_enable_b4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Cup_enable_wire0 up_enable_b0 vss 10f $ wire estimate
Cdown_enable_wire0 down_enable0 vss 10f $ wire estimate
Cup_enable_wire1 up_enable_b1 vss 10f $ wire estimate
Cdown_enable_wire1 down_enable1 vss 10f $ wire estimate
Cup_enable_wire2 up_enable_b2 vss 10f $ wire estimate
Cdown_enable_wire2 down_enable2 vss 10f $ wire estimate
Cup_enable_wire3 up_enable_b3 vss 10f $ wire estimate
Cdown_enable_wire3 down_enable3 vss 10f $ wire estimate
Cup_enable_wire4 up_enable_b4 vss 10f $ wire estimate
Cdown_enable_wire4 down_enable4 vss 10f $ wire estimate

* SEGMENT 0 PRE-DRIVER
Xt_b0_n t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the wider AOI input
Xt_b0_p t0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the wider AOI input
Xdown_nand0_na down_b0 t0 down_s1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand0_nb down_s1_0 seg_en0 down_s2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand0_nc down_s2_0 odt_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand0_pa down_b0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xdown_nand0_pb down_b0 seg_en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xdown_nand0_pc down_b0 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xup_aoi0_na up_b0 seg_en0 up_s1_0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls up_b down quickly, up_b also gates the clamp
Xup_aoi0_nb up_s1_0 t0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls up_b down quickly, up_b also gates the clamp
Xup_aoi0_nc up_b0 odt_en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls up_b down quickly, up_b also gates the clamp
Xup_aoi0_pa up_b0 seg_en0 up_p0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-off of the pull-up
Xup_aoi0_pb up_b0 t0_b up_p0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-off of the pull-up
Xup_aoi0_pc up_p0 odt_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-off of the pull-up
Xdown_a0_n down_a0 down_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ early fall starts the turn-off
Xdown_a0_p down_a0 down_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, first taper stage
Xdown_c0_n down_c0 down_a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of about four to the VDDQ stage
Xdown_c0_p down_c0 down_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short overlap of the clamp and the turn-on PMOS
Xdown_gate0_n down_gate0 down_c0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak tail below the clamp sets the rising pad edge
Xdown_gate0_p down_gate0 down_c0 vddq vddq sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ turn-on sets the falling pad edge
* The clamp pulls down_gate from VDDQ to about one PMOS threshold as soon as up_b falls, so the
* turn-off does not spend time where the oversized switch is still fully on.
Xdown_clamp0 down_gate0 up_b0 vss vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast turn-off down to the switch threshold, matches the rise and fall delays
Xup_a0_n up_a0 up_b0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_a0_p up_a0 up_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_gate0_n up_gate0 up_a0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the pull-up on soon after the pull-down lets go, sets the full-step rising edge
Xup_gate0_p up_gate0 up_a0 vddq vddq sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ strong, turns the pull-up off ahead of the pull-down
Cdown_gate_wire0 down_gate0 vss 15f $ wire estimate
Cup_gate_wire0 up_gate0 vss 15f $ wire estimate

* SEGMENT 0 LEGS
* The switches are fingered with the drains shared, which halves their junction area and drops most
* of the sidewall on the pad side. The kit's poly resistor model has no capacitance to the substrate,
* so each leg carries an estimate from the kit's extraction rules for poly over field (106 aF/um2 of
* area and 55 aF/um of edge), half at each end. The pad-side halves of a segment are lumped.
Xdown_switch0 down_rail0 down_gate0 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180 $ about 5 ohm, 4 % of the leg, keeps the NMOS temperature spread small, 32 fingers of 5 um with the drains shared
Xup_switch0 up_rail0 up_gate0 vddq vddq sky130_fd_pr__pfet_01v8 w=350 l=0.15 nf=50 ad=50.8 as=52.8 pd=364 ps=379 $ about 9.5 ohm, 8 % of the leg, wider only costs gate load, 50 fingers of 7 um with the drains shared
Xdown_base0 pad down_rail0 sky130_fd_pr__res_generic_po w=2 l=5.97 $ 148 ohm, wide so poly width error stays near 1 %
Cpoly_down_base0 down_rail0 vss 1.07f
Xup_base0 pad up_rail0 sky130_fd_pr__res_generic_po w=2 l=5.8 $ 144 ohm, wide so poly width error stays near 1 %
Cpoly_up_base0 up_rail0 vss 1.05f
Xdown_trim0_0 pad down_trim0_0 sky130_fd_pr__res_generic_po w=1 l=127.08 $ weight 1, with its switch about 6830 ohm
Cpoly_down_trim0_0 down_trim0_0 vss 13.8f
Xdown_trim_switch0_0 down_trim0_0 down_enable0 down_rail0 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 5 % of its trim leg
Xdown_trim0_1 pad down_trim0_1 sky130_fd_pr__res_generic_po w=1 l=63.54 $ weight 2, with its switch about 3415 ohm
Cpoly_down_trim0_1 down_trim0_1 vss 6.94f
Xdown_trim_switch0_1 down_trim0_1 down_enable1 down_rail0 vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 5 % of its trim leg
Xdown_trim0_2 pad down_trim0_2 sky130_fd_pr__res_generic_po w=1 l=31.77 $ weight 4, with its switch about 1708 ohm
Cpoly_down_trim0_2 down_trim0_2 vss 3.5f
Xdown_trim_switch0_2 down_trim0_2 down_enable2 down_rail0 vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 nf=2 ad=2.67 as=1.33 pd=19.6 ps=9.78 $ 5 % of its trim leg, 2 fingers of 4.6 um sharing the strips on the rail side
Xdown_trim0_3 pad down_trim0_3 sky130_fd_pr__res_generic_po w=2 l=32.71 $ weight 8, with its switch about 854 ohm
Cpoly_down_trim0_3 down_trim0_3 vss 5.39f
Xdown_trim_switch0_3 down_trim0_3 down_enable3 down_rail0 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 nf=4 ad=4 as=2.67 pd=29.3 ps=19.6 $ 5 % of its trim leg, 4 fingers of 4.6 um sharing the strips on the rail side
Xdown_trim0_4 pad down_trim0_4 sky130_fd_pr__res_generic_po w=2 l=16.36 $ weight 16, with its switch about 427 ohm
Cpoly_down_trim0_4 down_trim0_4 vss 2.75f
Xdown_trim_switch0_4 down_trim0_4 down_enable4 down_rail0 vss sky130_fd_pr__nfet_01v8 w=36.8 l=0.15 nf=8 ad=6.67 as=5.34 pd=48.9 ps=39.1 $ 5 % of its trim leg, 8 fingers of 4.6 um sharing the strips on the rail side
Xup_trim0_0 pad up_trim0_0 sky130_fd_pr__res_generic_po w=1 l=104.08 $ weight 1, with its switch about 6252 ohm
Cpoly_up_trim0_0 up_trim0_0 vss 11.3f
Xup_trim_switch0_0 up_trim0_0 up_enable_b0 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 15 % of its trim leg, PMOS drifts less than the poly
Xup_trim0_1 pad up_trim0_1 sky130_fd_pr__res_generic_po w=1 l=52.04 $ weight 2, with its switch about 3126 ohm
Cpoly_up_trim0_1 up_trim0_1 vss 5.69f
Xup_trim_switch0_1 up_trim0_1 up_enable_b1 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 nf=2 ad=2.06 as=1.03 pd=15.4 ps=7.68 $ 15 % of its trim leg, PMOS drifts less than the poly, 2 fingers of 3.55 um sharing the strips on the rail side
Xup_trim0_2 pad up_trim0_2 sky130_fd_pr__res_generic_po w=1 l=26.02 $ weight 4, with its switch about 1563 ohm
Cpoly_up_trim0_2 up_trim0_2 vss 2.87f
Xup_trim_switch0_2 up_trim0_2 up_enable_b2 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 nf=4 ad=3.09 as=2.06 pd=23 ps=15.4 $ 15 % of its trim leg, PMOS drifts less than the poly, 4 fingers of 3.55 um sharing the strips on the rail side
Xup_trim0_3 pad up_trim0_3 sky130_fd_pr__res_generic_po w=2 l=26.79 $ weight 8, with its switch about 782 ohm
Cpoly_up_trim0_3 up_trim0_3 vss 4.43f
Xup_trim_switch0_3 up_trim0_3 up_enable_b3 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=28.4 l=0.15 nf=8 ad=5.15 as=4.12 pd=38.4 ps=30.7 $ 15 % of its trim leg, PMOS drifts less than the poly, 8 fingers of 3.55 um sharing the strips on the rail side
Xup_trim0_4 pad up_trim0_4 sky130_fd_pr__res_generic_po w=2 l=13.4 $ weight 16, with its switch about 391 ohm
Cpoly_up_trim0_4 up_trim0_4 vss 2.27f
Xup_trim_switch0_4 up_trim0_4 up_enable_b4 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=56.9 l=0.15 nf=16 ad=9.28 as=8.25 pd=69.2 ps=61.5 $ 15 % of its trim leg, PMOS drifts less than the poly, 16 fingers of 3.56 um sharing the strips on the rail side
Cdown_rail_wire0 down_rail0 vss 20f $ wire estimate
Cup_rail_wire0 up_rail0 vss 20f $ wire estimate
Cpoly_pad0 pad vss 61.1f

* SEGMENT 1 PRE-DRIVER
Xt_b1_n t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the wider AOI input
Xt_b1_p t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the wider AOI input
Xdown_nand1_na down_b1 t1 down_s1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand1_nb down_s1_1 seg_en1 down_s2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand1_nc down_s2_1 odt_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand1_pa down_b1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xdown_nand1_pb down_b1 seg_en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xdown_nand1_pc down_b1 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xup_aoi1_na up_b1 seg_en1 up_s1_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls up_b down quickly, up_b also gates the clamp
Xup_aoi1_nb up_s1_1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls up_b down quickly, up_b also gates the clamp
Xup_aoi1_nc up_b1 odt_en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls up_b down quickly, up_b also gates the clamp
Xup_aoi1_pa up_b1 seg_en1 up_p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-off of the pull-up
Xup_aoi1_pb up_b1 t1_b up_p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-off of the pull-up
Xup_aoi1_pc up_p1 odt_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, fast turn-off of the pull-up
Xdown_a1_n down_a1 down_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ early fall starts the turn-off
Xdown_a1_p down_a1 down_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, first taper stage
Xdown_c1_n down_c1 down_a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of about four to the VDDQ stage
Xdown_c1_p down_c1 down_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short overlap of the clamp and the turn-on PMOS
Xdown_gate1_n down_gate1 down_c1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak tail below the clamp sets the rising pad edge
Xdown_gate1_p down_gate1 down_c1 vddq vddq sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ turn-on sets the falling pad edge
Xdown_clamp1 down_gate1 up_b1 vss vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast turn-off down to the switch threshold, matches the rise and fall delays
Xup_a1_n up_a1 up_b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_a1_p up_a1 up_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_gate1_n up_gate1 up_a1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the pull-up on soon after the pull-down lets go, sets the full-step rising edge
Xup_gate1_p up_gate1 up_a1 vddq vddq sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ strong, turns the pull-up off ahead of the pull-down
Cdown_gate_wire1 down_gate1 vss 15f $ wire estimate
Cup_gate_wire1 up_gate1 vss 15f $ wire estimate

* SEGMENT 1 LEGS
Xdown_switch1 down_rail1 down_gate1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180 $ about 5 ohm, 4 % of the leg, keeps the NMOS temperature spread small, 32 fingers of 5 um with the drains shared
Xup_switch1 up_rail1 up_gate1 vddq vddq sky130_fd_pr__pfet_01v8 w=350 l=0.15 nf=50 ad=50.8 as=52.8 pd=364 ps=379 $ about 9.5 ohm, 8 % of the leg, wider only costs gate load, 50 fingers of 7 um with the drains shared
Xdown_base1 pad down_rail1 sky130_fd_pr__res_generic_po w=2 l=5.97 $ 148 ohm, wide so poly width error stays near 1 %
Cpoly_down_base1 down_rail1 vss 1.07f
Xup_base1 pad up_rail1 sky130_fd_pr__res_generic_po w=2 l=5.8 $ 144 ohm, wide so poly width error stays near 1 %
Cpoly_up_base1 up_rail1 vss 1.05f
Xdown_trim1_0 pad down_trim1_0 sky130_fd_pr__res_generic_po w=1 l=127.08 $ weight 1, with its switch about 6830 ohm
Cpoly_down_trim1_0 down_trim1_0 vss 13.8f
Xdown_trim_switch1_0 down_trim1_0 down_enable0 down_rail1 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 5 % of its trim leg
Xdown_trim1_1 pad down_trim1_1 sky130_fd_pr__res_generic_po w=1 l=63.54 $ weight 2, with its switch about 3415 ohm
Cpoly_down_trim1_1 down_trim1_1 vss 6.94f
Xdown_trim_switch1_1 down_trim1_1 down_enable1 down_rail1 vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 5 % of its trim leg
Xdown_trim1_2 pad down_trim1_2 sky130_fd_pr__res_generic_po w=1 l=31.77 $ weight 4, with its switch about 1708 ohm
Cpoly_down_trim1_2 down_trim1_2 vss 3.5f
Xdown_trim_switch1_2 down_trim1_2 down_enable2 down_rail1 vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 nf=2 ad=2.67 as=1.33 pd=19.6 ps=9.78 $ 5 % of its trim leg, 2 fingers of 4.6 um sharing the strips on the rail side
Xdown_trim1_3 pad down_trim1_3 sky130_fd_pr__res_generic_po w=2 l=32.71 $ weight 8, with its switch about 854 ohm
Cpoly_down_trim1_3 down_trim1_3 vss 5.39f
Xdown_trim_switch1_3 down_trim1_3 down_enable3 down_rail1 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 nf=4 ad=4 as=2.67 pd=29.3 ps=19.6 $ 5 % of its trim leg, 4 fingers of 4.6 um sharing the strips on the rail side
Xdown_trim1_4 pad down_trim1_4 sky130_fd_pr__res_generic_po w=2 l=16.36 $ weight 16, with its switch about 427 ohm
Cpoly_down_trim1_4 down_trim1_4 vss 2.75f
Xdown_trim_switch1_4 down_trim1_4 down_enable4 down_rail1 vss sky130_fd_pr__nfet_01v8 w=36.8 l=0.15 nf=8 ad=6.67 as=5.34 pd=48.9 ps=39.1 $ 5 % of its trim leg, 8 fingers of 4.6 um sharing the strips on the rail side
Xup_trim1_0 pad up_trim1_0 sky130_fd_pr__res_generic_po w=1 l=104.08 $ weight 1, with its switch about 6252 ohm
Cpoly_up_trim1_0 up_trim1_0 vss 11.3f
Xup_trim_switch1_0 up_trim1_0 up_enable_b0 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 15 % of its trim leg, PMOS drifts less than the poly
Xup_trim1_1 pad up_trim1_1 sky130_fd_pr__res_generic_po w=1 l=52.04 $ weight 2, with its switch about 3126 ohm
Cpoly_up_trim1_1 up_trim1_1 vss 5.69f
Xup_trim_switch1_1 up_trim1_1 up_enable_b1 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 nf=2 ad=2.06 as=1.03 pd=15.4 ps=7.68 $ 15 % of its trim leg, PMOS drifts less than the poly, 2 fingers of 3.55 um sharing the strips on the rail side
Xup_trim1_2 pad up_trim1_2 sky130_fd_pr__res_generic_po w=1 l=26.02 $ weight 4, with its switch about 1563 ohm
Cpoly_up_trim1_2 up_trim1_2 vss 2.87f
Xup_trim_switch1_2 up_trim1_2 up_enable_b2 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 nf=4 ad=3.09 as=2.06 pd=23 ps=15.4 $ 15 % of its trim leg, PMOS drifts less than the poly, 4 fingers of 3.55 um sharing the strips on the rail side
Xup_trim1_3 pad up_trim1_3 sky130_fd_pr__res_generic_po w=2 l=26.79 $ weight 8, with its switch about 782 ohm
Cpoly_up_trim1_3 up_trim1_3 vss 4.43f
Xup_trim_switch1_3 up_trim1_3 up_enable_b3 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=28.4 l=0.15 nf=8 ad=5.15 as=4.12 pd=38.4 ps=30.7 $ 15 % of its trim leg, PMOS drifts less than the poly, 8 fingers of 3.55 um sharing the strips on the rail side
Xup_trim1_4 pad up_trim1_4 sky130_fd_pr__res_generic_po w=2 l=13.4 $ weight 16, with its switch about 391 ohm
Cpoly_up_trim1_4 up_trim1_4 vss 2.27f
Xup_trim_switch1_4 up_trim1_4 up_enable_b4 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=56.9 l=0.15 nf=16 ad=9.28 as=8.25 pd=69.2 ps=61.5 $ 15 % of its trim leg, PMOS drifts less than the poly, 16 fingers of 3.56 um sharing the strips on the rail side
Cdown_rail_wire1 down_rail1 vss 20f $ wire estimate
Cup_rail_wire1 up_rail1 vss 20f $ wire estimate
Cpoly_pad1 pad vss 61.1f

* SEGMENT 2 PRE-DRIVER
Xt_b2_n t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the wider AOI input
Xt_b2_p t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the wider AOI input
Xdown_nand2_na down_b2 t2 down_s1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand2_nb down_s1_2 seg_en2 down_s2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand2_nc down_s2_2 odt_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack, drives only a minimum inverter
Xdown_nand2_pa down_b2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xdown_nand2_pb down_b2 seg_en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xdown_nand2_pc down_b2 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
Xup_nand2_na up_b2 t2_b up_s1_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack matched to the AOI delay
Xup_nand2_nb up_s1_2 seg_en2 up_s2_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack matched to the AOI delay
Xup_nand2_nc up_s2_2 odt_off vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack matched to the AOI delay
Xup_nand2_pa up_b2 t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the AOI series pair
Xup_nand2_pb up_b2 seg_en2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the AOI series pair
Xup_nand2_pc up_b2 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the AOI series pair
Xdown_a2_n down_a2 down_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ early fall starts the turn-off
Xdown_a2_p down_a2 down_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, first taper stage
Xdown_c2_n down_c2 down_a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of about four to the VDDQ stage
Xdown_c2_p down_c2 down_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short overlap of the clamp and the turn-on PMOS
Xdown_gate2_n down_gate2 down_c2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak tail below the clamp sets the rising pad edge
Xdown_gate2_p down_gate2 down_c2 vddq vddq sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ turn-on sets the falling pad edge
Xdown_clamp2 down_gate2 up_b2 vss vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast turn-off down to the switch threshold, matches the rise and fall delays
Xup_a2_n up_a2 up_b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_a2_p up_a2 up_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_gate2_n up_gate2 up_a2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns the pull-up on soon after the pull-down lets go, sets the full-step rising edge
Xup_gate2_p up_gate2 up_a2 vddq vddq sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ strong, turns the pull-up off ahead of the pull-down
Cdown_gate_wire2 down_gate2 vss 15f $ wire estimate
Cup_gate_wire2 up_gate2 vss 15f $ wire estimate

* SEGMENT 2 LEGS
Xdown_switch2 down_rail2 down_gate2 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.6 pd=169 ps=180 $ about 5 ohm, 4 % of the leg, keeps the NMOS temperature spread small, 32 fingers of 5 um with the drains shared
Xup_switch2 up_rail2 up_gate2 vddq vddq sky130_fd_pr__pfet_01v8 w=350 l=0.15 nf=50 ad=50.8 as=52.8 pd=364 ps=379 $ about 9.5 ohm, 8 % of the leg, wider only costs gate load, 50 fingers of 7 um with the drains shared
Xdown_base2 pad down_rail2 sky130_fd_pr__res_generic_po w=2 l=5.97 $ 148 ohm, wide so poly width error stays near 1 %
Cpoly_down_base2 down_rail2 vss 1.07f
Xup_base2 pad up_rail2 sky130_fd_pr__res_generic_po w=2 l=5.8 $ 144 ohm, wide so poly width error stays near 1 %
Cpoly_up_base2 up_rail2 vss 1.05f
Xdown_trim2_0 pad down_trim2_0 sky130_fd_pr__res_generic_po w=1 l=127.08 $ weight 1, with its switch about 6830 ohm
Cpoly_down_trim2_0 down_trim2_0 vss 13.8f
Xdown_trim_switch2_0 down_trim2_0 down_enable0 down_rail2 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 5 % of its trim leg
Xdown_trim2_1 pad down_trim2_1 sky130_fd_pr__res_generic_po w=1 l=63.54 $ weight 2, with its switch about 3415 ohm
Cpoly_down_trim2_1 down_trim2_1 vss 6.94f
Xdown_trim_switch2_1 down_trim2_1 down_enable1 down_rail2 vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 5 % of its trim leg
Xdown_trim2_2 pad down_trim2_2 sky130_fd_pr__res_generic_po w=1 l=31.77 $ weight 4, with its switch about 1708 ohm
Cpoly_down_trim2_2 down_trim2_2 vss 3.5f
Xdown_trim_switch2_2 down_trim2_2 down_enable2 down_rail2 vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 nf=2 ad=2.67 as=1.33 pd=19.6 ps=9.78 $ 5 % of its trim leg, 2 fingers of 4.6 um sharing the strips on the rail side
Xdown_trim2_3 pad down_trim2_3 sky130_fd_pr__res_generic_po w=2 l=32.71 $ weight 8, with its switch about 854 ohm
Cpoly_down_trim2_3 down_trim2_3 vss 5.39f
Xdown_trim_switch2_3 down_trim2_3 down_enable3 down_rail2 vss sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 nf=4 ad=4 as=2.67 pd=29.3 ps=19.6 $ 5 % of its trim leg, 4 fingers of 4.6 um sharing the strips on the rail side
Xdown_trim2_4 pad down_trim2_4 sky130_fd_pr__res_generic_po w=2 l=16.36 $ weight 16, with its switch about 427 ohm
Cpoly_down_trim2_4 down_trim2_4 vss 2.75f
Xdown_trim_switch2_4 down_trim2_4 down_enable4 down_rail2 vss sky130_fd_pr__nfet_01v8 w=36.8 l=0.15 nf=8 ad=6.67 as=5.34 pd=48.9 ps=39.1 $ 5 % of its trim leg, 8 fingers of 4.6 um sharing the strips on the rail side
Xup_trim2_0 pad up_trim2_0 sky130_fd_pr__res_generic_po w=1 l=104.08 $ weight 1, with its switch about 6252 ohm
Cpoly_up_trim2_0 up_trim2_0 vss 11.3f
Xup_trim_switch2_0 up_trim2_0 up_enable_b0 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 15 % of its trim leg, PMOS drifts less than the poly
Xup_trim2_1 pad up_trim2_1 sky130_fd_pr__res_generic_po w=1 l=52.04 $ weight 2, with its switch about 3126 ohm
Cpoly_up_trim2_1 up_trim2_1 vss 5.69f
Xup_trim_switch2_1 up_trim2_1 up_enable_b1 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 nf=2 ad=2.06 as=1.03 pd=15.4 ps=7.68 $ 15 % of its trim leg, PMOS drifts less than the poly, 2 fingers of 3.55 um sharing the strips on the rail side
Xup_trim2_2 pad up_trim2_2 sky130_fd_pr__res_generic_po w=1 l=26.02 $ weight 4, with its switch about 1563 ohm
Cpoly_up_trim2_2 up_trim2_2 vss 2.87f
Xup_trim_switch2_2 up_trim2_2 up_enable_b2 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 nf=4 ad=3.09 as=2.06 pd=23 ps=15.4 $ 15 % of its trim leg, PMOS drifts less than the poly, 4 fingers of 3.55 um sharing the strips on the rail side
Xup_trim2_3 pad up_trim2_3 sky130_fd_pr__res_generic_po w=2 l=26.79 $ weight 8, with its switch about 782 ohm
Cpoly_up_trim2_3 up_trim2_3 vss 4.43f
Xup_trim_switch2_3 up_trim2_3 up_enable_b3 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=28.4 l=0.15 nf=8 ad=5.15 as=4.12 pd=38.4 ps=30.7 $ 15 % of its trim leg, PMOS drifts less than the poly, 8 fingers of 3.55 um sharing the strips on the rail side
Xup_trim2_4 pad up_trim2_4 sky130_fd_pr__res_generic_po w=2 l=13.4 $ weight 16, with its switch about 391 ohm
Cpoly_up_trim2_4 up_trim2_4 vss 2.27f
Xup_trim_switch2_4 up_trim2_4 up_enable_b4 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=56.9 l=0.15 nf=16 ad=9.28 as=8.25 pd=69.2 ps=61.5 $ 15 % of its trim leg, PMOS drifts less than the poly, 16 fingers of 3.56 um sharing the strips on the rail side
Cdown_rail_wire2 down_rail2 vss 20f $ wire estimate
Cup_rail_wire2 up_rail2 vss 20f $ wire estimate
Cpoly_pad2 pad vss 61.1f

Cpad_wire pad vss 40f $ wire estimate
.ends tx_driver
