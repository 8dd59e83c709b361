.subckt ota xp xn outp outn sensep sensen vcm vbn vbncas vbp vbpcas vcmfb phi1 phi1b phi2 phi2b vdd vss
* input pair and tail
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=89.28 ps=99.28 $ 160 uA, wide to stay saturated with the inputs at 0.8 V; 5 um fingers as in the reference
xm1 foldp xp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.64 ps=54.64 $ near weak inversion for gm1 above 1 mS at 80 uA
xm2 foldn xn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.64 ps=54.64
* pmos sources and cascodes
xm3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=1.5 nf=64 ad=130.5 as=130.5 pd=487.1 ps=501.2 $ 160 uA at about 0.12 V overdrive, long for output resistance at 0.2 V; fingers as wide as the bias replica
xm4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=1.5 nf=64 ad=130.5 as=130.5 pd=487.1 ps=501.2
xm5 outp vbpcas foldp vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=127 ps=147 $ 80 uA, low overdrive for headroom at 1.15 V
xm6 outn vbpcas foldn vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=127 ps=147
* nmos cascodes and sinks
xm7 outp vbncas sinkp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=20.64 ps=24.64
xm8 outn vbncas sinkn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=20.64 ps=24.64
xm9 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=41.28 ps=45.28 $ 80 uA at low overdrive for headroom in monitoring mode; 2 um fingers as in the vcmfb replica
xm10 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=41.28 ps=45.28
* common-mode feedback
* It senses the outputs through sensep and sensen, which the top ties to outp and outn, so that
* a bench can break the hold loops at the amplifier outputs.
xc1 cmc sensep sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Cc about 0.1 pF
xc2 cmc sensen sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3 crtp crbp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ Cr about Cc/3 removes a quarter of the error each period
xc4 crtn crbn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* refresh: Cr between vcmfb and vcm in hold, across Cc in track
xs1 crbp phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 crbp phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 crtp phi2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 crtp phi2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 crbp phi1 sensep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 crbp phi1b sensep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 crtp phi1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 crtp phi1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9 crbn phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10 crbn phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11 crtn phi2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12 crtn phi2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13 crbn phi1 sensen vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14 crbn phi1b sensen vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15 crtn phi1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs16 crtn phi1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota
