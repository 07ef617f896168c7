.subckt tx_driver t0 t1 t2 seg_en0 seg_en1 seg_en2 odt_en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 pad vdd vddq vss

* SHARED CONTROL
Xodt_n odt_off odt_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xodt_p odt_off odt_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static

* TRIM ENABLES
* The pull-up enables are driven from VDDQ so that they turn fully off when VDD sits below VDDQ.
* With ODT on, the pull-down trims and segment 2's pull-up trims are held off, because their
* channels would otherwise load the pad through the idle legs.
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
Xodt_up_enable0_na odt_up_enable_b0 zq_pu0 odt_up_enable_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable0_nb odt_up_enable_s0 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable0_pa odt_up_enable_b0 zq_pu0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable0_pb odt_up_enable_b0 odt_off vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable1_na odt_up_enable_b1 zq_pu1 odt_up_enable_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable1_nb odt_up_enable_s1 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable1_pa odt_up_enable_b1 zq_pu1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable1_pb odt_up_enable_b1 odt_off vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable2_na odt_up_enable_b2 zq_pu2 odt_up_enable_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable2_nb odt_up_enable_s2 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable2_pa odt_up_enable_b2 zq_pu2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable2_pb odt_up_enable_b2 odt_off vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable3_na odt_up_enable_b3 zq_pu3 odt_up_enable_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable3_nb odt_up_enable_s3 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable3_pa odt_up_enable_b3 zq_pu3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable3_pb odt_up_enable_b3 odt_off vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable4_na odt_up_enable_b4 zq_pu4 odt_up_enable_s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable4_nb odt_up_enable_s4 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xodt_up_enable4_pa odt_up_enable_b4 zq_pu4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xodt_up_enable4_pb odt_up_enable_b4 odt_off vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre0_na down_enable_b0 zq_pd0 down_enable_s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre0_nb down_enable_s0 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre0_pa down_enable_b0 zq_pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre0_pb down_enable_b0 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable0_n down_enable0 down_enable_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable0_p down_enable0 down_enable_b0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre1_na down_enable_b1 zq_pd1 down_enable_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre1_nb down_enable_s1 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre1_pa down_enable_b1 zq_pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre1_pb down_enable_b1 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable1_n down_enable1 down_enable_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable1_p down_enable1 down_enable_b1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre2_na down_enable_b2 zq_pd2 down_enable_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre2_nb down_enable_s2 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre2_pa down_enable_b2 zq_pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre2_pb down_enable_b2 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable2_n down_enable2 down_enable_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable2_p down_enable2 down_enable_b2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre3_na down_enable_b3 zq_pd3 down_enable_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre3_nb down_enable_s3 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre3_pa down_enable_b3 zq_pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre3_pb down_enable_b3 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable3_n down_enable3 down_enable_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable3_p down_enable3 down_enable_b3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre4_na down_enable_b4 zq_pd4 down_enable_s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre4_nb down_enable_s4 odt_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack, static
Xdown_enable_pre4_pa down_enable_b4 zq_pd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable_pre4_pb down_enable_b4 odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Xdown_enable4_n down_enable4 down_enable_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
Xdown_enable4_p down_enable4 down_enable_b4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
Cup_enable_wire0 up_enable_b0 vss 10f $ wire estimate
Codt_up_enable_wire0 odt_up_enable_b0 vss 5f $ wire estimate
Cdown_enable_wire0 down_enable0 vss 10f $ wire estimate
Cup_enable_wire1 up_enable_b1 vss 10f $ wire estimate
Codt_up_enable_wire1 odt_up_enable_b1 vss 5f $ wire estimate
Cdown_enable_wire1 down_enable1 vss 10f $ wire estimate
Cup_enable_wire2 up_enable_b2 vss 10f $ wire estimate
Codt_up_enable_wire2 odt_up_enable_b2 vss 5f $ wire estimate
Cdown_enable_wire2 down_enable2 vss 10f $ wire estimate
Cup_enable_wire3 up_enable_b3 vss 10f $ wire estimate
Codt_up_enable_wire3 odt_up_enable_b3 vss 5f $ wire estimate
Cdown_enable_wire3 down_enable3 vss 10f $ wire estimate
Cup_enable_wire4 up_enable_b4 vss 10f $ wire estimate
Codt_up_enable_wire4 odt_up_enable_b4 vss 5f $ wire estimate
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
Xdown_c0_n down_c0 down_a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the VDDQ stage it drives
Xdown_c0_p down_c0 down_a0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short overlap of the clamp and the turn-on PMOS
Xdown_gate0_n down_gate0 down_c0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak tail below the clamp sets the rising pad edge
Xdown_gate0_p down_gate0 down_c0 vddq vddq sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ turn-on sets the falling pad edge
* The clamp pulls down_gate from VDDQ to about one PMOS threshold as soon as up_b falls, so the
* turn-off does not spend time where the oversized switch is still fully on.
Xdown_clamp0 down_gate0 up_b0 vss vddq sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ fast turn-off down to the switch threshold, matches the rise and fall delays
Xup_a0_n up_a0 up_b0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_a0_p up_a0 up_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_gate0_n up_gate0 up_a0 vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ turns the pull-up on soon after the pull-down lets go, sets the full-step rising edge
Xup_gate0_p up_gate0 up_a0 vddq vddq sky130_fd_pr__pfet_01v8 w=34.3 l=0.15 ad=9.947 as=9.947 pd=69.18 ps=69.18 $ strong, turns the pull-up off ahead of the pull-down
Cdown_gate_wire0 down_gate0 vss 15f $ wire estimate
Cup_gate_wire0 up_gate0 vss 15f $ wire estimate

