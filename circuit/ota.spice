.subckt ota xp xn outp outn sensep sensen vcm vbn vbncas vbp vbpcas phi1 phi1b phi2 phi2b vdd vss
* input pair and tail
xm0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ 320 uA in eight quarters, so the replica tail has the same instance width
xm0b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm0c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm0d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm0e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm0f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm0g tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm0h tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xm1 foldp xp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=89.28 ps=99.28 $ 160 uA near weak inversion; 5 um fingers as in the vcmfb replica
xm2 foldn xn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=89.28 ps=99.28
* pmos sources and cascodes
xm3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=787.5 l=1.5 nf=112 ad=228.375 as=228.375 pd=852.46 ps=866.523 $ 280 uA, the cascode branch at three quarters of the input current keeps gm3/gm1 down
xm4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=787.5 l=1.5 nf=112 ad=228.375 as=228.375 pd=852.46 ps=866.523
xm5 outp vbpcas foldp vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=24 ad=52.2 as=52.2 pd=193.92 ps=208.92 $ 120 uA at the density of the vbpcas diode
xm6 outn vbpcas foldn vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=24 ad=52.2 as=52.2 pd=193.92 ps=208.92
* vbpcas decoupling
* Slewing pulls a fold node down by up to 0.6 V, which kicks vbpcas through the cascodes' gates.
* Before xm11 and the stiffer vbpcas branch, the kick's recovery still moved the output common
* mode by 7 mV at the end of the hold.
xm11 vdd vbpcas vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16 $ about 1.7 pF on vbpcas
* nmos cascodes and sinks
xm7 outp vbncas sinkp vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=16 ad=13.92 as=13.92 pd=57.28 ps=63.28 $ 0.11 V saturation voltage, so the sinks and their cascodes both keep 0.1 V of margin at a 0.65 V output, ss_hot
xm8 outn vbncas sinkn vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=16 ad=13.92 as=13.92 pd=57.28 ps=63.28
xm9a sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ 120 uA at about 0.26 V overdrive, low gm for noise; four instances like the replica
xm9b sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xm9c sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xm9d sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xm10a sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xm10b sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xm10c sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xm10d sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
* differential load
xcl1 outp outn sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ with xcl2 about 0.73 pF across the outputs, sets the noise bandwidth
xcl2 outn outp sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
* common-mode reference: a quarter of the half circuit, finger for finger
* The corner models shift the threshold with each instance's total width, so the tail and
* sinks are built of instances as wide as their replicas.
xq1 qfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=196.875 l=1.5 nf=28 ad=57.0937 as=57.0937 pd=213.115 ps=227.178
xq2 vcmfb vbpcas qfold vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=6 ad=13.05 as=13.05 pd=48.48 ps=63.48
xq3 qfold vcm qtail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ at vcm, so the tail finger sees the tail's drain voltage
xq4 qtail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
xq5 vcmfb vbncas qsink vss sky130_fd_pr__nfet_01v8 w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32
xq6 qsink vcmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
* common-mode feedback
* It senses the outputs through sensep and sensen, which the top ties to outp and outn, so that
* a bench can break the hold loops at the amplifier outputs.
xc1 cmc sensep sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Cc about 0.52 pF, so 2Cc is 3.1 to 4.3 times the 0.27 to 0.29 pF of sink gates on cmc
xc2 cmc sensen sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 crtp crbp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ Cr about Cc/3 removes Cr/(Cr + Cc + Cgg/2), a fifth of the error, each period
xc4 crtn crbn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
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
