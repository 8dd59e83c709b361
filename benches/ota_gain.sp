ota open-loop gain
.include ../circuit/bias_bank.spice
.include ../circuit/ota.spice
.param monitor=0
vota vddota 0 {vdd}
vbias vddbias 0 {vdd}
vmon mon0 0 {monitor*vdd}
rmon mon0 mon 50
iref vddbias iref 10u
rref vddbias iref 10meg
vref iref ibias 0
vcm0 vcm0 0 0.9
rcm vcm0 vcm 100
vphi1 p1 0 0
vphi1b p1b 0 {vdd}
vphi2 p2 0 {vdd}
vphi2b p2b 0 0
rphi1 p1 phi1 50
rphi1b p1b phi1b 50
rphi2 p2 phi2 50
rphi2b p2b phi2b 50
xbias ibias mon vbn vbncas vbp vbpcas vddbias 0 bias_bank
xota xp xn outp outn outp outn vcm vbn vbncas vbp vbpcas phi1 phi1b phi2 phi2b vddota 0 ota

* dc loops: each output to its own inverting input, level set by the series source
lfp outp fp 1g
vlp fp xp 0
lfn outn fn 1g
vln fn xn 0
* ideal common-mode loop on the control node, open from 10 kHz up
bcm cmd 0 v = v(xota.vcmfb) + 20*((v(outp)+v(outn))/2 - v(vcm))
lcm cmd xota.cmc 1g

* hold load, loop broken at the bottom of Cs
vtp tp 0 dc 0.9 ac 0.5
vtn tn 0 dc 0.9 ac 0.5 180
csp tp xp 1.5p
csn tn xn 1.5p
cip xp 0 0.3p
cin xn 0 0.3p
clp outp 0 1.45p
cln outn 0 1.45p

.control
save outp outn xp xn tp tn xota.vcmfb xota.cmc vota#branch vbias#branch
op
let iota = -i(vota)*1e6
let ibias = -i(vbias)*1e6
* control node against vcmfb: the output common-mode offset that the switched-capacitor loop leaves
let cmerr = (v(xota.cmc) - v(xota.vcmfb))*1e3
echo "ota_current_ua = $&iota"
echo "bias_current_ua = $&ibias"
echo "vcmfb_error_mv = $&cmerr"
alter vlp dc = -0.25
alter vln dc = 0.25
ac lin 1 100 100
let g0 = db((v(outp)-v(outn))/(v(xp)-v(xn)))
echo "gain_0v65_db = $&g0"
alter vlp dc = 0.225
alter vln dc = -0.225
ac lin 1 100 100
let g0 = db((v(outp)-v(outn))/(v(xp)-v(xn)))
echo "gain_1v125_db = $&g0"
alter vlp dc = 0.25
alter vln dc = -0.25
ac lin 1 100 100
let g0 = db((v(outp)-v(outn))/(v(xp)-v(xn)))
echo "gain_1v15_db = $&g0"
alter vlp dc = 0
alter vln dc = 0
ac dec 40 100 3g
let a = mag((v(outp)-v(outn))/(v(xp)-v(xn)))
let g = db(a)
let g0 = g[0]
echo "gain_0v9_db = $&g0"
let t = -(v(outp)-v(outn))/(v(tp)-v(tn))
let mt = mag(t)
let pt = cph(t)*180/pi
meas ac unity_hz when a=1
meas ac crossover_hz when mt=1
meas ac crossover_phase_deg find pt when mt=1
let gbwm = unity_hz/1e6
let pm = 180 + crossover_phase_deg
echo "gbw_mhz = $&gbwm"
echo "phase_margin_deg = $&pm"
.endc
.end
