* The common-mode loop starts from its settled charge: for the first nanosecond of the transient,
* ties hold the amplifier's control node at its replica reference and the outputs at the bench's
* reference, which puts the refresh's final voltage on the sensing capacitors, and then open.
* Operating points take the source's dc value, so the ties are open in every one of them.
vinitialize initialize 0 dc 0 pwl(0 1 1n 1 1.1n 0)
sinitialcontrol xdut.xcore.xota.cmc xdut.xcore.xota.vcmfb initialize 0 initial
sinitialp outp vcmsource initialize 0 initial
sinitialn outn vcmsource initialize 0 initial
.model initial sw vt=0.5 vh=0.1 ron=1 roff=1e15
