* 8:1 serialiser of three half-rate C2MOS 2:1 stages

.subckt tx_mux8 d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck400 ck800 ck800_b q vdd vss

* CLOCK COMPLEMENTS
xck200_inv_n ck200_b ck200 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 20 clocked-inverter gates, about 25 fF
xck200_inv_p ck200_b ck200 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
xck400_inv_n ck400_b ck400 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 clocked-inverter gates and the wire
xck400_inv_p ck400_b ck400 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
cck200_b ck200_b vss 5f
cck400_b ck400_b vss 4f
cck800 ck800 vss 3f
cck800_b ck800_b vss 3f

* FIRST STAGE ON CK200
* Both inputs are sampled at the ck200 falling edge, 2.35 ns after the logic launches d.
xpair04_early_b_pdata pair04_early_b_pstack d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_early_b_pclock pair04_early_b ck200_b pair04_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_early_b_nclock pair04_early_b ck200 pair04_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_early_b_ndata pair04_early_b_nstack d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_late_b_pdata pair04_late_b_pstack d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_late_b_pclock pair04_late_b ck200_b pair04_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_late_b_nclock pair04_late_b ck200 pair04_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_late_b_ndata pair04_late_b_nstack d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_late_pdata pair04_late_pstack pair04_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_late_pclock pair04_late ck200 pair04_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_late_nclock pair04_late ck200_b pair04_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_late_ndata pair04_late_nstack pair04_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_late_drive_n pair04_late_drive pair04_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair04_late_drive_p pair04_late_drive pair04_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_mux_early_pdata pair04_mux_early_pstack pair04_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_mux_early_pclock pair04 ck200 pair04_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_mux_early_nclock pair04 ck200_b pair04_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair04_mux_early_ndata pair04_mux_early_nstack pair04_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair04_mux_late_pdata pair04_mux_late_pstack pair04_late_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_mux_late_pclock pair04 ck200_b pair04_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair04_mux_late_nclock pair04 ck200 pair04_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair04_mux_late_ndata pair04_mux_late_nstack pair04_late_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
cpair04 pair04 vss 2f

xpair26_early_b_pdata pair26_early_b_pstack d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_early_b_pclock pair26_early_b ck200_b pair26_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_early_b_nclock pair26_early_b ck200 pair26_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_early_b_ndata pair26_early_b_nstack d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_late_b_pdata pair26_late_b_pstack d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_late_b_pclock pair26_late_b ck200_b pair26_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_late_b_nclock pair26_late_b ck200 pair26_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_late_b_ndata pair26_late_b_nstack d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_late_pdata pair26_late_pstack pair26_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_late_pclock pair26_late ck200 pair26_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_late_nclock pair26_late ck200_b pair26_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_late_ndata pair26_late_nstack pair26_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_late_drive_n pair26_late_drive pair26_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair26_late_drive_p pair26_late_drive pair26_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_mux_early_pdata pair26_mux_early_pstack pair26_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_mux_early_pclock pair26 ck200 pair26_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_mux_early_nclock pair26 ck200_b pair26_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair26_mux_early_ndata pair26_mux_early_nstack pair26_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair26_mux_late_pdata pair26_mux_late_pstack pair26_late_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_mux_late_pclock pair26 ck200_b pair26_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair26_mux_late_nclock pair26 ck200 pair26_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair26_mux_late_ndata pair26_mux_late_nstack pair26_late_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
cpair26 pair26 vss 2f

xpair15_early_b_pdata pair15_early_b_pstack d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_early_b_pclock pair15_early_b ck200_b pair15_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_early_b_nclock pair15_early_b ck200 pair15_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_early_b_ndata pair15_early_b_nstack d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_late_b_pdata pair15_late_b_pstack d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_late_b_pclock pair15_late_b ck200_b pair15_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_late_b_nclock pair15_late_b ck200 pair15_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_late_b_ndata pair15_late_b_nstack d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_late_pdata pair15_late_pstack pair15_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_late_pclock pair15_late ck200 pair15_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_late_nclock pair15_late ck200_b pair15_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_late_ndata pair15_late_nstack pair15_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_late_drive_n pair15_late_drive pair15_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair15_late_drive_p pair15_late_drive pair15_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_mux_early_pdata pair15_mux_early_pstack pair15_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_mux_early_pclock pair15 ck200 pair15_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_mux_early_nclock pair15 ck200_b pair15_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair15_mux_early_ndata pair15_mux_early_nstack pair15_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair15_mux_late_pdata pair15_mux_late_pstack pair15_late_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_mux_late_pclock pair15 ck200_b pair15_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair15_mux_late_nclock pair15 ck200 pair15_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair15_mux_late_ndata pair15_mux_late_nstack pair15_late_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
cpair15 pair15 vss 2f

xpair37_early_b_pdata pair37_early_b_pstack d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_early_b_pclock pair37_early_b ck200_b pair37_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_early_b_nclock pair37_early_b ck200 pair37_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_early_b_ndata pair37_early_b_nstack d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_late_b_pdata pair37_late_b_pstack d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_late_b_pclock pair37_late_b ck200_b pair37_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_late_b_nclock pair37_late_b ck200 pair37_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_late_b_ndata pair37_late_b_nstack d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_late_pdata pair37_late_pstack pair37_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_late_pclock pair37_late ck200 pair37_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_late_nclock pair37_late ck200_b pair37_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_late_ndata pair37_late_nstack pair37_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_late_drive_n pair37_late_drive pair37_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xpair37_late_drive_p pair37_late_drive pair37_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_mux_early_pdata pair37_mux_early_pstack pair37_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_mux_early_pclock pair37 ck200 pair37_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_mux_early_nclock pair37 ck200_b pair37_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair37_mux_early_ndata pair37_mux_early_nstack pair37_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair37_mux_late_pdata pair37_mux_late_pstack pair37_late_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_mux_late_pclock pair37 ck200_b pair37_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xpair37_mux_late_nclock pair37 ck200 pair37_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xpair37_mux_late_ndata pair37_mux_late_nstack pair37_late_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
cpair37 pair37 vss 2f

