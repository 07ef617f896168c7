.subckt rx_slicer inp inn clk q q_b vdd vss

* INPUT PAIR AND TAIL
xinput_p integrate_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.74 V common mode at ss, W*L of 0.8 um2 keeps the pair sigma near 6 mV with little gate charge
xinput_n integrate_n inn_gate tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xinput_p
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode at 0.74 V common mode, saturates at 1.89 V so the pair stays out of triode
ctail tail vss 1f

* KICKBACK BALANCE
* The tail couples its swing into both gates as it falls, and inp sees about 75 ohm of pad network
* while inn sits on the 2 pF Vref filter. The same resistance in series with inn moves both gates alike.
xbalance inn inn_gate sky130_fd_pr__res_generic_po w=2 l=3.1 $ about 75 ohm, the CDM resistor plus the termination and channel in parallel

* REGENERATIVE LATCH
xlatch_n_p out_p out_n integrate_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration speed, its offset is divided by the integration gain
xlatch_n_n out_n out_p integrate_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xlatch_n_p
xlatch_p_p out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing side
xlatch_p_n out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlatch_p_p
cout_p out_p vss 1f
cout_n out_n vss 1f

* RESET
* The integrating nodes are precharged to vdd as well, because at 1.89 V common mode a pair starting from vdd - Vt is already in triode and loses its gain.
xreset_out_p out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well inside the 625 ps low phase
xreset_out_n out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched
xreset_integrate_p integrate_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integrating node so no decision is remembered
xreset_integrate_n integrate_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched

* OUTPUT BUFFERS
* Each latch output drives one small inverter and nothing else, so its load does not depend on what q holds.
xset_n set out_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the regenerating node
xset_p set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point well below the losing side's dip
xclear_n clear out_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xset_n
xclear_p clear out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xset_p
xset_b_n set_b set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of about three
xset_b_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
xclear_b_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xset_b_n
xclear_b_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xset_b_p

* OUTPUT LATCH
* Cross-coupled NAND gates hold q through the reset phase, when set_b and clear_b are both high.
xq_p_set q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 10 fF of demux input
xq_p_hold q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xq_p_set
xq_n_set q set_b q_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, so as wide as the PMOS
xq_n_hold q_stack q_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xq_n_set
xq_b_p_clear q_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q side
xq_b_p_hold q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q side
xq_b_n_clear q_b clear_b q_b_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q side
xq_b_n_hold q_b_stack q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q side
.ends rx_slicer
