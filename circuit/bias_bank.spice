.subckt bias_bank ibias monitor vbn vbncas vbp vbpcas vdd vss
* reference, one unit in imaging mode and four in monitoring mode
xr1 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one tail finger, 10 uA against 160 uA
xr2 refx vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=4.35 as=4.35 pd=16.16 ps=31.16
xr3 ibias monitor refx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries only reference current
xr4 ibias vdd vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, ties the diode's gate to its drain
* sinks for the pmos branches
xn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 uA
xn2 vbpcas vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16 $ 20 uA, so vbpcas recovers from the slewing kick within the hold
* vbp: one source finger and its cascode
xp1 pq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.0625 l=1.5 nf=2 ad=4.078 as=4.078 pd=15.22 ps=29.28
xp2 vbp vbpcas pq vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* vbpcas: triode device sets the sources' drop
xp3 pr2 vbpcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.65 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 V at ss_hot, 0.1 V of margin on the sources and their cascodes at a 1.15 V output
xp9 pr vbpcas pr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.65 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ added in monitoring mode, where the branch current is a quarter
xp10 pr monitor pr2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 vbpcas vbpcas pr vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=4 ad=8.7 as=8.7 pd=33.32 ps=48.32 $ the cascodes' current density
* pmos mirror for the vbncas branch, 5 uA
xp5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.0625 l=1.5 nf=2 ad=4.078 as=4.078 pd=15.22 ps=29.28
xp6 vbncas vbpcas p5 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* vbncas: triode device sets the sinks' drop
xn3 n32 vbncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks at 0.44 V at ss_hot, 0.14 V over their saturation voltage, leaving 0.21 V to the cascodes at a 0.65 V output
xn7 n3 vbncas n32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ added in monitoring mode, where the branch current is a quarter
xn8 n3 monitorb n32 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* monitor inverted
xi1 monitorb monitor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2 monitorb monitor vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* vbncas diode
xn4 vbncas vbncas n3 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.35 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ the cascodes' current density
.ends bias_bank
