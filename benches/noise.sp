input-referred noise in hold
* The figure is an estimate: ngspice has no periodic noise analysis and its devices are
* silent in transient, so the hold state is pinned, .noise gives the amplifier's share at
* the held output (gain one), and the sampled 2kT/Cs is added in power.
.param monitor=0
* Only the pinned hold state is read. A 0.4 ns largest step in imaging mode, in place of 0.1 ns,
* gave the noise within 0.01 uV at ss_cold and ff_cold.
.param largest_step=0.4n
.param period={50n*(1+3*monitor)}
.param warmup=10

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
* the clock stops low after the warm-up, so the sampler stays in hold
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period} {warmup})
vinp inpsource 0 dc 0.9 ac 1
vinn innsource 0 0.9

.include settled_start.spice

* hold state pinned for .op by sources behind 1 GH, open from 10 kHz up
lpinp xdut.xcore.sp pinp 1g
vpinp pinp pinswitchp 0
spinp pinswitchp xdut.xcore.xp pinned 0 pin
lpinn xdut.xcore.sn pinn 1g
vpinn pinn pinswitchn 0
spinn pinswitchn xdut.xcore.xn pinned 0 pin
lpincontrol outp pincontrol 1g
vpincontrol pincontrol pinswitchcontrol 0
spincontrol pinswitchcontrol xdut.xcore.xota.cmc pinned 0 pin
* the pins stay open through the transient, which they would slow down
vpinned pinned 0 0
.model pin sw vt=0.5 vh=0.1 ron=1 roff=1e15

* a sampling capacitor of the drawn size, read at this corner, and the temperature
xsampletest sampletest 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vsampletest sampletest 0 dc 0 ac 1
bkelvin kelvin 0 v=temper+273.15

.tran {largest_step} {warmup*period+5n+period}
.control
run
let last = length(time) - 1
let csp = v(xdut.xcore.sp)[last] - v(xdut.xcore.xp)[last]
let csn = v(xdut.xcore.sn)[last] - v(xdut.xcore.xn)[last]
let cmfb = v(outp)[last] - v(xdut.xcore.xota.cmc)[last]
let in_tran = (v(xdut.xcore.xp)[last] + v(xdut.xcore.xn)[last])/2
let out_tran = (v(outp)[last] + v(outn)[last])/2
set in_tran = $&in_tran
set out_tran = $&out_tran
alter vpinp dc=$&csp
alter vpinn dc=$&csn
alter vpincontrol dc=$&cmfb
alter vpinned dc=1
op
let in_delta = 1000*abs((v(xdut.xcore.xp) + v(xdut.xcore.xn))/2 - $in_tran)
let out_delta = 1000*abs((v(outp) + v(outn))/2 - $out_tran)
set kelvin = $&v(kelvin)
echo "op_cm_in_delta_mv = $&in_delta"
echo "op_cm_out_delta_mv = $&out_delta"
ac lin 1 1meg 1meg
let sampling = abs(imag(i(vsampletest)))/(2*pi*1e6)
set sampling = $&sampling
noise v(outp,outn) vinp dec 20 10k 10g
let amplifier = onoise_total
let sampled = 2*1.380649e-23*$kelvin/$sampling
let input_uv = 1e6*sqrt(amplifier^2 + sampled)
let amplifier_uv = 1e6*amplifier
let sampled_uv = 1e6*sqrt(sampled)
echo "input_uv = $&input_uv"
echo "amplifier_uv = $&amplifier_uv"
echo "sampled_uv = $&sampled_uv"
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
