.subckt switch_side in out phi1 phi1b vdd vss
* sampling device and boost
xmn7 in g out vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ low vt and 36 um for ron under 40 ohm at ss_hot
xc3 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf keeps the boost above 0.9 vdd
* mn8 waits for late, so g falls ahead of b at turn-off and b is still held at turn-on
xmn8 b late vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ narrower lets the fall of g through mn4 pull b below vss
* a pmos gated by g charges t to the full vdd, where an nmos gated at vdd stops a threshold short
xmp5 vdd g t t sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 in g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate charge path
xmp2 g p t t sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt, since mp4 takes p only to b plus a threshold
xmp1 p g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so c4 and mp4 win at turn-on
* c4 hangs on kick, a copy of phi1b that falls at once and rises over a few ns, so that
* it lifts p only once g has fallen and mp1 holds p to t
xc4 p kick sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ larger forward-biases mp4's source at turn-on
xkickn kick phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickp kick phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise
xkickhold kick vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ holds kick near the rails against the miller kick of phi1
xmp6 p phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts p with phi1, so mp2 leaves t before g discharges
xmp4 p phi1b b p sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt passes 0.65 v
* discharge
* mn5 sits in its own p-well on d (deep n-well), so its drain junction never sees the boosted gate to vss
xmn5 g vdd d d sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice mn6, so d lags g at turn-off
xmn6 d phi1b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ g falls ahead of b
xmp3 d phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow, so d follows g up through mn5
xc5 d phi1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ cancels the kick of phi1b into d; the kit's smallest mim
* late copy of phi1b
* late lags phi1b a little at turn-off, and more at turn-on through its weak nmos
xlaten late phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatep late phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um, or the cancelling gates slow late at turn-off and b lags g
xlatehold late vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ same for late, whose nmos is weak
* the edges of phi1 kick late past the rails through the inverter's gates; gates on phi1b
* give the charge back, the pmos only while late is high, the nmos only while it is low
xlatecancelp late phi1b late vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatecanceln late phi1b late vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends switch_side

.subckt switch_pair inp inn sp sn phi1 phi1b vdd vss
xleft inp sp phi1 phi1b vdd vss switch_side
xright inn sn phi1 phi1b vdd vss switch_side
.ends switch_pair
