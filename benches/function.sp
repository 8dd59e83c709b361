held output against the sampled input, settling against an eight times longer hold, and power
.param monitor=0
.param largest_step={0.2n*(1+monitor)}
.param period={50n*(1+3*monitor)}
.param track={period/2}
.param long={9*track}
* After 16 periods from the settled charge the common mode at ss_hot still held 2.6 mV of the
* loop's start; after 40 it lies within 0.03 mV of the figure after 80. In monitoring mode 32
* periods give the held error and the common mode of 80 within 0.01 mV there; with 28 or 30 a
* run at ss_cold stopped on a rising clock edge of the long holds with the time step too small.
.param warmup={40-8*monitor}
.param steps=4
.param records=16

* One run: the warm-up and four recorded samples, full scale of alternating sign, at the normal
* hold; the same four at a hold eight times longer; then 16 samples of a full-scale tone that
* spans one cycle from its positive peak, and a 17th held while the clock stops low, which gives
* the tone's settled common mode. The steps come first so that the tone's last sample can end
* in that long hold. The tone starts where the steps leave the input, at its first sampling
* instant, about 1.5 ns after clk falls; an error of a nanosecond there moves a sample by 0.01%.
* With the long segment's edges on the normal clock's half-period grid, past its last pulse, the
* run at ss_cold in monitoring mode stopped at two of them with the time step too small. The long
* segment and the tone start 10 ps off that grid, which lengthens the last normal hold by 10 ps.
.param long_start={5n+(warmup+steps)*period+0.01n}
.param tone_start={long_start+steps*long}
.param tone={1/(records*period)}
.param sample_delay=1.5n
.param tone_sampled={tone_start+track+sample_delay}

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* each source in series gives one segment of the clock
vclocknormal clocksource clocklong pulse(0 {vdd} 5n 0.2n 0.2n {track-0.2n} {period} {warmup+steps})
* the long segment written out, so that no breakpoint of it lies on the tone's edges
vclocklong clocklong clocktone pwl(0 0
+ {long_start} 0 {long_start+0.2n} {vdd} {long_start+track} {vdd} {long_start+track+0.2n} 0
+ {long_start+long} 0 {long_start+long+0.2n} {vdd} {long_start+long+track} {vdd} {long_start+long+track+0.2n} 0
+ {long_start+2*long} 0 {long_start+2*long+0.2n} {vdd} {long_start+2*long+track} {vdd} {long_start+2*long+track+0.2n} 0
+ {long_start+3*long} 0 {long_start+3*long+0.2n} {vdd} {long_start+3*long+track} {vdd} {long_start+3*long+track+0.2n} 0)
vclocktone clocktone 0 pulse(0 {vdd} {tone_start} 0.2n 0.2n {track-0.2n} {period} {records+1})

* The steps change in the middle of each hold, the odd normal samples and the second and fourth
* long ones at the positive end, so that each long sample repeats the normal one in its place.
binp inpsource inpnormal v = 0.65 + (time < tone_sampled ? 0 : 0.25*(cos(2*3.141592653589793*tone*(time - tone_sampled)) - 1))
binn innsource innnormal v = 1.15 - (time < tone_sampled ? 0 : 0.25*(cos(2*3.141592653589793*tone*(time - tone_sampled)) - 1))
vinpnormal inpnormal inplong pulse(0 0.5 {5n+1.5*track} 1n 1n {period-1n} {2*period} {(warmup+steps)/2})
vinnnormal innnormal innlong pulse(0 -0.5 {5n+1.5*track} 1n 1n {period-1n} {2*period} {(warmup+steps)/2})
vinplong inplong 0 pwl(0 0 {long_start+5*track} 0 {long_start+5*track+1n} 0.5
+ {long_start+long+5*track} 0.5 {long_start+long+5*track+1n} 0
+ {long_start+2*long+5*track} 0 {long_start+2*long+5*track+1n} 0.5)
vinnlong innlong 0 pwl(0 0 {long_start+5*track} 0 {long_start+5*track+1n} -0.5
+ {long_start+long+5*track} -0.5 {long_start+long+5*track+1n} 0
+ {long_start+2*long+5*track} 0 {long_start+2*long+5*track+1n} -0.5)

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver. At the default tolerance the held error and the common mode moved by tenths
* of a millivolt with the time step. At 1e-4 a 0.4 ns step in imaging mode moved the settling
* error by 9 uV at ff_cold against 0.2 ns, and in monitoring mode 0.4 ns gave the figures of
* 0.1 ns within 5 uV.
.options klu reltol=1e-4
.tran {largest_step} {tone_start+(records+4.5)*period+2n}
* the tone's periods, carried into the control section as node voltages
vwindowstart windowstart 0 {tone_start}
vwindowstop windowstop 0 {tone_start+records*period}
.control
set wr_singlescale
set wr_vecnames
run
let start = v(windowstart)[0]
let stop = v(windowstop)[0]
let supply_power = -1000*v(vdd)*i(vsupply)
meas tran supply_mw avg supply_power from=$&start to=$&stop
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(phi2)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
