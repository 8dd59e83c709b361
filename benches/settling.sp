hold settling against an eight times longer hold
.param monitor=0
.param track={25n*(1+3*monitor)}
.param holdfactor=1
.param normal={2*track}
.param long={track*(1+holdfactor)}
.param warmup=40
.param records=8
.param record_start={5n+warmup*normal}

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* The warm-up runs at the normal period and only the recorded periods take the longer hold,
* so the two runs share their warm-up. Each pair of sources in series gives one segment.
vclockwarmup clocksource clockrecord pulse(0 {vdd} 5n 0.2n 0.2n {track-0.2n} {normal} {warmup})
vclockrecord clockrecord 0 pulse(0 {vdd} {record_start} 0.2n 0.2n {track-0.2n} {long})

* full scale of alternating sign, stepped in the middle of each hold
vinpwarmup inpsource inprecord pulse(0.65 1.15 {5n+1.5*track} 1n 1n {normal-1n} {2*normal} {warmup/2})
vinprecord inprecord 0 pulse(0 0.5 {record_start+track+0.5*track*holdfactor} 1n 1n {long-1n} {2*long})
vinnwarmup innsource innrecord pulse(1.15 0.65 {5n+1.5*track} 1n 1n {normal-1n} {2*normal} {warmup/2})
vinnrecord innrecord 0 pulse(0 -0.5 {record_start+track+0.5*track*holdfactor} 1n 1n {long-1n} {2*long})

.tran 0.1n {record_start+(records+1)*long}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcm) v(xdut.xcore.phi1e) v(phi2e) v(phi2)
alterparam holdfactor=8
reset
run
wrdata held_long.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcm) v(xdut.xcore.phi1e) v(phi2e)
.endc
.end
