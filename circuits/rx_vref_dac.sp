.subckt rx_vref_dac code0 code1 code2 code3 code4 code5 en vref vddq vss thr=0.7

* LADDER AND DIVIDER SIZES
* The ladder draws a code-dependent current from both taps, so the taps must be stiff against
* the unit R. The divider ratio to R is about 0.07 to 0.13, which holds the DNL near 0.29 LSB.
* The unit R is smaller where the enable step is larger (thr=0.5 parks furthest from its level).
.param span=0.26667
.param fraction_low={min(thr - span/2, 1 - span)}
.param fraction_top={1 - fraction_low - span}
.param divider={thr > 0.8 ? 264 : (thr > 0.6 ? 291 : 403)}
.param unit={thr > 0.8 ? 4000 : (thr > 0.6 ? 3400 : 3050)}
.param length_unit={(unit - 299)/325 - 0.247}
.param length_trim={length_unit - 0.154}
.param length_mid={(divider*span - 17.2)*20/325 - 0.247}
.param length_low={(divider*fraction_low - 17.2 - 4)*20/325 - 0.247}
.param length_top={max((divider*fraction_top - 17.2)*20/325 - 0.247, 0.5)}
.param width_top={fraction_top > 0.01 ? 20 : 200}

* DIVIDER
* The high threshold needs its top tap at VDDQ, so its top resistor is a short 200 um block of about 3 ohm.
xdivider_top vddq tap_high vss sky130_fd_pr__res_high_po w={width_top} l={length_top} $ sets the top tap
xdivider_mid tap_high tap_low vss sky130_fd_pr__res_high_po w=20 l={length_mid} $ 0.48 V at 1.8 V across the ladder
xdivider_low tap_low divider_foot vss sky130_fd_pr__res_high_po w=20 l={length_low} $ sets the bottom tap
xenable divider_foot en vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ about 4 ohm at 7 mA, opens the string while writing
ctap_high tap_high vss 40f
ctap_low tap_low vss 40f

* CODE INVERTERS
xinvert_n0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.5 pF of switch gate in about 1 ns
xinvert_p0 code0_b code0 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
xinvert_n1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.5 pF of switch gate in about 1 ns
xinvert_p1 code1_b code1 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
xinvert_n2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.5 pF of switch gate in about 1 ns
xinvert_p2 code2_b code2 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
xinvert_n3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.5 pF of switch gate in about 1 ns
xinvert_p3 code3_b code3 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
xinvert_n4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.5 pF of switch gate in about 1 ns
xinvert_p4 code4_b code4 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
xinvert_n5 code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.5 pF of switch gate in about 1 ns
xinvert_p5 code5_b code5 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS

* LEG SWITCHES
* Low-threshold transmission gates, because the taps run from 0.63 V to VDDQ and the mid-rail
* resistance of a standard-threshold gate reaches 500 ohm at ss_hot. These stay within 30 to 90 ohm.
xhigh_n0 leg0 code0 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the top tap
xhigh_p0 leg0 code0_b tap_high vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the high taps
xlow_n0 leg0 code0_b tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the bottom tap
xlow_p0 leg0 code0 tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the bottom tap of thr=0.9
xhigh_n1 leg1 code1 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the top tap
xhigh_p1 leg1 code1_b tap_high vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the high taps
xlow_n1 leg1 code1_b tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the bottom tap
xlow_p1 leg1 code1 tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the bottom tap of thr=0.9
xhigh_n2 leg2 code2 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the top tap
xhigh_p2 leg2 code2_b tap_high vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the high taps
xlow_n2 leg2 code2_b tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the bottom tap
xlow_p2 leg2 code2 tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the bottom tap of thr=0.9
xhigh_n3 leg3 code3 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the top tap
xhigh_p3 leg3 code3_b tap_high vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the high taps
xlow_n3 leg3 code3_b tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the bottom tap
xlow_p3 leg3 code3 tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the bottom tap of thr=0.9
xhigh_n4 leg4 code4 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the top tap
xhigh_p4 leg4 code4_b tap_high vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the high taps
xlow_n4 leg4 code4_b tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the bottom tap
xlow_p4 leg4 code4 tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the bottom tap of thr=0.9
xhigh_n5 leg5 code5 tap_high vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the top tap
xhigh_p5 leg5 code5_b tap_high vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the high taps
xlow_n5 leg5 code5_b tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ leg to the bottom tap
xlow_p5 leg5 code5 tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ carries the bottom tap of thr=0.9
xterminate_n leg_end vddq tap_low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ always on, matches the leg switches
xterminate_p leg_end vss tap_low vddq sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ always on, matches the leg switches

* R-2R LADDER
* Every R is one unit of 1 um res_high_po and every 2R two units, so the ratio holds across corners.
* The second unit of each 2R is 0.154 um shorter to absorb about 50 ohm of switch.
xterminate_a leg_end terminate_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R termination
xterminate_b terminate_mid ladder0 vss sky130_fd_pr__res_high_po w=1 l={length_unit}
xleg0_a leg0 leg0_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R leg of bit 0
xleg0_b leg0_mid ladder0 vss sky130_fd_pr__res_high_po w=1 l={length_unit}
xseries0 ladder0 ladder1 vss sky130_fd_pr__res_high_po w=1 l={length_unit} $ R between bits 0 and 1
xleg1_a leg1 leg1_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R leg of bit 1
xleg1_b leg1_mid ladder1 vss sky130_fd_pr__res_high_po w=1 l={length_unit}
xseries1 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=1 l={length_unit} $ R between bits 1 and 2
xleg2_a leg2 leg2_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R leg of bit 2
xleg2_b leg2_mid ladder2 vss sky130_fd_pr__res_high_po w=1 l={length_unit}
xseries2 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=1 l={length_unit} $ R between bits 2 and 3
xleg3_a leg3 leg3_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R leg of bit 3
xleg3_b leg3_mid ladder3 vss sky130_fd_pr__res_high_po w=1 l={length_unit}
xseries3 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=1 l={length_unit} $ R between bits 3 and 4
xleg4_a leg4 leg4_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R leg of bit 4
xleg4_b leg4_mid ladder4 vss sky130_fd_pr__res_high_po w=1 l={length_unit}
xseries4 ladder4 vref vss sky130_fd_pr__res_high_po w=1 l={length_unit} $ R between bits 4 and 5
xleg5_a leg5 leg5_mid vss sky130_fd_pr__res_high_po w=1 l={length_trim} $ 2R leg of bit 5
xleg5_b leg5_mid vref vss sky130_fd_pr__res_high_po w=1 l={length_unit}

* OUTPUT FILTER
xfilter vref vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ about 2.06 pF at the low cap corner, holds kickback
cvref vref vss 30f
.ends rx_vref_dac