* SEGMENT 0 LEGS
* Bases and trims are units of res_high_po. Their heads do not drift with temperature, so a leg
* spreads less over corners than one of res_generic_po, and the trim range keeps room at both ends.
* Each trim weight is built of equal units (resistor and switch alike, by m), so the weights
* stay binary at every corner. The kit's res_high_po model carries its own capacitance to the
* substrate. The rail wire estimates follow the narrower switches.
Xdown_switch0 down_rail0 down_gate0 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ about 7 ohm, 4 % of the leg, keeps the leg linear up to the L1 level and its spread small, 24 fingers of 5 um with the drains shared
Xdown_base0 pad down_rail0 vss sky130_fd_pr__res_high_po w=0.35 l=3.132 mult=28 m=28 $ about 146 ohm in 28 units; the length centres the trim range so the replica can move 20 % either way from tt, and the units average the kit's mismatch to about 0.6 %
Xdown_trim0_0 pad down_trim0_0 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=1 m=1 $ weight 1, units of about 7190 ohm with the switch
Xdown_trim_switch0_0 down_trim0_0 down_enable0 down_rail0 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 12 % of the trim leg
Xdown_trim0_1 pad down_trim0_1 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=2 m=2 $ weight 2
Xdown_trim_switch0_1 down_trim0_1 down_enable1 down_rail0 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=2 m=2 ad=0.131 as=0.261 pd=1.19 ps=2.38
Xdown_trim0_2 pad down_trim0_2 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=4 m=4 $ weight 4
Xdown_trim_switch0_2 down_trim0_2 down_enable2 down_rail0 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=4 m=4 ad=0.131 as=0.196 pd=1.19 ps=1.78
Xdown_trim0_3 pad down_trim0_3 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=8 m=8 $ weight 8
Xdown_trim_switch0_3 down_trim0_3 down_enable3 down_rail0 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=8 m=8 ad=0.131 as=0.163 pd=1.19 ps=1.49
Xdown_trim0_4 pad down_trim0_4 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=16 m=16 $ weight 16
Xdown_trim_switch0_4 down_trim0_4 down_enable4 down_rail0 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=16 m=16 ad=0.131 as=0.147 pd=1.19 ps=1.34
Xup_switch0 up_rail0 up_gate0 vddq vddq sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=50 ad=43.5 as=45.24 pd=314.5 ps=327.08 $ about 11 ohm, 7 % of the leg, narrower bends the leg's I-V and coarsens the first trim step, 50 fingers of 6 um with the drains shared
Xup_base0 pad up_rail0 vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28 $ about 141 ohm in 28 units, length and count as the pull-down base
Xup_trim0_0 pad up_trim0_0 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1 $ weight 1, units of about 6580 ohm with the switch
Xup_trim_switch0_0 up_trim0_0 up_enable_b0 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=1 m=1 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ 20 % of the trim leg
Xup_trim0_1 pad up_trim0_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2 $ weight 2
Xup_trim_switch0_1 up_trim0_1 up_enable_b1 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=2 m=2 ad=0.368 as=0.737 pd=2.83 ps=5.66
Xup_trim0_2 pad up_trim0_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4 $ weight 4
Xup_trim_switch0_2 up_trim0_2 up_enable_b2 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=4 m=4 ad=0.368 as=0.552 pd=2.83 ps=4.25
Xup_trim0_3 pad up_trim0_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8 $ weight 8
Xup_trim_switch0_3 up_trim0_3 up_enable_b3 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=8 m=8 ad=0.368 as=0.46 pd=2.83 ps=3.54
Xup_trim0_4 pad up_trim0_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16 $ weight 16
Xup_trim_switch0_4 up_trim0_4 up_enable_b4 up_rail0 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=16 m=16 ad=0.368 as=0.414 pd=2.83 ps=3.18
Cdown_rail_wire0 down_rail0 vss 15f $ wire estimate
Cup_rail_wire0 up_rail0 vss 17f $ wire estimate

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
Xdown_c1_n down_c1 down_a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the VDDQ stage it drives
Xdown_c1_p down_c1 down_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short overlap of the clamp and the turn-on PMOS
Xdown_gate1_n down_gate1 down_c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak tail below the clamp sets the rising pad edge
Xdown_gate1_p down_gate1 down_c1 vddq vddq sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ turn-on sets the falling pad edge
Xdown_clamp1 down_gate1 up_b1 vss vddq sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ fast turn-off down to the switch threshold, matches the rise and fall delays
Xup_a1_n up_a1 up_b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_a1_p up_a1 up_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_gate1_n up_gate1 up_a1 vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ turns the pull-up on soon after the pull-down lets go, sets the full-step rising edge
Xup_gate1_p up_gate1 up_a1 vddq vddq sky130_fd_pr__pfet_01v8 w=34.3 l=0.15 ad=9.947 as=9.947 pd=69.18 ps=69.18 $ strong, turns the pull-up off ahead of the pull-down
Cdown_gate_wire1 down_gate1 vss 15f $ wire estimate
Cup_gate_wire1 up_gate1 vss 15f $ wire estimate

