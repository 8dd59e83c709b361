flip, bottom-plate and short switch resistances
.include ../circuit/sampling_network.spice

xdut sp sn xp xn outp outn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 sampling_network

vsupply vdd 0 {vdd}
* every switch closed but the output short, which is read on its own below
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vphi1e phi1e 0 {vdd}
vphi1eb phi1eb 0 0
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}

* 10 mV across each switch
vsp sp 0 0.9
vflipp outp sp 0.01
vsn sn 0 0.9
vflipn outn sn -0.01
vcmsource vcm 0 0.9
vbottomp xp vcm 0.01
vbottomn xn vcm -0.01

.dc vsp 0.65 1.15 0.025
.control
run
let flip = 0.01/abs(i(vflipp))
let flip_low = vecmin(flip)
let flip_high = vecmax(flip)
echo "flip_ron_max_ohm = $&flip_high"
echo "flip_ron_min_ohm = $&flip_low"
op
let bottom = 0.01/abs(i(vbottomp))
echo "bottom_ron_ohm = $&bottom"
let supply = v(vdd)
alter vphi2 dc=0
alter vphi2b dc=$&supply
alter vphi1 dc=$&supply
alter vphi1b dc=0
alter vflipp dc=0.01
alter vflipn dc=0
op
let short = 0.01/abs(i(vflipp))
echo "short_ron_ohm = $&short"
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
