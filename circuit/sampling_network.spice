.subckt sampling_network sp sn xp xn outp outn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* sampling capacitors
xcsp xp sp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, kT/C and the 0.83 feedback factor; top plate on the amplifier input
xcsn xn sn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ drawn apart from xcsp so each side takes its own mismatch

* bottom-plate switches
xbottomnp xp phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 300 ohm at 0.9 V with the pmos, slow corners
xbottompp xp phi1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ carries the nmos at 1.62 V
xbottomnn xn phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xbottompn xn phi1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6

* flip switches
xflipnp sp phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low side of the swing
xflippp sp phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ under 300 ohm at 1.15 V, where the nmos is off
xflipnn sn phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xflippn sn phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.6 ps=144.6

* output short while tracking
xshortn outp phi1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets the hold within the track phase
xshortp outp phi1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sampling_network
