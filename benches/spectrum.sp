spectrum of a coherent 64-sample record near Nyquist
.param monitor=0
.param largest_step=0.2n
.param period=50n
.param tone={31/(64*period)}
.param warmup=16
.param records=64
* At the default tolerance the record's floor at ss_cold lay at -75 to -85 dBc, in spurs that
* moved with the order of the elements. At 1e-4 the largest spur that is no harmonic lay only 15
* to 17 dB under the largest spur at tt and ss_cold, and 1e-5 puts it 36 to 40 dB under for
* about 1.7 times the CPU time; 1e-6 moved the SFDR by 0.1 dB or less from 1e-5.
.options reltol=1e-5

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