* SEGMENT 1 LEGS
Xdown_switch1 down_rail1 down_gate1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ about 7 ohm, 4 % of the leg, keeps the leg linear up to the L1 level and its spread small, 24 fingers of 5 um with the drains shared
Xdown_base1 pad down_rail1 vss sky130_fd_pr__res_high_po w=0.35 l=3.132 mult=28 m=28 $ about 146 ohm in 28 units; the length centres the trim range so the replica can move 20 % either way from tt, and the units average the kit's mismatch to about 0.6 %
Xdown_trim1_0 pad down_trim1_0 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=1 m=1 $ weight 1, units of about 7190 ohm with the switch
Xdown_trim_switch1_0 down_trim1_0 down_enable0 down_rail1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 12 % of the trim leg
Xdown_trim1_1 pad down_trim1_1 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=2 m=2 $ weight 2
Xdown_trim_switch1_1 down_trim1_1 down_enable1 down_rail1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=2 m=2 ad=0.131 as=0.261 pd=1.19 ps=2.38
Xdown_trim1_2 pad down_trim1_2 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=4 m=4 $ weight 4
Xdown_trim_switch1_2 down_trim1_2 down_enable2 down_rail1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=4 m=4 ad=0.131 as=0.196 pd=1.19 ps=1.78
Xdown_trim1_3 pad down_trim1_3 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=8 m=8 $ weight 8
Xdown_trim_switch1_3 down_trim1_3 down_enable3 down_rail1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=8 m=8 ad=0.131 as=0.163 pd=1.19 ps=1.49
Xdown_trim1_4 pad down_trim1_4 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=16 m=16 $ weight 16
Xdown_trim_switch1_4 down_trim1_4 down_enable4 down_rail1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=16 m=16 ad=0.131 as=0.147 pd=1.19 ps=1.34
Xup_switch1 up_rail1 up_gate1 vddq vddq sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=50 ad=43.5 as=45.24 pd=314.5 ps=327.08 $ about 11 ohm, 7 % of the leg, narrower bends the leg's I-V and coarsens the first trim step, 50 fingers of 6 um with the drains shared
Xup_base1 pad up_rail1 vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28 $ about 141 ohm in 28 units, length and count as the pull-down base
Xup_trim1_0 pad up_trim1_0 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1 $ weight 1, units of about 6580 ohm with the switch
Xup_trim_switch1_0 up_trim1_0 up_enable_b0 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=1 m=1 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ 20 % of the trim leg
Xup_trim1_1 pad up_trim1_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2 $ weight 2
Xup_trim_switch1_1 up_trim1_1 up_enable_b1 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=2 m=2 ad=0.368 as=0.737 pd=2.83 ps=5.66
Xup_trim1_2 pad up_trim1_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4 $ weight 4
Xup_trim_switch1_2 up_trim1_2 up_enable_b2 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=4 m=4 ad=0.368 as=0.552 pd=2.83 ps=4.25
Xup_trim1_3 pad up_trim1_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8 $ weight 8
Xup_trim_switch1_3 up_trim1_3 up_enable_b3 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=8 m=8 ad=0.368 as=0.46 pd=2.83 ps=3.54
Xup_trim1_4 pad up_trim1_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16 $ weight 16
Xup_trim_switch1_4 up_trim1_4 up_enable_b4 up_rail1 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=16 m=16 ad=0.368 as=0.414 pd=2.83 ps=3.18
Cdown_rail_wire1 down_rail1 vss 15f $ wire estimate
Cup_rail_wire1 up_rail1 vss 17f $ wire estimate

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
Xdown_c2_n down_c2 down_a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the VDDQ stage it drives
Xdown_c2_p down_c2 down_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short overlap of the clamp and the turn-on PMOS
Xdown_gate2_n down_gate2 down_c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak tail below the clamp sets the rising pad edge
Xdown_gate2_p down_gate2 down_c2 vddq vddq sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ turn-on sets the falling pad edge
Xdown_clamp2 down_gate2 up_b2 vss vddq sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ fast turn-off down to the switch threshold, matches the rise and fall delays
Xup_a2_n up_a2 up_b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_a2_p up_a2 up_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives the wide VDDQ stage
Xup_gate2_n up_gate2 up_a2 vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ turns the pull-up on soon after the pull-down lets go, sets the full-step rising edge
Xup_gate2_p up_gate2 up_a2 vddq vddq sky130_fd_pr__pfet_01v8 w=34.3 l=0.15 ad=9.947 as=9.947 pd=69.18 ps=69.18 $ strong, turns the pull-up off ahead of the pull-down
Cdown_gate_wire2 down_gate2 vss 15f $ wire estimate
Cup_gate_wire2 up_gate2 vss 15f $ wire estimate

