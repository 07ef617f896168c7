.subckt rx_slicer_bank dq vref0 vref1 vref2 vref3 vref4 vref5 ckr ckf q0 q1 q2 q3 q4 q5 vdd vss

* RISING STROBE SLICERS
* The low threshold reaches 0.74 V, where only rx_slicer_low with its PMOS pair is fast enough.
xslicer0 dq vref0_gate ckr q0 q0_b vdd vss rx_slicer
xslicer1 dq vref1 ckr q1 q1_b vdd vss rx_slicer
xslicer2 dq vref2 ckr q2 q2_b vdd vss rx_slicer_low

* FALLING STROBE SLICERS
xslicer3 dq vref3_gate ckf q3 q3_b vdd vss rx_slicer
xslicer4 dq vref4 ckf q4 q4_b vdd vss rx_slicer
xslicer5 dq vref5 ckf q5 q5_b vdd vss rx_slicer_low

* HIGH THRESHOLD BALANCE
* Near VDDQ the middle and low slicers on dq decide high by a wide margin, and their kick pulls dq
* down while the high slicer decides. Its own balance resistor sees only its own kick, which left the
* high slicers 10 to 16 mV high. The extra resistance puts a matching drop on their inn.
xbalance0 vref0 vref0_gate sky130_fd_pr__res_generic_po w=2 l=10.4 $ about 260 ohm, offset nearest zero between 0.9 x VDDQ and VDDQ
xbalance3 vref3 vref3_gate sky130_fd_pr__res_generic_po w=2 l=10.4 $ matched to xbalance0

* WIRE LOADS
* Six slicers in a row of about 60 um, with dq and both strobe phases running its length.
cdq dq vss 12f
cckr ckr vss 10f
cckf ckf vss 10f
cvref0 vref0 vss 3f
cvref1 vref1 vss 3f
cvref2 vref2 vss 3f
cvref3 vref3 vss 3f
cvref4 vref4 vss 3f
cvref5 vref5 vss 3f
.ends rx_slicer_bank
