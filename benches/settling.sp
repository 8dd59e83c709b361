hold settling against an eight times longer hold
.param monitor=0
.param largest_step={0.2n*(1+monitor)}
.param track={25n*(1+3*monitor)}
.param normal={2*track}
.param long={9*track}
* After 16 periods from the settled charge the common mode at ss_hot still held 2.4 mV of the
* loop's start. In monitoring mode 32 periods give the figures of 80 within 0.01 mV there; with
* 28 or 30 the run at ss_cold stopped on a rising clock edge of the long holds with the time
* step too small.
.param warmup={40-8*monitor}
.param records=4
.param long_start={5n+(warmup+records)*normal}

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* One run: the warm-up and four recorded samples at the normal period, then the same four
* samples at a hold eight times longer. In steady alternation every sample of one sign is the
* same, so two of each sign show the figure. Each pair of sources in series gives one segment.
vclocknormal clocksource clocklong pulse(0 {vdd} 5n 0.2n 0.2n {track-0.2n} {normal} {warmup+records})
vclocklong clocklong 0 pulse(0 {vdd} {long_start} 0.2n 0.2n {track-0.2n} {long})

* full scale of alternating sign, stepped in the middle of each hold
vinpnormal inpsource inplong pulse(0.65 1.15 {5n+1.5*track} 1n 1n {normal-1n} {2*normal} {(warmup+records)/2})
vinplong inplong 0 pulse(0 0.5 {long_start+5*track} 1n 1n {long-1n} {2*long})
vinnnormal innsource innlong pulse(1.15 0.65 {5n+1.5*track} 1n 1n {normal-1n} {2*normal} {(warmup+records)/2})
vinnlong innlong 0 pulse(0 -0.5 {long_start+5*track} 1n 1n {long-1n} {2*long})

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver. At the default tolerance the held error and the common mode moved by tenths
* of a millivolt with the time step; at 1e-4 steps of 0.1 to 0.4 ns agree within 7 uV.
.options klu reltol=1e-4
.tran {largest_step} {long_start+records*long+5n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(phi2)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
