* A conventional bootstrapped switch, kept only as the reference that the datasheet compares
* switch_side with (benches/switch_resistance.sp). It is not part of the IP.
.subckt conventional_side in out phi1 phi1b vdd vss
xmn7 in g out vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ switch_side's switch
xc3 t b sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ switch_side's boost capacitor
xmn8 b late vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ switch_side's
* the same pmos charges t as in switch_side, in place of the textbook's clock-doubled nmos
xmp5 vdd g t t sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch_side's
xmn4 in g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch_side's
xmp2 g p t t sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch_side's
xmp1 p g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch_side's
xmp6 p phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch_side's; without it p follows g down at turn-off and t drains
* the textbook ties p to b through an nmos gated by phi1, but b dips below vss while g charges,
* and that gate then sees more than 2 v; here g gates the tie, and p starts from vss
xmn10 p g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries p along with b as it rises
xmn11 p phi1 x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls p down past mp1 at turn-on
xmn12 x late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lets p go with b
xc6 p phi1b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ cancels the kick of phi1 into p; the kit's smallest mim
* mn5 protects mn6, in its own p-well on d as in switch_side
xmn5 g vdd d d sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch_side's
xmn6 d phi1b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ switch_side's
xc5 d phi1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ switch_side's
* mn8 waits for switch_side's copy of phi1b; on phi1b itself it lets b go at once,
* and the charge of g pulls b 0.3 v below vss at turn-on
xlaten late phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch_side's
xlatep late phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch_side's
xlatehold late vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ switch_side's
xlatecancelp late phi1b late vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch_side's
xlatecanceln late phi1b late vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch_side's
.ends conventional_side

.subckt conventional_pair inp inn sp sn phi1 phi1b vdd vss
xleft inp sp phi1 phi1b vdd vss conventional_side
xright inn sn phi1 phi1b vdd vss conventional_side
.ends conventional_pair
