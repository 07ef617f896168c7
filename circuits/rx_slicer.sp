.subckt rx_slicer inp inn clk q q_b vdd vss

* INPUT PAIR AND TAIL
xinput_p integrate_p inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ standard Vt matches better than lvt, 1.8 um2 keeps offset sigma under 8 mV with the latch
xinput_n integrate_n inn_gate tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matched to xinput_p
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ as wide as the pair, so the tail drop stays small at 0.95 V common mode

* KICKBACK BALANCE
* The tail couples its swing into both gates as it falls, and inp sees about 75 ohm of pad network
* while inn sits on the 2 pF Vref filter. The same resistance in series with inn moves both gates alike.
xbalance inn inn_gate sky130_fd_pr__res_generic_po w=2 l=3.1 $ about 75 ohm, the CDM resistor plus the termination and channel in parallel

* KICKBACK CANCELLATION
* The pair takes its channel charge from the gates when the tail falls and returns it at reset, which
* moved inn by up to 7 mV at 1.89 V common mode. A dummy channel on each gate, driven by a delayed copy
* of clk, takes and returns the same charge in antiphase. Its channel only forms while clk sits below
* the common mode, so the cancelled charge follows the common mode as the pair's own does.
xcancel_delay clk cancel vss sky130_fd_pr__res_high_po w=0.35 l=1.2 $ about 2 kohm, lines the dummy's edges up with the pair's
xdummy_p cancel inp cancel vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ channel charge near the pair's at 1.89 V
xdummy_n cancel inn_gate cancel vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdummy_p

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
.ends rx_slicer
