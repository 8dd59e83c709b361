.subckt switch_side in out phi1 phi1b vdd vss
xmn7 in g out vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ low vt and 36 um for ron under 40 ohm at ss_hot
xc3 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf keeps the boost above 0.9 vdd
xmn8 b phi1b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wider drops b before g and stresses mn4, narrower lets b undershoot vss
* a pmos gated by g charges t to the full vdd, where an nmos gated at vdd stops a threshold short
xmp5 vdd g t t sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 in g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 g p t t sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ charges g within about 1 ns
xmp1 p g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so c4 and mp4 win at turn-on
* a larger c4 lifts p above t at turn-off and forward-biases the drain of mp1
xc4 p phi1b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmp4 p phi1b b p sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt passes 0.65 v
* mn5 sits in its own p-well on d (deep n-well), so its drain junction never sees the boosted gate to vss
xmn5 g vdd d d sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice mn6, so d lags g at turn-off
xmn6 d phi1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp3 d phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow, so d follows g up through mn5
xc5 d phi1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ cancels the kick of phi1b into d
.ends switch_side

.subckt switch_pair inp inn sp sn phi1 phi1b vdd vss
xleft inp sp phi1 phi1b vdd vss switch_side
xright inn sn phi1 phi1b vdd vss switch_side
.ends switch_pair
