spectrum of a coherent 64-sample record near Nyquist
.param monitor=0
.param period=50n
.param tone={31/(64*period)}
.param warmup=40
.param records=64
* At the default tolerance the record's floor at ss_cold lay at -75 to -85 dBc, in spurs that
* moved with the order of the elements; 1e-4 puts it near -97 dBc.
.options reltol=1e-4

.include fixture.spice
xdut inp inn outp outn clk monitor vcm ibias phi1 phi2 phi2e vdd 0 sampler

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vclock clocksource 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
vinp inpsource 0 sin(0.9 0.225 {tone})
vinn innsource 0 sin(0.9 -0.225 {tone})

.tran 0.1n {(warmup+records+1)*period+5n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata held.txt v(inpsource) v(innsource) v(outp) v(outn) v(vcm) v(xdut.xcore.phi1e) v(phi2e)
.endc
.end
