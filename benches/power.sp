supply power with a full-scale input
.param monitor=0
.param largest_step={0.4n*(1+monitor)}
.param period={50n*(1+3*monitor)}
.param tone={3/(64*period)}
.param warmup=16
.param records=16

.include fixture.spice
.include settled_start.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
* The clock stops low after the record, and the run goes on through a hold eight times the
* normal one.
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period} {warmup+records+1})
vinp inpsource 0 sin(0.9 0.25 {tone})
vinn innsource 0 sin(0.9 -0.25 {tone})

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver. At the default tolerance the common mode moved by tenths of a millivolt with
* the time step. This bench takes the function bench's steps: at tt, 0.4 and 0.8 ns gave the power
* of 0.2 and 0.4 ns within 0.00001 mW and the common modes within 0.001 mV.
.options klu reltol=1e-4
.tran {largest_step} {5n+(warmup+records+4.5)*period+2n}
* the averaging window, carried into the control section as node voltages
vwindowstart windowstart 0 {warmup*period+5n}
vwindowstop windowstop 0 {(warmup+records)*period+5n}
.control
set wr_singlescale
set wr_vecnames
run
let start = v(windowstart)[0]
let stop = v(windowstop)[0]
let supply_power = -1000*v(vdd)*i(vsupply)
meas tran supply_mw avg supply_power from=$&start to=$&stop
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
