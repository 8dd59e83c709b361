held value after a step from the load's previous sample, against the same level held still
.param monitor=0
.param period={50n*(1+3*monitor)}
.param warmup=6
.options reltol=1e-4

* Each level L, from 0.05 V one spacing apart, takes eight periods: two at +L and two at -L,
* whose last samples are the level held still, then four of alternating sign, whose last two
* follow steps of +2L and -2L from the sample before. The input changes 5 ns into the track
* phase, where the switch is on.
.param levels=5
.param spacing=0.1
.param first={10n+warmup*period}

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
vindex index 0 pwl(0 -1 {first} -1 {first+0.01n} 0 {first+8*levels*period} {8*levels})
bdifference difference 0 v = (v(index) < 0 ? 0 : (v(index) >= 8*levels ? 0 :
+ (0.05 + spacing*floor(floor(v(index))/8))
+ * (floor(v(index)) - 8*floor(floor(v(index))/8) < 2 ? 1 :
+ (floor(v(index)) - 8*floor(floor(v(index))/8) < 4 ? -1 :
+ 1 - 2*(floor(v(index)) - 2*floor(floor(v(index))/2))))))
binp inpsource 0 v = 0.9 + v(difference)/2
binn innsource 0 v = 0.9 - v(difference)/2

.include settled_start.spice

* KLU solves these transients about a tenth faster with the same figures; .noise would need
* the default solver.
.options klu
* A 0.2 ns largest step gives the errors of 0.1 ns within 0.3 uV at ss_cold.
.tran 0.2n {first+(8*levels+0.5)*period}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcmsource) v(xdut.xcore.phi1e) v(phi2e) v(index)
* cpu time of each run
shell ps --no-headers -C ngspice -o cputimes -o args
.endc
.end
