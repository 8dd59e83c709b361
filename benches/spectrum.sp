spectrum of a coherent 64-sample record near Nyquist
.param monitor=0
.param largest_step=0.2n
.param period=50n
.param tone={31/(64*period)}
.param warmup=16
.param records=64
* At the default tolerance the record's floor at ss_cold lay at -75 to -85 dBc, in spurs that
* moved with the order of the elements; 1e-4 puts it near -97 dBc. A largest step of 0.2 ns in
* place of 0.1 ns moved the SFDR by 0.1 dB at tt, 0.7 dB at ss_cold and 4 dB at ss_hot, where
* the largest spurs are that floor.
.options reltol=1e-4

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
* the default solver.
.options klu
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
