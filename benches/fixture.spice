.include ../circuit/sampler.spice

* sources behind their impedances
rinp inpsource inp 50
rinn innsource inn 50
rclock clocksource clk 50
vreference vcmsource 0 0.9
rreference vcmsource vcm 100
* The next stage has its own branch of the reference, as in an ADC, so that its bottom-plate
* switches don't kick the sampler's vcm pin at the instant the output is read.
rnextreference vcmsource nextvcm 100
rbias vdd ibias 10meg
vmonitor monitor 0 {monitor*vdd}

* next stage: 1 pF per side on phi2, bottom plates on phi2e
xnextinvn phi2bnext phi2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnextinvp phi2bnext phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextgatenp outp phi2 nexttopp 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnextgatepp outp phi2bnext nexttopp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnextgatenn outn phi2 nexttopn 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnextgatepn outn phi2bnext nexttopn vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnextcp nextbottomp nexttopp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnextcn nextbottomn nexttopn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* An nmos alone on the bottom plates has only 0.7 V of drive at 1.62 V and let each hold step
* leave a plate 0.3 V off vcm for 100 ns, which the sampler's output then had to carry.
xnextearlyn phi2ebnext phi2e 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnextearlyp phi2ebnext phi2e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnextbottomp nextbottomp phi2e nextvcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextbottompp nextbottomp phi2ebnext nextvcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnextbottomn nextbottomn phi2e nextvcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnextbottompn nextbottomn phi2ebnext nextvcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
