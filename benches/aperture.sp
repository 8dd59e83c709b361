sampling instant against the input level, from ramps of both signs
.param monitor=0
.param period=50n
.param tone={31/(64*period)}
.param warmup=6
.param edge_delay=1.2n
* At 1e-4 the seven delays spread by 2.5 ps of numerical noise at ss_cold, which gave the model a
* false second harmonic near -92 dBc; at 1e-5 and finer they spread by 0.55 to 0.60 ps.
.options reltol=1e-5

* Each level takes three periods: one held still, then one with a ramp at the spectrum tone's
* largest slope crossing the level at the expected sampling edge, rising, and one falling. The
* ramp runs from 4 ns before the edge to 3 ns after it. The still period makes the step from the
* previous sample small and alike for both ramps, since the hold's error after a step would
* otherwise read as a delay. The input changes 5 ns into the track phase, where the switch is on.
.param slope={2*3.141592653589793*tone*0.45}
.param before=4n
.param after=3n
.param levels=7
.param first={5.1n+period/2+edge_delay+warmup*period}

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
vindex index 0 pwl(0 -1 {first-20n} -1 {first-20n+0.01n} 0 {first-20n+3*levels*period} {3*levels})
bdifference difference 0 v = (v(index) < 0 ? 0 : (v(index) >= 3*levels ? 0.45 :
+ -0.45 + 0.15*floor(floor(v(index))/3)
+ + (floor(v(index)) - 3*floor(floor(v(index))/3) == 0 ? 0 :
+ (floor(v(index)) - 3*floor(floor(v(index))/3) == 1 ? 1 : -1))
+ * slope * min(max(time - first - floor(v(index))*period, -before), after)))
binp inpsource 0 v = 0.9 + v(difference)/2
binn innsource 0 v = 0.9 - v(difference)/2

.include settled_start.spice

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver.
.options klu
* A 0.25 ns largest step gives the delays of 0.1 ns within 0.5 ps at tt.
.tran 0.25n {first+(3*levels+0.5)*period}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(index)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
