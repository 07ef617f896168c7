* DQ and strobe pad with its ESD diodes and CDM resistor

.subckt pad_esd pad core vddq vss

* PRIMARY DIODES
* Each diode is eight 5 um by 0.5 um fingers (20 um2 of junction and 88 um of edge). An HBM discharge
* is carried along the edge, so the edge keeps the length of the earlier 1 um fingers while the narrow
* fingers halve the junction area, which is most of the diodes' capacitance and all of its spread over corners.
* The kit's ESD variants scale area by 1.54 and add their 1.1 ohm contact resistance, so area=13 draws 20 um2.
xdiode_low vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=13 perim=88 $ N+ in P-well, clamps the pad below vss
xdiode_high pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=13 perim=88 $ P+ in N-well, clamps the pad above vddq, the pair is 34 to 46 fF at VDDQ/2

* PAD METAL
* Trimmed so that the pad, the diodes and the core side add up to 250 fF at VDDQ/2 at the ss corner,
* where the diodes are largest. The total is 244 fF at tt and 238 fF at ff.
cpad_metal pad vss 199f

* CDM RESISTOR
xcdm pad core sky130_fd_pr__res_generic_po w=3 l=3.1 $ about 50 ohm, 3 um wide to carry the CDM peak
ccore core vss 5f $ run to the receivers
.ends pad_esd
