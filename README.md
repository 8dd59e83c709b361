dubhe-sampler
=============

dubhe-sampler is a fully differential sample-and-hold for the receive ADC of a wearable ultrasound patch, built on SKY130 at 1.8 V. It holds 10-bit accuracy on a 1 Vpp differential full scale at 20 MS/s in imaging mode, and runs at 5 MS/s on a quarter of the bias current in monitoring mode, selected by one pin. Its sampling switch is the improved low constant-impedance bootstrapped switch of Long Shanli et al., "A 1.8V 10bit 100Msps Pipelined Analog to Digital Converter" (Chinese Journal of Semiconductors, 2008), section 3.1: a capacitor to the opposite clock phase replaces the transistor that pulled the bootstrap control node down, a pMOS gated by that phase holds that node at the bottom plate while tracking so that nothing but the bootstrapped devices loads the switch gate, and a third pMOS turns off the discharge path while tracking.

The first circuit is complete in hand-written SPICE and is judged at four corners. It is not drawn yet, and the model is not built yet.

Block diagram
-------------

```
 clk ──► clock_generator ──► phi1 phi1e phi2 phi2e and complements ──► every block, and phi1 phi2 phi2e out
 inp ──► switch_pair ──sp──► sampling_network ──xp/xn──► ota ──► outp
 inn ──► (bootstrapped) ──sn──► (Cs, flip, vcm) ◄──outp/outn── (SC CMFB) ──► outn
 ibias, monitor ──► bias_bank ──► vbn vbncas vbp vbpcas ──► ota (its replica sets vcmfb)
 vcm ──► sampling_network, ota
```

The sampler tracks while `clk` is high and holds while it is low. Each input passes through a bootstrapped switch onto the metal3 plate of a 1.5 pF MIM sampling capacitor whose other plate sits on the amplifier input. The bottom-plate switches (phi1e) open before the input switches (phi1), so they set the sampling instant. In hold (phi2) the capacitors flip onto the amplifier outputs, and the held differential output equals the sampled input with a feedback factor near 0.83. The outputs are shorted while tracking, so every hold starts from zero. The held value is read at the falling edge of phi2e, where the next stage samples it.

Results
-------

RESULTS_TABLE

Ports
-----

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog input | 1 Vpp differential full scale around vcm |
| outp, outn | analog output | held output, valid at the falling edge of phi2e |
| clk | input | sampling clock, high tracks and low holds |
| monitor | input | high selects the monitoring mode (bias divided by four) |
| vcm | analog input | common-mode reference, 0.9 V from the bench |
| ibias | analog input | 10 uA reference current into the pin |
| phi1, phi2, phi2e | output | phases for the next stage, which samples during phi2 |

Blocks
------

| Block | File | Contents |
|---|---|---|
| switch_pair | circuit/switch_pair.spice | two improved bootstrapped switches, low-Vt 36/0.15 um sampling devices, 1 pF boost capacitors |
| sampling_network | circuit/sampling_network.spice | 1.5 pF MIM per side, bottom-plate and flip transmission gates of low-Vt devices, output short |
| ota | circuit/ota.spice | folded cascode with a low-Vt nMOS input pair and switched-capacitor common-mode feedback on the nMOS sinks |
| bias_bank | circuit/bias_bank.spice | cascoded mirrors from ibias giving the four gate biases and the CMFB reference; monitor switches the mirror ratio by four |
| clock_generator | circuit/clock_generator.spice | cross-coupled NAND non-overlapping generator with delay chains, early taps and aligned complement drivers |
| sampler | circuit/sampler.spice | the top, with estimated wire loads |

The review of the plan and what covers each finding are in doc/design_review.rst, and the design failures met while building are in doc/failures.rst.

Setting up and running
----------------------

The project needs ngspice 45, tclsh 8.6 with tcltest, GNU make, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command of this machine, which judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

To simulate the sampler at the typical corner and print its held samples and SFDR:

    make sim

To run the tests, which is what CI runs (`.ci/run` installs the Debian packages first):

    make test

`make test` runs the tcltest suite of the measurement procedures in `tcl/`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. A whole run takes about RUN_MINUTES minutes on 8 cores.

Files
-----

| Folder | Contents |
|---|---|
| circuit/ | the blocks and the top, one subcircuit a file |
| benches/ | one ngspice deck a bench; fixture.spice holds the sources and the next-stage replica that the whole-sampler decks share |
| tcl/ | measurement procedures (measure.tcl) and the step that turns a bench's record into figures (post.tcl) |
| tests/ | tcltest cases of the measurement procedures, with their inputs in tests/cases/; tests/misses lists any case that fails and is kept |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the failure notes |
