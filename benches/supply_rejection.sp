rejection of a supply tone at the held output
.param monitor=0
.param largest_step=1n
.param period=50n
.param tone={3/(64*period)}
.param warmup=16
.param records=64

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

* 50 mVpp on the supply, 3 cycles in the record
vsupply vdd 0 sin({vdd} 0.025 {tone})
ireference vdd ibias 10u
* The clock stops low after the record, and the run goes on through a hold eight times the
* normal one.
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period} {warmup+records+1})
vinp inpsource 0 0.9
vinn innsource 0 0.9

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver. At the default tolerance the tone at the output was the simulator's own:
* one sample read 60.6, 82.5 and 68.5 dB at steps of 0.1, 0.25 and 0.05 ns, and 88.8, 88.2, 88.7
* and 88.3 dB at 0.1, 0.25, 0.5 and 1 ns at reltol 1e-4.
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
