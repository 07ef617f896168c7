* DQ and strobe pad with its ESD diodes and CDM resistor

.subckt pad_esd pad core vddq vss

* PRIMARY DIODES
* Each diode is four 10 um by 1 um fingers (40 um2 of junction and 88 um of edge), so an HBM discharge is carried along the edge.
* The kit's ESD variants scale area by 1.54 and add their 1.1 ohm contact resistance, so area=26 draws 40 um2.
xdiode_low vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=26 perim=88 $ N+ in P-well, clamps the pad below vss
xdiode_high pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=88 $ P+ in N-well, clamps the pad above vddq, the pair is about 70 fF at VDDQ/2

* PAD METAL
* Trimmed so that the pad, the diodes and the core side add up to 250 fF at VDDQ/2.
cpad_metal pad vss 175f

* CDM RESISTOR
xcdm pad core sky130_fd_pr__res_generic_po w=3 l=3.1 $ about 50 ohm, 3 um wide to carry the CDM peak
ccore core vss 5f $ run to the receivers
.ends pad_esd
