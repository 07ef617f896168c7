.subckt rx_strobe dqs_t dqs_c ren dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd vss

* BIAS
xbias_res vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=11 $ about 100 uA into the diode at tt
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 so the tails copy it closely
xpbias_leg pbias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CKR PATH
xtail_r tail_r bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode, about 200 uA
xpair_a_r mirror_r dqs_t tail_r vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully at 250 mV differential
xpair_b_r amp_r dqs_c tail_r vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_a_r mirror_r mirror_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror load for a single-ended output
xload_b_r amp_r mirror_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xstage1_source_p_r up1_r pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ current from the poly bias sets the ramp, so the corner spread stays low
xstage1_p_r delay1_r amp_r up1_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ switch only, the source below limits the current
xstage1_n_r delay1_r amp_r down1_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small gate keeps the fixed load of each stage low
xstage1_source_n_r down1_r bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the diode
xstage2_source_p_r up2_r pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage2_p_r delay2_r delay1_r up2_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage2_n_r delay2_r delay1_r down2_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage2_source_n_r down2_r bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstage3_source_p_r up3_r pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage3_p_r delay3_r delay2_r up3_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage3_n_r delay3_r delay2_r down3_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage3_source_n_r down3_r bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstage4_source_p_r up4_r pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage4_p_r delay4_r delay3_r up4_r vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage4_n_r delay4_r delay3_r down4_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage4_source_n_r down4_r bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay trim
xtrim5_1_switch_r delay1_r dly5 load5_1_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width follows its capacitor, so every bit settles alike
xtrim5_1_cap_r vdd load5_1_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ PMOS gate capacitor stays inverted over the 0 to VDD-Vt swing of the switch
xtrim5_2_switch_r delay2_r dly5 load5_2_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim5_2_cap_r vdd load5_2_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
xtrim4_3_switch_r delay3_r dly4 load4_3_r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_3_cap_r vdd load4_3_r vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
xtrim3_4_switch_r delay4_r dly3 load3_4_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_4_cap_r vdd load3_4_r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.974 as=0.974 pd=7.3 ps=7.3
xtrim2_4_switch_r delay4_r dly2 load2_4_r vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_4_cap_r vdd load2_4_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xtrim1_4_switch_r delay4_r dly1 load1_4_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_4_cap_r vdd load1_4_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim0_4_switch_r delay4_r dly0 load0_4_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim0_4_cap_r vdd load0_4_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output gate
xgate_na_r gated_r delay4_r stack_r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair sized to drive the output inverter in about 40 ps
xgate_nb_r stack_r enable_r vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_pa_r gated_r delay4_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_pb_r gated_r enable_r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_n_r ckr gated_r vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 fF of slicers, demux and wire
xout_p_r ckr gated_r vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* latch clock, high while the gate input is low
xlate_n_r late_r delay4_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, it only clocks the enable latch
xlate_p_r late_r delay4_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* CKF PATH
* same as the ckr path with the pads swapped
xtail_f tail_f bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode, about 200 uA
xpair_a_f mirror_f dqs_c tail_f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully at 250 mV differential
xpair_b_f amp_f dqs_t tail_f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_a_f mirror_f mirror_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror load for a single-ended output
xload_b_f amp_f mirror_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xstage1_source_p_f up1_f pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage1_p_f delay1_f amp_f up1_f vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage1_n_f delay1_f amp_f down1_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage1_source_n_f down1_f bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstage2_source_p_f up2_f pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage2_p_f delay2_f delay1_f up2_f vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage2_n_f delay2_f delay1_f down2_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage2_source_n_f down2_f bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstage3_source_p_f up3_f pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage3_p_f delay3_f delay2_f up3_f vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage3_n_f delay3_f delay2_f down3_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage3_source_n_f down3_f bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstage4_source_p_f up4_f pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstage4_p_f delay4_f delay3_f up4_f vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xstage4_n_f delay4_f delay3_f down4_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstage4_source_n_f down4_f bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay trim
xtrim5_1_switch_f delay1_f dly5 load5_1_f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim5_1_cap_f vdd load5_1_f vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
xtrim5_2_switch_f delay2_f dly5 load5_2_f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim5_2_cap_f vdd load5_2_f vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
xtrim4_3_switch_f delay3_f dly4 load4_3_f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_3_cap_f vdd load4_3_f vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
xtrim3_4_switch_f delay4_f dly3 load3_4_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_4_cap_f vdd load3_4_f vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.974 as=0.974 pd=7.3 ps=7.3
xtrim2_4_switch_f delay4_f dly2 load2_4_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_4_cap_f vdd load2_4_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xtrim1_4_switch_f delay4_f dly1 load1_4_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_4_cap_f vdd load1_4_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim0_4_switch_f delay4_f dly0 load0_4_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim0_4_cap_f vdd load0_4_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output gate
xgate_na_f gated_f delay4_f stack_f vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_nb_f stack_f enable_f vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_pa_f gated_f delay4_f vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_pb_f gated_f enable_f vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_n_f ckf gated_f vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout_p_f ckf gated_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* latch clock, high while the gate input is low
xlate_n_f late_f delay4_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_p_f late_f delay4_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ENABLE LATCHES
* enable_r sets while ckr's phase is low and enable_f sets only after it, while ckf's phase is low.
* So ren rising in the park, with dqs_c high, cannot start ckf, and the first edge out is ckr.
xclear_r hold_r ren vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears as soon as ren falls
xset_a_r hold_r ren set_r vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack overpowers the long keeper
xset_b_r set_r late_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenable_n_r enable_r hold_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_p_r enable_r hold_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkeep_n_r hold_r enable_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long keeper so set and clear win
xkeep_p_r hold_r enable_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_f hold_f enable_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xset_a_f hold_f enable_r set_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xset_b_f set_f late_f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenable_n_f enable_f hold_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_p_f enable_f hold_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkeep_n_f hold_f enable_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long keeper so set and clear win
xkeep_p_f hold_f enable_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
cwire_enable_r enable_r vss 3f
cwire_enable_f enable_f vss 3f
cwire_late_r late_r vss 2f
cwire_late_f late_f vss 2f
.ends rx_strobe
