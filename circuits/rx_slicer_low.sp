.subckt rx_slicer_low inp inn clk q q_b vdd vss

* INPUT PAIR AND TAIL
* The pair is low Vt. A standard pair barely conducts at 0.74 V common mode at ss and -40 C, where
* the latch then regenerated through the fold mirrors alone and took 466 ps from clock to q.
xinput_p integrate_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 12 um for speed at 0.74 V, 3.6 um2 keeps offset sigma under 7 mV
xinput_n integrate_n inn_gate tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ matched to xinput_p
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ small drop, the pair has little overdrive at 0.74 V

* KICKBACK BALANCE
* The tail couples its swing into both gates as it falls, and inp sees about 75 ohm of pad network
* while inn sits on the 2 pF Vref filter. The same resistance in series with inn moves both gates alike.
xbalance inn inn_gate sky130_fd_pr__res_generic_po w=2 l=3.1 $ about 75 ohm, the CDM resistor plus the termination and channel in parallel

* KICKBACK CANCELLATION
* The pair takes its channel charge from the gates when the tail falls and returns it at reset, which
* moved inn by up to 7 mV at 1.89 V common mode. A dummy channel on each gate, driven by a delayed copy
* of clk, takes and returns the same charge in antiphase. Its channel only forms while clk sits below
* the common mode, so the cancelled charge follows the common mode as the pair's own does.
* The dummies are low Vt like the pair, so both channels form at the same gate voltage at every corner.
xcancel_delay clk cancel vss sky130_fd_pr__res_high_po w=0.35 l=0.6 $ about 1.6 kohm, half the length of rx_slicer's
xdummy_p cancel inp cancel vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ balances the pair between ss at -40 C and ff at 105 C
xdummy_n cancel inn_gate cancel vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matched to xdummy_p

* REGENERATIVE LATCH
xlatch_n_p out_p out_n integrate_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, so the integrating nodes need to fall less before the latch fires at ss
xlatch_n_n out_n out_p integrate_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xlatch_n_p
xlatch_p_p out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the losing side
xlatch_p_n out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xlatch_p_p

* RESET
* The integrating nodes are precharged to vdd as well, because at 1.89 V common mode a pair starting from vdd - Vt is already in triode and loses its gain.
xreset_out_p out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge well inside the 625 ps low phase
xreset_out_n out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched
xreset_integrate_p integrate_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast enough that the pair returns its charge on the cancelling edge
xreset_integrate_n integrate_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched

* DECISION INVERTERS
* Each latch output drives one inverter and nothing else, so its load does not depend on what q holds.
xset_n set out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the regenerating node
xset_p set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ high trip point, the winner crosses it early
xclear_n clear out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xset_n
xclear_p clear out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xset_p
xset_b_n set_b set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast, this stage is the extra one on the rising path
xset_b_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast, this stage is the extra one on the rising path
xclear_b_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xset_b_n
xclear_b_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xset_b_p

* OUTPUT DRIVERS
* q is pulled up through two inverters and down through one. A NAND latch after the decision made q
* fall a whole gate later than it rose, so clock to q followed the previous decision by 90 ps. The
* push-pull drivers are sized for the drawn bank, where q carries about 25 fF of wire besides the
* demux input, and a weak keeper holds q through reset.
xq_up q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ strong, makes up for the extra inverter
xq_down q clear vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ sized with xq_up for the drawn q wire
xq_b_up q_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ mirror of the q side
xq_b_down q_b set vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ mirror of the q side
xkeep_q_n q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
xkeep_q_p q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
xkeep_q_b_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
xkeep_q_b_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper
* PMOS INPUT PAIR
* Below about 0.9 V of common mode at ss the NMOS pair barely conducts. A PMOS pair clocked from clk_b
* adds its difference current, folded through NMOS mirrors onto the opposite integrating nodes, so that
* both pairs discharge the integrating nodes and the decision keeps its sign.
xclock_b_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, the PMOS tail starts one inverter after the NMOS tail
xclock_b_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ holds the PMOS tail off through reset
xinput_low_p fold_p inp tail_low vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ standard Vt, lvt PMOS matches twice as badly
xinput_low_n fold_n inn_gate tail_low vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ matched to xinput_low_p
xtail_low tail_low clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ small drop, 0.74 V common mode leaves under 1 V for the pair at ss
xdiode_p fold_p fold_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the fold node rises quickly
xdiode_n fold_n fold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xdiode_p
xmirror_p mirror_drain_n fold_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ gain of four onto the integrating node
xmirror_n mirror_drain_p fold_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xmirror_p

* FOLD EQUALISER
* The diodes drain the fold nodes only slowly near Vt, and the PMOS tail empties into the side with the
* lower gate after clk falls, so a run of one decision left the fold nodes unequal and moved the next
* threshold by 3 to 5.5 mV. Shorting them through reset clears that history without pulling them to ground.
* The equaliser is low Vt because the fold nodes sit near 0.8 V at ss and -40 C, where a standard device
* barely turned on and a run of lows moved the threshold by 23.7 mV.
xequalise_fold fold_p clk_b fold_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only while clk_b is high, settles well inside the low phase


* MIRROR GATES
* The PMOS tail node stays charged after clk falls and keeps feeding a fold node, so its mirror held one
* integrating node low through reset. With out_n precharging, the latch then pulled out_p down and
* flipped q after a correct decision (a pad step from L3 to L0 in the bank testbench). The mirror
* drains reach the integrating nodes only while clk is high. Clamping the fold nodes instead cost 70 ps at ss.
xgate_p integrate_p clk mirror_drain_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as wide as the mirror, little drop in series
xgate_n integrate_n clk mirror_drain_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xgate_p
.ends rx_slicer_low
