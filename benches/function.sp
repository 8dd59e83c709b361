held output against the sampled input
.param monitor=0
.param largest_step={0.4n*(1+monitor)}
.param period={50n*(1+3*monitor)}
.param tone={0.9375meg/(1+3*monitor)}
* After 16 periods from the settled charge the common mode at ss_hot still held 2.6 mV of the
* loop's start; after 40 it lies within 0.03 mV of the figure after 80. In monitoring mode 32
* periods give the held error and the common mode of 80 within 0.003 mV there. The settled
* common mode grows with the last sample's level, which the warm-up sets: in monitoring mode at
* ss_hot it read 0.05 mV after 80 periods, where that sample is near zero, and 0.24 mV after 32,
* where it is at the tone's peak.
.param warmup={40-8*monitor}
.param records=16

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
* The clock stops low after the record, and the run goes on through a hold eight times the
* normal one.
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period} {warmup+records+1})
vinp inpsource 0 sin(0.9 0.225 {tone})
vinn innsource 0 sin(0.9 -0.225 {tone})

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver. At the default tolerance the held error and the common mode moved by tenths
* of a millivolt with the time step; at 1e-4 steps of 0.1 to 0.4 ns agree within 5 uV at tt and
* ss_hot, 0.2 and 0.4 ns at every corner, and in monitoring mode 0.4 and 0.8 ns within 2 uV at tt
* and ss_hot.
.options klu reltol=1e-4
.tran {largest_step} {5n+(warmup+records+4.5)*period+2n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