* SECOND STAGE ON CK400
xeven_early_b_pdata even_early_b_pstack pair04 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_early_b_pclock even_early_b ck400_b even_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_early_b_nclock even_early_b ck400 even_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_early_b_ndata even_early_b_nstack pair04 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_late_b_pdata even_late_b_pstack pair26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_late_b_pclock even_late_b ck400_b even_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_late_b_nclock even_late_b ck400 even_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_late_b_ndata even_late_b_nstack pair26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_late_pdata even_late_pstack even_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_late_pclock even_late ck400 even_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_late_nclock even_late ck400_b even_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_late_ndata even_late_nstack even_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_late_drive_n even_late_drive even_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xeven_late_drive_p even_late_drive even_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_mux_early_pdata even_mux_early_pstack even_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_mux_early_pclock even ck400 even_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_mux_early_nclock even ck400_b even_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xeven_mux_early_ndata even_mux_early_nstack even_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xeven_mux_late_pdata even_mux_late_pstack even_late_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_mux_late_pclock even ck400_b even_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xeven_mux_late_nclock even ck400 even_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xeven_mux_late_ndata even_mux_late_nstack even_late_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
ceven even vss 3f

xodd_early_b_pdata odd_early_b_pstack pair15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_early_b_pclock odd_early_b ck400_b odd_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_early_b_nclock odd_early_b ck400 odd_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_early_b_ndata odd_early_b_nstack pair15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_late_b_pdata odd_late_b_pstack pair37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_late_b_pclock odd_late_b ck400_b odd_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_late_b_nclock odd_late_b ck400 odd_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_late_b_ndata odd_late_b_nstack pair37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_late_pdata odd_late_pstack odd_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_late_pclock odd_late ck400 odd_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_late_nclock odd_late ck400_b odd_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_late_ndata odd_late_nstack odd_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_late_drive_n odd_late_drive odd_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the stage has a UI or more of slack
xodd_late_drive_p odd_late_drive odd_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_mux_early_pdata odd_mux_early_pstack odd_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_mux_early_pclock odd ck400 odd_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_mux_early_nclock odd ck400_b odd_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xodd_mux_early_ndata odd_mux_early_nstack odd_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xodd_mux_late_pdata odd_mux_late_pstack odd_late_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_mux_late_pclock odd ck400_b odd_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for a centred threshold
xodd_mux_late_nclock odd ck400 odd_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
xodd_mux_late_ndata odd_mux_late_nstack odd_late_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one next-stage gate pair
codd odd vss 3f

* LAST STAGE ON CK800
* Even symbols pass while ck800 is low. The stage inputs move on ck800 rising edges, so both are sampled on the falling edge.
* The mux drives q_b and an inverter drives q, so every output edge passes one NMOS and one PMOS transition
* and the duty cycle holds over the corners.
xlast_early_b_pdata last_early_b_pstack even vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_early_b_pclock last_early_b ck800_b last_early_b_pstack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_early_b_nclock last_early_b ck800 last_early_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_early_b_ndata last_early_b_nstack even vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_late_b_pdata last_late_b_pstack odd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_late_b_pclock last_late_b ck800_b last_late_b_pstack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_late_b_nclock last_late_b ck800 last_late_b_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_late_b_ndata last_late_b_nstack odd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_late_pdata last_late_pstack last_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_late_pclock last_late ck800 last_late_pstack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_late_nclock last_late ck800_b last_late_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_late_ndata last_late_nstack last_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_early_n last_early last_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the output stage gates within half a UI
xlast_early_p last_early last_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the NMOS for a centred threshold
xlast_mux_early_pdata last_mux_early_pstack last_early vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.392 as=2.392 pd=17.08 ps=17.08 $ sized so that q rises and falls alike at every corner
xlast_mux_early_pclock q_b ck800 last_mux_early_pstack vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.392 as=2.392 pd=17.08 ps=17.08 $ sized so that q rises and falls alike at every corner
xlast_mux_early_nclock q_b ck800_b last_mux_early_nstack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets ck800 to q together with the output inverter
xlast_mux_early_ndata last_mux_early_nstack last_early vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets ck800 to q together with the output inverter
xlast_mux_late_pdata last_mux_late_pstack last_late vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.392 as=2.392 pd=17.08 ps=17.08 $ sized so that q rises and falls alike at every corner
xlast_mux_late_pclock q_b ck800_b last_mux_late_pstack vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.392 as=2.392 pd=17.08 ps=17.08 $ sized so that q rises and falls alike at every corner
xlast_mux_late_nclock q_b ck800 last_mux_late_nstack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets ck800 to q together with the output inverter
xlast_mux_late_ndata last_mux_late_nstack last_late vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets ck800 to q together with the output inverter
cq_b q_b vss 1f

* OUTPUT INVERTER
xoutput_n q q_b vss vss sky130_fd_pr__nfet_01v8 w=2.17 l=0.15 ad=0.6293 as=0.6293 pd=4.92 ps=4.92 $ drives the driver input and 15 fF, width centres the duty error between ss at -40 and at 105 C
xoutput_p q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ rise matched to fall
.ends tx_mux8
