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

Every figure below comes from the `signoff run signoff/sampler.toml` of `make test` on the circuit of commit 34557ea (2026-12-20), on the schematic: no layout is drawn or extracted yet, and the model is not built. Each figure is the worst over the row's corners (tt, ss_cold, ss_hot, ff_cold) and conditions; the typical figure follows where the worst is elsewhere. Noise is an estimate from .noise in the pinned hold state plus 2kT/Cs, because ngspice has no periodic noise analysis. Every row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt: held output against the sampled input, 20 MS/s | at most 5 mV | 0.78 mV | tt | met |
| function: the same at every corner | at most 5 mV | 3.25 mV (0.78 at tt) | ss_cold | met |
| settle_20m: settling error against an eight times longer hold, 20 MS/s | at most 0.5 mV | 5.46 mV (0.056 at tt) | ss_hot | missed, pending |
| settle_5m: the same at 5 MS/s in monitoring mode | at most 0.5 mV | 3.71 mV (0.017 at tt) | ss_cold | missed, pending |
| sfdr: 0.9 Vpp at 9.6875 MHz, 64-sample record, 20 MS/s | at least 66 dBc | 62.1 dBc (94.4 at tt) | ss_hot | missed, pending |
| psrr: 50 mVpp supply tone, worst of 8 mismatch samples | at least 50 dB | 61.8 dB | tt, sample 2 | met |
| noise: input-referred, an estimate | at most 200 uV | 162 uV (144 at tt) | ss_hot | met |
| power_20m: supply power at 20 MS/s | at most 2.5 mW | 1.28 mW | tt | met |
| power_5m: supply power at 5 MS/s | at most 0.8 mW | 0.33 mW | tt | met |
| stability_dm: hold-loop phase margin, both modes | at least 60 deg | 62.2 deg (78.6 at tt) | ss_cold, imaging | met |
| stability_cm: common-mode loop phase margin, both modes | at least 45 deg | 94.1 deg | ff_cold, monitoring | met |
| startup: ready after a 1 us supply ramp | at most 5 us | 1.91 us (1.36 at tt) | ss_cold | met |
| model_agreement: model SFDR against the transistors' | at most 3 dB | none | | not built, pending |
| offset (reported): sigma over 8 mismatch samples | none | 1.43 mV | tt | reported |
| sfdr_model_1024 (stretch): model, 1024-sample record | at least 72 dBc | none | | not built |
| settle_20m_stretch (stretch) | at most 0.25 mV | 5.46 mV | ss_hot | missed |

The project's own rows back the review of the plan (doc/design_review.rst). From the same run, on the schematic:

| Rows | Limit | Worst figure | Status |
|---|---|---|---|
| function_5m: held error at 5 MS/s, tone scaled by four | at most 5 mV | 0.73 mV at ss_cold | met |
| input_switch_resistance, input_switch_flatness | at most 40 ohm, 10% | 34.8 ohm, 5.0% at ss_hot | met |
| flip_switch_resistance, bottom_switch_resistance | at most 300 ohm | 260 and 238 ohm at ss_cold | met |
| switch_stress: two terminals of any switch device | at most 2.0 V | 1.997 V at ff_cold | met |
| switch_well_forward: forward voltage of any switch junction | at most 0.3 V | 0.398 V at ss_cold | missed, pending |
| ota_gain_low, _middle, _high, _top, both modes | at least 60, 66, 60, 60 dB | 63.6, 70.5, 66.0, 63.6 dB | met |
| gap_phi1e_phi1, gap_phi2e_phi2 | 0.2 to 1.5 ns | 0.286 and 0.263 ns at ff_cold | met |
| gap_phi1_phi2, gap_phi2_phi1 | 0.5 to 1.5 ns | 0.598 and 0.585 ns at ff_cold | met |
| noise and stability pinned common modes against the transient | at most 10 mV | 0.21 mV | met |
| output common mode at the first recorded sample, per bench | at most 2 mV | 13.8 mV at ss_hot (settling) | missed in five rows, pending |
| the same against the record's mean (the loop has settled) | at most 2 mV | 3.59 mV at ss_hot (spectrum) | missed in one row, pending |

The slow corners at 1.62 V are where the design falls short. Each hold opens with a common-mode step of about -14 mV that the common-mode loop has not removed when the hold ends, so the low output sits near 0.64 V, at the edge of the sinks' headroom, and the held value creeps up slowly; this fails settle_20m, settle_5m and sfdr there. The static common-mode error follows from the switched-capacitor feedback, which copies the error of its replica reference one to one.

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
| ota | circuit/ota.spice | folded cascode with a low-Vt nMOS input pair and switched-capacitor common-mode feedback on the nMOS sinks, whose reference vcmfb is a quarter-scale replica of the amplifier's half circuit |
| bias_bank | circuit/bias_bank.spice | cascoded mirrors from ibias giving the four gate biases; monitor switches the mirror ratio by four |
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

`make test` runs the tcltest suite of the measurement procedures in `tcl/`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. A whole run of `.ci/run` took 20 minutes on 8 cores.

Files
-----

| Folder | Contents |
|---|---|
| circuit/ | the blocks and the top, one subcircuit a file |
| benches/ | one ngspice deck a bench; fixture.spice holds the sources and the next-stage replica that the whole-sampler decks share |
| tcl/ | measurement procedures (measure.tcl) and the step that turns a bench's record into figures (post.tcl) |
| tests/ | tcltest cases of the measurement procedures, with their inputs in tests/cases/; a case that fails is kept and named in tests/misses, which does not exist while none fails |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the failure notes |
