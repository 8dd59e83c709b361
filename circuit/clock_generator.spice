.subckt clock_generator clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vss
* input buffer
xinput1_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the 50 ohm source
xinput1_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput2_n clk_track clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput2_p clk_track clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput3_n clk_hold clk_track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput3_p clk_hold clk_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* phase 1
xnand1_na start1 clk_track nand1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phi1 starts only once phi2b has risen
xnand1_nb nand1_stack phi2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand1_pa start1 clk_track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand1_pb start1 phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lead delay
xlead1_1_n lead1_1 start1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead1_1_p lead1_1 start1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlead1_2_n lead1_2 lead1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, delay ahead of the early tap
xlead1_2_p lead1_2 lead1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead1_3_n early1 lead1_2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the early buffer and the delay chain
xlead1_3_p early1 lead1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
* phi1e and phi1eb
xearly1_buf_n early1_split early1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ added stage, fanout near 4 to the split
xearly1_buf_p early1_split early1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=10.16 ps=19.16
xearly1b_inv_n early1b_drive early1_split vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the heavier phi1eb takes the inverter
xearly1b_inv_p early1b_drive early1_split vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=3.19 as=3.19 pd=12.16 ps=23.16
xearly1_pass_n early1_drive vdd early1_split vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, stands in for the inverter delay
xearly1_pass_p early1_drive vss early1_split vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly1_keep1_n early1b_drive early1_drive vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak cross-coupled pair aligns the two edges
xearly1_keep1_p early1b_drive early1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xearly1_keep2_n early1_drive early1b_drive vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xearly1_keep2_p early1_drive early1b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xearly1_driver_n phi1e early1_drive vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 150 fF, drivers carry near 25 fF per um of nMOS
xearly1_driver_p phi1e early1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=15.32 ps=21.82
xearly1b_driver_n phi1eb early1b_drive vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=4 ad=6.09 as=6.09 pd=23.32 ps=33.82 $ 520 fF
xearly1b_driver_p phi1eb early1b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad=13.34 as=13.34 pd=50.64 ps=62.14
* early gap
xdelay1_1_n delay1_1 early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets most of the early gap
xdelay1_1_p delay1_1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.95 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1_2_n delay1_2 delay1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdelay1_2_p delay1_2 delay1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdelay1_3_n main1 delay1_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the split below
xdelay1_3_p main1 delay1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=1.885 as=1.885 pd=7.66 ps=14.16
* phi1 and phi1b
xmain1b_inv_n main1b_drive main1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the heavier phi1b takes the inverter
xmain1b_inv_p main1b_drive main1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmain1_pass_n main1_drive vdd main1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, stands in for the inverter delay
xmain1_pass_p main1_drive vss main1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain1_keep1_n main1b_drive main1_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the two edges
xmain1_keep1_p main1b_drive main1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain1_keep2_n main1_drive main1b_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain1_keep2_p main1_drive main1b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain1_driver_n phi1 main1_drive vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 60 fF
xmain1_driver_p phi1 main1_drive vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmain1b_driver_n phi1b main1b_drive vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=9.66 ps=18.16 $ 210 fF
xmain1b_driver_p phi1b main1b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 nf=4 ad=5.51 as=5.51 pd=21.32 ps=30.82
* phase 2
xnand2_na start2 clk_hold nand2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phi2 starts only once phi1b has risen
xnand2_nb nand2_stack phi1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand2_pa start2 clk_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand2_pb start2 phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lead delay
xlead2_1_n lead2_1 start2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_1_p lead2_1 start2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlead2_2_n lead2_2 lead2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorter than lead1_2, as this gap also runs through the delay chain
xlead2_2_p lead2_2 lead2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.05 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead2_3_n early2 lead2_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlead2_3_p early2 lead2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* phi2e and phi2eb
xearly2_inv_n early2_drive early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly2_inv_p early2_drive early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly2_pass_n early2b_drive vdd early2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ always on, stands in for the inverter delay
xearly2_pass_p early2b_drive vss early2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xearly2_keep1_n early2b_drive early2_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the two edges
xearly2_keep1_p early2b_drive early2_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly2_keep2_n early2_drive early2b_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly2_keep2_p early2_drive early2b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearly2_driver_n phi2e early2_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF
xearly2_driver_p phi2e early2_drive vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xearly2b_driver_n phi2eb early2b_drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF
xearly2b_driver_p phi2eb early2b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* early gap
xdelay2_1_n delay2_1 early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets most of the early gap
xdelay2_1_p delay2_1 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.58 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_2_n delay2_2 delay2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdelay2_2_p delay2_2 delay2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdelay2_3_n main2 delay2_2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the split below
xdelay2_3_p main2 delay2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=10.16 ps=19.16
* phi2 and phi2b
xmain2b_inv_n main2b_drive main2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the heavier phi2b takes the inverter
xmain2b_inv_p main2b_drive main2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=3.19 as=3.19 pd=12.16 ps=23.16
xmain2_pass_n main2_drive vdd main2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, stands in for the inverter delay
xmain2_pass_p main2_drive vss main2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain2_keep1_n main2b_drive main2_drive vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak cross-coupled pair aligns the two edges
xmain2_keep1_p main2b_drive main2_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmain2_keep2_n main2_drive main2b_drive vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmain2_keep2_p main2_drive main2b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmain2_driver_n phi2 main2_drive vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 140 fF
xmain2_driver_p phi2 main2_drive vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=15.32 ps=21.82
xmain2b_driver_n phi2b main2b_drive vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=4 ad=6.09 as=6.09 pd=23.32 ps=33.82 $ 525 fF
xmain2b_driver_p phi2b main2b_drive vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad=13.34 as=13.34 pd=50.64 ps=62.14
.ends clock_generator
