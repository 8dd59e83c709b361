held output against the sampled input, settling against an eight times longer hold, and power
.param monitor=0
.param largest_step={0.2n*(1+monitor)}
.param period={50n*(1+3*monitor)}
.param track={period/2}
.param long={9*track}
* After 16 periods from the settled charge the common mode at ss_hot still held 2.6 mV of the
* loop's start; after 40 it lies within 0.03 mV of the figure after 80. In monitoring mode 32
* periods give the held error and the common mode of 80 within 0.01 mV there; with 28 or 30 the
* old settling run at ss_cold stopped on a rising clock edge of the long holds with the time
* step too small.
.param warmup={40-8*monitor}
.param records=16
.param steps=4

* One run: the warm-up and 16 samples of a tone that spans one cycle, its peaks on the 8th and
* 16th samples, then four full-scale steps of alternating sign at the normal hold and the same
* four at a hold eight times longer. The clock's edge reaches phi1e falling about 1.5 ns after
* clk falls; an error of a nanosecond there moves a peak sample by under 0.01%.
.param tone={1/(records*period)}
.param sample_delay=1.5n
.param tone_end={5.1n+(warmup+records-0.5)*period+sample_delay}
.param phase={-1.5707963267948966-2*3.141592653589793*tone*tone_end}
.param first_step={warmup+records}
.param long_start={5n+(first_step+steps)*period}

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Each source in series gives one segment of the clock.
vclocknormal clocksource clocklong pulse(0 {vdd} 5n 0.2n 0.2n {track-0.2n} {period} {first_step+steps})
vclocklong clocklong 0 pulse(0 {vdd} {long_start} 0.2n 0.2n {track-0.2n} {long})

* The tone stops at its negative peak, where its slope is zero, and the steps then lift the
* input to the positive end in the middle of the hold before each positive sample.
binp inpsource inpstep v = 0.9 + 0.25*(time < tone_end ? sin(2*3.141592653589793*tone*time + phase) : -1)
binn innsource innstep v = 0.9 - 0.25*(time < tone_end ? sin(2*3.141592653589793*tone*time + phase) : -1)
vinpstep inpstep 0 pwl(0 0
+ {5n+(first_step-0.25)*period} 0 {5n+(first_step-0.25)*period+1n} 0.5
+ {5n+(first_step+0.75)*period} 0.5 {5n+(first_step+0.75)*period+1n} 0
+ {5n+(first_step+1.75)*period} 0 {5n+(first_step+1.75)*period+1n} 0.5
+ {5n+(first_step+2.75)*period} 0.5 {5n+(first_step+2.75)*period+1n} 0
+ {long_start-track/2} 0 {long_start-track/2+1n} 0.5
+ {long_start+5*track} 0.5 {long_start+5*track+1n} 0
+ {long_start+long+5*track} 0 {long_start+long+5*track+1n} 0.5
+ {long_start+2*long+5*track} 0.5 {long_start+2*long+5*track+1n} 0)
vinnstep innstep 0 pwl(0 0
+ {5n+(first_step-0.25)*period} 0 {5n+(first_step-0.25)*period+1n} -0.5
+ {5n+(first_step+0.75)*period} -0.5 {5n+(first_step+0.75)*period+1n} 0
+ {5n+(first_step+1.75)*period} 0 {5n+(first_step+1.75)*period+1n} -0.5
+ {5n+(first_step+2.75)*period} -0.5 {5n+(first_step+2.75)*period+1n} 0
+ {long_start-track/2} 0 {long_start-track/2+1n} -0.5
+ {long_start+5*track} -0.5 {long_start+5*track+1n} 0
+ {long_start+long+5*track} 0 {long_start+long+5*track+1n} -0.5
+ {long_start+2*long+5*track} -0.5 {long_start+2*long+5*track+1n} 0)

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver. At the default tolerance the held error and the common mode moved by tenths
* of a millivolt with the time step. At 1e-4 a 0.4 ns step in imaging mode moved the settling
* error by 9 uV at ff_cold against 0.2 ns, and in monitoring mode 0.4 ns gave the figures of
* 0.1 ns within 5 uV.
.options klu reltol=1e-4
.tran {largest_step} {long_start+steps*long+5n}
* the tone's periods, carried into the control section as node voltages
vwindowstart windowstart 0 {5n+warmup*period}
vwindowstop windowstop 0 {5n+(warmup+records)*period}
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
