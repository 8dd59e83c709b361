capacitance that the input charges through the switch in track
.param monitor=0
.param period=50n
.param step=0.01

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})

* A small differential step in the middle of the second track phase; the charge that it
* draws over the next 8 ns, against the step, is the capacitance of each side.
vinp inpsource 0 pwl(0 0.9 {5n+1.25*period} 0.9 {5n+1.25*period+0.1n} {0.9+step/2})
vinn innsource 0 pwl(0 0.9 {5n+1.25*period} 0.9 {5n+1.25*period+0.1n} {0.9-step/2})
vtimes times 0 {5n+1.25*period}
vstep stepsize 0 {step}

.tran 0.01n {5n+1.25*period+8.2n}
.control
save i(vinp) i(vinn) v(times) v(stepsize)
run
let start = v(times)[0] - 0.2n
let stop = v(times)[0] + 8n
meas tran charge_p integ i(vinp) from=$&start to=$&stop
meas tran charge_n integ i(vinn) from=$&start to=$&stop
let track_capacitance_f = abs(charge_p - charge_n)/v(stepsize)[0]
echo "track_capacitance_f = $&track_capacitance_f"
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