* SEGMENT 2 LEGS
Xdown_switch2 down_rail2 down_gate2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ about 7 ohm, 4 % of the leg, keeps the leg linear up to the L1 level and its spread small, 24 fingers of 5 um with the drains shared
Xdown_base2 pad down_rail2 vss sky130_fd_pr__res_high_po w=0.35 l=3.132 mult=28 m=28 $ about 146 ohm in 28 units; the length centres the trim range so the replica can move 20 % either way from tt, and the units average the kit's mismatch to about 0.6 %
Xdown_trim2_0 pad down_trim2_0 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=1 m=1 $ weight 1, units of about 7190 ohm with the switch
Xdown_trim_switch2_0 down_trim2_0 down_enable0 down_rail2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 12 % of the trim leg
Xdown_trim2_1 pad down_trim2_1 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=2 m=2 $ weight 2
Xdown_trim_switch2_1 down_trim2_1 down_enable1 down_rail2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=2 m=2 ad=0.131 as=0.261 pd=1.19 ps=2.38
Xdown_trim2_2 pad down_trim2_2 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=4 m=4 $ weight 4
Xdown_trim_switch2_2 down_trim2_2 down_enable2 down_rail2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=4 m=4 ad=0.131 as=0.196 pd=1.19 ps=1.78
Xdown_trim2_3 pad down_trim2_3 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=8 m=8 $ weight 8
Xdown_trim_switch2_3 down_trim2_3 down_enable3 down_rail2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=8 m=8 ad=0.131 as=0.163 pd=1.19 ps=1.49
Xdown_trim2_4 pad down_trim2_4 vss sky130_fd_pr__res_high_po w=0.35 l=5.39 mult=16 m=16 $ weight 16
Xdown_trim_switch2_4 down_trim2_4 down_enable4 down_rail2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 mult=16 m=16 ad=0.131 as=0.147 pd=1.19 ps=1.34
Xup_switch2 up_rail2 up_gate2 vddq vddq sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=50 ad=43.5 as=45.24 pd=314.5 ps=327.08 $ about 11 ohm, 7 % of the leg, narrower bends the leg's I-V and coarsens the first trim step, 50 fingers of 6 um with the drains shared
Xup_base2 pad up_rail2 vss sky130_fd_pr__res_high_po w=0.35 l=2.993 mult=28 m=28 $ about 141 ohm in 28 units, length and count as the pull-down base
Xup_trim2_0 pad up_trim2_0 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=1 m=1 $ weight 1, units of about 6580 ohm with the switch
Xup_trim_switch2_0 up_trim2_0 odt_up_enable_b0 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=1 m=1 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ 20 % of the trim leg
Xup_trim2_1 pad up_trim2_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=2 m=2 $ weight 2
Xup_trim_switch2_1 up_trim2_1 odt_up_enable_b1 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=2 m=2 ad=0.368 as=0.737 pd=2.83 ps=5.66
Xup_trim2_2 pad up_trim2_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=4 m=4 $ weight 4
Xup_trim_switch2_2 up_trim2_2 odt_up_enable_b2 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=4 m=4 ad=0.368 as=0.552 pd=2.83 ps=4.25
Xup_trim2_3 pad up_trim2_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=8 m=8 $ weight 8
Xup_trim_switch2_3 up_trim2_3 odt_up_enable_b3 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=8 m=8 ad=0.368 as=0.46 pd=2.83 ps=3.54
Xup_trim2_4 pad up_trim2_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.324 mult=16 m=16 $ weight 16
Xup_trim_switch2_4 up_trim2_4 odt_up_enable_b4 up_rail2 vddq sky130_fd_pr__pfet_01v8 w=2.54 l=0.15 mult=16 m=16 ad=0.368 as=0.414 pd=2.83 ps=3.18
Cdown_rail_wire2 down_rail2 vss 15f $ wire estimate
Cup_rail_wire2 up_rail2 vss 17f $ wire estimate

Cpad_wire pad vss 40f $ wire estimate
.ends tx_driver
