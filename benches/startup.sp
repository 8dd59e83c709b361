start-up from a supply ramp with the clock running
.param monitor=0
.param period=50n
.param tone=0.9375meg
.param ramp=1u
* The figure's limit is 5 us, so the record runs a little past it.
.param settle=5.25u

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
ireference vdd ibias pwl(0 0 {ramp} 10u)
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
vinp inpsource 0 sin(0.9 0.225 {tone})
vinn innsource 0 sin(0.9 -0.225 {tone})

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver.
.options klu
* The figure is read once a period, and a 2 ns largest step gives the ready time of a 0.1 ns
* one within 0.2 ns at tt and ss_cold.
.tran 2n {ramp+settle}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
