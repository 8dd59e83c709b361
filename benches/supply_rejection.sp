rejection of a supply tone at the held output
.param monitor=0
.param period=50n
.param tone={3/(64*period)}
.param warmup=40
.param records=64

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

* 50 mVpp on the supply, 3 cycles in the record
vsupply vdd 0 sin({vdd} 0.025 {tone})
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
vinp inpsource 0 0.9
vinn innsource 0 0.9

.tran 0.1n {(warmup+records+1)*period+5n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcm) v(xdut.xcore.phi1e) v(phi2e)
.endc
.end
