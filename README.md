dubhe-sampler
=============

dubhe-sampler is a fully differential sample-and-hold for the receive ADC of a wearable ultrasound patch, built on SKY130 at 1.8 V. It holds 10-bit accuracy on a 1 Vpp differential full scale at 20 MS/s in imaging mode, and runs at 5 MS/s on a quarter of the bias current in monitoring mode, selected by one pin. Its sampling switch is the improved low constant-impedance bootstrapped switch of Long Shanli et al., "A 1.8V 10bit 100Msps Pipelined Analog to Digital Converter" (Chinese Journal of Semiconductors, 2008), section 3.1: a capacitor to the opposite clock phase replaces the transistor that pulled the bootstrap control node down, a pMOS gated by that phase holds that node at the bottom plate while tracking so that nothing but the bootstrapped devices loads the switch gate, and a third pMOS turns off the discharge path while tracking.

The circuit is complete in hand-written SPICE and is judged at four corners. The switch pair is drawn in Magic from the kit's device generators, passes DRC and LVS, and every sampler bench simulates its C-only extraction. The other blocks are simulated from their schematics with estimated wire loads. A real-number SystemVerilog model (model/) takes its parameters from block runs at each corner. The datasheet is doc/datasheet.rst.

Block diagram
-------------

```
 clk ──► clock_generator ──► phi1 phi1e phi2 phi2e and complements ──► every block, and phi1 phi2 phi2e out
 inp ──► switch_pair ──sp──► sampling_network ──xp/xn──► ota ──► outp
 inn ──► (bootstrapped) ──sn──► (Cs, flip, vcm) ◄──outp/outn── (SC CMFB) ──► outn
 ibias, monitor ──► bias_bank ──► vbn vbncas vbp vbpcas ──► ota (its replica sets vcmfb)
 vcm ──► sampling_network, ota
```

The sampler tracks while `clk` is high and holds while it is low. Each input passes through a bootstrapped switch onto the metal3 plate of a 1.5 pF MIM sampling capacitor whose other plate sits on the amplifier input. The bottom-plate switches (phi1e) open before the input switches (phi1), so they set the sampling instant. In hold (phi2) the capacitors flip onto the amplifier outputs, and the held differential output equals the sampled input with a feedback factor near 0.83. The outputs are shorted while tracking, so every hold starts from zero. The held value is valid at the falling edge of phi2e, where the next stage samples it; every bench reads it 0.2 ns before that edge, since the next stage's bottom-plate switches kick both outputs for about 50 ps at the edge itself, by an amount that its capacitors don't keep.

Results
-------

Every sampler bench simulates the C-only extraction of the drawn switch pair with the schematics of the other blocks; the switch pair's own benches simulate its extraction, and the clock and network benches their schematics. Each figure is the worst over the row's corners (tt, ss_cold, ss_hot, ff_cold) and conditions; the typical figure follows where the worst is elsewhere. The whole-sampler transient benches run at reltol 1e-4, since at the default tolerance their common modes and the supply rejection moved with the time step. Noise is an estimate from .noise in the pinned hold state plus 2kT/Cs, because ngspice has no periodic noise analysis. The common-mode rows read the outputs at the end of each recorded hold against the bench's quiet reference, the ideal 0.9 V source ahead of the 100 ohm resistor to vcm (the next stage has its own 100 ohm branch from it), and each row named settled compares the common mode at the end of a normal hold with that at the end of a hold eight times longer. doc/datasheet.rst gives every row at each corner. Every row that is not met stands in `signoff/pending` with its reason.

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 39cb504.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt: held output against the sampled input, 20 MS/s | at most 5 mV | 0.74 mV | tt | met |
| function: the same at every corner | at most 5 mV | 1.91 mV (0.74 at tt) | ss_cold | met |
| settle_20m: settling error against an eight times longer hold, 20 MS/s | at most 0.5 mV | 0.231 mV (0.028 at tt) | ss_cold | met |
| settle_5m: the same at 5 MS/s in monitoring mode | at most 0.5 mV | 0.010 mV (0.007 at tt) | ss_hot | met |
| sfdr: 0.9 Vpp at 9.6875 MHz, 64-sample record, 20 MS/s | at least 66 dBc | 82.7 dBc (89.9 at tt) | ss_cold | met |
| psrr: 50 mVpp supply tone, both inputs at vcm, worst of 8 mismatch samples | at least 50 dB | 70.2 dB | tt, sample 8 | met |
| noise: input-referred, an estimate | at most 200 uV | 144 uV (134 at tt) | ss_hot | met |
| power_20m: supply power at 20 MS/s | at most 2.5 mW | 1.33 mW | tt | met |
| power_5m: supply power at 5 MS/s | at most 0.8 mW | 0.34 mW | tt | met |
| stability_dm: hold-loop phase margin, both modes | at least 60 deg | 73.7 deg (77.1 at tt) | ss_cold, imaging | met |
| stability_cm: common-mode loop phase margin, both modes | at least 45 deg | 92.5 deg | ff_cold, monitoring | met |
| startup: ready after a 1 us supply ramp, imaging mode, every held sample within 5 mV of the sampled input, with vcm and the clock present from the start of the ramp | at most 5 us | 1.91 us (1.46 at tt) | ss_cold | met |
| model_agreement: model SFDR against the transistors', same record | at most 3 dB | 10.2 dB (7.4 at tt, 8.9 at ss_cold, 3.4 at ss_hot) | ff_cold | missed at every corner, pending |
| offset (reported): sigma over 8 mismatch samples | none | 1.82 mV | tt | reported |
| sfdr_model_1024 (stretch): the model on a 1024-sample record | at least 72 dBc | 91.3 dBc (97.1 at tt) | ss_cold | met |
| settle_20m_stretch (stretch) | at most 0.25 mV | 0.231 mV | ss_cold | met |

In monitoring mode the held output is not within 5 mV of the sampled input 5 us after the ramp at ss_cold and tt. A supply tone also moves the sampling instant, because the clock generator's delay follows vdd; with the psrr row's tone and the sfdr row's input present together, SFDR is below 66 dBc.

The project's own rows back the reviews (doc/design_review.rst). They come from the same run, but for switch_stress and switch_well_forward, whose bench now runs the whole sampler; their figures come from the run of `.ci/run` on a clean clone of commit d0b87ed:

| Rows | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| function_5m: held error at 5 MS/s, tone scaled by four | at most 5 mV | 0.49 mV at ss_cold | extracted switch | met |
| input_switch_resistance, input_switch_flatness | at most 40 ohm, 10% | 37.5 ohm, 6.4% at ss_hot | extracted switch | met |
| switch_spread, conventional_switch_spread (reported): on-resistance spread over 0.55 to 1.25 V at 1.62 and 1.98 V | none | 9.2% improved against 7.5% conventional at ss_hot, 1.62 V (5.3 and 4.5% at ff_cold, 1.98 V) | extracted switch; conventional reference on its schematic | reported |
| flip_switch_resistance, bottom_switch_resistance | at most 300 ohm | 260 and 238 ohm at ss_cold | schematic | met |
| switch_stress: two terminals of any switch device, 1.62 and 1.98 V | at most 2.0 V | 2.125 V at ff_cold, 2.110 V at ss_cold, 2.096 V at tt and 2.083 V at ss_hot, all at 1.98 V (at most 1.867 V at 1.62 V) | extracted switch, other blocks schematic | missed, pending |
| switch_well_forward: forward voltage of any switch junction, 1.62 and 1.98 V | at most 0.3 V | 0.390 V at ff_cold and 1.98 V, 0.305 V at ff_cold and 1.62 V, 0.318 V at tt and 0.304 V at ss_cold at 1.98 V | extracted switch, other blocks schematic | missed, pending |
| ota_gain_* in the hold state, seven levels, the lesser of both modes | at least 60 dB, 66 dB at 0 V | 66.7 dB at ss_hot, -0.5 V; 68.2 dB at 0 V, ff_cold | extracted switch, other blocks schematic | met |
| ota_slew, ota_slew_5m (reported): differential slope at half a full-scale step | none | 97.5 V/us imaging, 18.1 V/us monitoring, tt | extracted switch, other blocks schematic | reported |
| model_sfdr: the model's own SFDR on the 64-sample record | at least 66 dBc | 91.6 dBc at ss_cold (97.3 at tt) | model | met |
| model_blocks_sfdr: the same from the short bench model_blocks, with three hold-step levels | at least 66 dBc | 94.3 dBc at ss_hot (98.3 at tt) | model | met |
| gap_phi1e_phi1, gap_phi2e_phi2 | 0.2 to 1.5 ns | 0.286 and 0.263 ns at ff_cold | schematic | met |
| gap_phi1_phi2, gap_phi2_phi1 | 0.5 to 1.5 ns | 0.598 and 0.585 ns at ff_cold | schematic | met |
| noise and stability pinned common modes against the transient | at most 10 mV | 2.67 mV at ss_hot | extracted switch | met |
| `*_common_mode`: output common mode against the bench's reference at the end of each recorded hold | at most 2 mV | 6.46 mV at ss_hot (settling), 5.91 mV in mismatch sample 3 (supply rejection), 4.85 mV at ss_hot (spectrum); 1.83 mV at ss_hot (function) | extracted switch | missed in three rows, pending |
| `*_common_mode_settled`: the same, a normal hold against one eight times longer | at most 2 mV | 5.85 mV at ss_hot (settling); at most 1.61 mV in the other benches | extracted switch | missed in one row, pending |

The drawn switch pair has its own configuration, signoff/switch_pair.toml, at tt, ss_hot and ff_cold: zero DRC errors in KLayout's and Magic's decks, an LVS match (44 devices and 8 ports), and input_switch_resistance of at most 37.5 ohm on its extraction, in the same run.

The planted faults are patches in tests/faults/ that signoff applies to a copy of the project. The layout script that leaves out MN5's deep n-well fails LVS of the switch pair; the flip switch whose pMOS is gated by phi2 in place of phi2b fails flip_switch_resistance; and the nMOS cascode of the positive output gated by the tail's bias in place of vbncas moves model_blocks_sfdr from 94.3 dBc or more to 30.1 to 60.5 dBc, under 66 dBc at every corner.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog input | 1 Vpp differential full scale around vcm |
| outp, outn | analog output | held output, valid at the falling edge of phi2e |
| clk | input | sampling clock, 50% duty cycle, high tracks and low holds |
| monitor | input | high selects the monitoring mode (bias divided by four) |
| vcm | analog input | common-mode reference, 0.9 V from the bench |
| ibias | analog input | 10 uA reference current into the pin |
| phi1, phi2, phi2e | output | phases for the next stage, which samples during phi2 |

Blocks
------

| Block | File | Contents |
|---|---|---|
| switch_pair | circuit/switch_pair.spice, layout/switch_pair.tcl | two improved bootstrapped switches, low-Vt 36/0.15 um sampling devices, 1 pF boost capacitors; C4 hangs on a slowed copy of phi1b, MP6 lifts the control node with phi1, the bottom-plate discharge follows a delayed copy of phi1b, and two small gates on phi1b keep that copy within the rails; drawn |
| sampling_network | circuit/sampling_network.spice | 1.5 pF MIM per side, bottom-plate and flip transmission gates of low-Vt devices, output short |
| ota | circuit/ota.spice | folded cascode with a low-Vt nMOS input pair and switched-capacitor common-mode feedback on the nMOS sinks, whose reference vcmfb is a quarter-scale replica of the amplifier's half circuit; 2Cc is three to four times the sink gates it drives |
| bias_bank | circuit/bias_bank.spice | cascoded mirrors from ibias giving the four gate biases; monitor switches the mirror ratio by four |
| clock_generator | circuit/clock_generator.spice | cross-coupled NAND non-overlapping generator with delay chains, early taps and aligned complement drivers |
| sampler | circuit/sampler.spice | the top, with the estimated wiring between blocks |
| conventional_switch_reference | circuit/conventional_switch_reference.spice | the conventional bootstrapped switch of the same sizes that the datasheet compares with switch_pair; a reference circuit, not part of the IP |
| model | model/sampler_model.sv, model/sampler_bench.sv, tcl/model_bench.tcl | the real-number model of the sampler for Icarus Verilog 13, its test bench, and two command benches: `model` runs the blocks of both modes, the transistors on a coherent 64-sample record (benches/spectrum.sp, at reltol 1e-5) and the model, and gives sfdr, the record's common-mode rows and numerical floor, model_agreement, model_sfdr, sfdr_model_1024 and the amplifier's gain rows; `model_blocks` runs the imaging mode's blocks but the aperture ramps and the noise, and the model alone, without the transistor record, and gives model_blocks_sfdr, at which the planted amplifier fault is aimed |

The review of the plan and of the first circuit, and what covers each finding, are in doc/design_review.rst. The design failures met while building are in doc/failures.rst.

Layout
------

The switch pair is drawn by `layout/switch_pair.tcl`, a Magic script that `make layout` runs in batch. It takes every device size from circuit/switch_pair.spice, places the kit's generator cells for one side, and mirrors that side about the pair's axis, so the routing from each sampling device to its port is the same on both sides. The boosted pMOS devices sit in n-wells on their own boosted nodes, and MN5 sits in an isolated p-well in a deep n-well tied to vdd. The boost capacitors are the two large MIMs at the top. The ports and the inner nets that the benches probe are labelled on metal in the top cell. The GDS is written to build/gds/ and is not kept in the repository.

![switch pair layout](doc/switch_pair_layout.png)

The picture was generated by layout/picture.py (`make picture`). The pair is 54.5 by 65.8 um (3584 um2), and its extraction adds 364 fF of wiring (the sum of its coupling and ground capacitors, from a run of the model bench at tt).

Setting up and running
----------------------

The project needs ngspice 45, Magic 8.3 with the SKY130 kit under `$PDK_ROOT` (sky130A), Icarus Verilog 13 for the model, tclsh 8.6 with tcltest and tcllib, GNU make, gnuplot for the datasheet's plots, and `signoff`, the sign-off command of this machine, which judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

To draw the switch pair (build/gds/switch_pair.gds), and to simulate the sampler at the typical corner and print its held samples and SFDR:

    make layout
    make sim

`make sim` runs the function bench and the spectrum record at tt side by side, in about seven minutes, and prints their figures. It names every row that missed, says whether `signoff/pending` lists it, and fails only on a miss that the list doesn't hold, or on a run that failed without a missed row.

To run the tests:

    make test

`make test` draws the switch pair and runs `signoff run` on every configuration in `signoff/` (the sampler and the drawn switch pair), the configurations and the tcltest suite of the procedures in `tcl/` and of the model side by side, each into its own log in build/ that is printed when it ends; it then prints the CPU table and `signoff/pending`. CI runs `.ci/run`, which installs the Debian packages and then runs `make test`.

A whole sign-off run is to fit 240 CPU-minutes, 30 minutes on 8 cores. `make cputime` (tcl/cputime.tcl) prints the CPU time of each ngspice run of the last whole run from the logs in build/signoff, since every deck ends by printing its own CPU time, and `make test` prints it after sign-off; the model's Icarus runs are not in it. The table below is its output after the run of `.ci/run` on a clean clone of commit 39cb504, where every simulation ran beside seven others. The run is within the CPU budget and over the 30 minutes (signoff/pending, ci_wall_time).

| simulation | run | runs | CPU-minutes | longest run, minutes |
| --- | --- | ---: | ---: | ---: |
| sampler supply_rejection | main | 8 | 29.3 | 3.8 |
| sampler settling | main | 8 | 26.4 | 3.7 |
| sampler function | main | 8 | 23.4 | 3.1 |
| sampler model/spectrum | main | 4 | 18.9 | 4.8 |
| sampler spectrum | main | 4 | 18.6 | 4.9 |
| sampler model/hold_steps | main | 4 | 11.7 | 3.1 |
| sampler model/ota_gain | main | 4 | 8.4 | 3.0 |
| sampler model_blocks/ota_gain | main | 4 | 8.3 | 3.0 |
| sampler model/ota_gain_monitoring | main | 4 | 8.2 | 2.6 |
| sampler model_blocks/hold_steps | main | 4 | 7.9 | 2.2 |
| sampler startup | main | 4 | 7.6 | 2.2 |
| sampler model_blocks/ota_gain | fault cascode_gate_on_tail_bias | 4 | 7.1 | 2.2 |
| sampler model_blocks/hold_steps | fault cascode_gate_on_tail_bias | 4 | 6.7 | 1.8 |
| sampler stability | main | 8 | 6.2 | 1.3 |
| sampler model/aperture | main | 4 | 6.0 | 1.6 |
| sampler power | main | 2 | 3.8 | 2.2 |
| sampler model/stability_monitoring | main | 4 | 3.6 | 1.1 |
| sampler switch_stress | main | 8 | 3.2 | 0.5 |
| sampler switch_resistance | main | 8 | 2.7 | 0.4 |
| sampler model/noise_monitoring | main | 4 | 2.5 | 0.8 |
| sampler model_blocks/stability | main | 4 | 2.4 | 1.1 |
| sampler model_blocks/stability | fault cascode_gate_on_tail_bias | 4 | 2.2 | 0.9 |
| sampler model/stability | main | 4 | 2.1 | 0.9 |
| sampler model_blocks/track_capacitance | main | 4 | 2.0 | 0.5 |
| sampler model_blocks/track_capacitance | fault cascode_gate_on_tail_bias | 4 | 1.9 | 0.5 |
| sampler model/track_capacitance | main | 4 | 1.8 | 0.5 |
| sampler model/noise | main | 4 | 1.4 | 0.5 |
| sampler model/switch_resistance | main | 4 | 1.3 | 0.3 |
| sampler model_blocks/switch_resistance | main | 4 | 1.3 | 0.3 |
| sampler noise | main | 4 | 1.3 | 0.4 |
| sampler model_blocks/switch_resistance | fault cascode_gate_on_tail_bias | 4 | 1.2 | 0.3 |
| sampler model_blocks/clock_gaps | main | 4 | 1.2 | 0.3 |
| sampler model/clock_gaps | main | 4 | 1.0 | 0.3 |
| sampler model_blocks/clock_gaps | fault cascode_gate_on_tail_bias | 4 | 0.9 | 0.2 |
| sampler clock_gaps | main | 4 | 0.8 | 0.2 |
| sampler input_switch | main | 4 | 0.7 | 0.2 |
| switch_pair input_switch | main | 3 | 0.6 | 0.2 |
| sampler network_switches | main | 4 | 0.0 | 0.0 |
| sampler network_switches | fault flip_pmos_on_wrong_phase | 4 | 0.0 | 0.0 |

| total | runs | CPU-minutes |
| --- | ---: | ---: |
| main runs | 149 | 214.5 |
| fault reruns | 28 | 20.0 |
| all | 177 | 234.5 |

The datasheet's plots (doc/*.png but the layout) and its table of rows (doc/datasheet_rows.rst) are made from the records of the last whole run in build/signoff/sampler by

    make datasheet

Three runs are too long for CI. Each is a make target that writes its record into doc/ with the commit that made it, misses included:

| Target | Run | Record |
|---|---|---|
| `make crossings` | each block's shortest bench (for the amplifier, the model bench, which runs its gain block), and the function bench, at the crossings of the specification's ranges (sweeps/crossings.toml) | doc/crossings.rst |
| `make mismatch` | the spectrum record and the function bench on 16 fixed-seed mismatch samples at tt (sweeps/mismatch.toml) | doc/mismatch.rst |
| `make warmup` | the spectrum record at each corner with its warm-up of 16 periods and with 32 (`--at warmup=32`), three runs at a time; the SFDR must agree within 0.5 dB | doc/warmup.rst |

Files
-----

| Folder | Contents |
|---|---|
| circuit/ | the blocks and the top, one subcircuit a file, and the conventional reference switch |
| layout/ | the Magic script of the switch pair and the script of its picture |
| benches/ | one ngspice deck a bench; fixture.spice holds the sources and the next-stage replica that the whole-sampler decks share, and settled_start.spice the ties that start the common-mode loop from its settled charge; function.sp gives the function, settling and power rows from one transient per corner and mode, and spectrum.sp is the model bench's transistor record |
| tcl/ | measurement procedures (measure.tcl), the step that turns a bench's record into figures (post.tcl), the writer of the crossing, mismatch, warm-up and datasheet records (record.tcl), the deck assembler of command benches (deck.tcl), the model's runner (model.tcl), the model benches model and model_blocks (model_bench.tcl), the CPU-time report of a whole run (cputime.tcl), and the check that every commit the documents cite is in the repository (citations.tcl) |
| tests/ | tcltest cases of the procedures, with their inputs in tests/cases/, and the planted faults in tests/faults/; a case that fails is kept and named in tests/misses, which does not exist while none fails |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | the configurations of the crossing and mismatch runs, and records.toml, which runs the spectrum record as a bench of its own for `make sim`, `make warmup` and `make mismatch`, kept out of signoff/ so that CI does not run them |
| model/ | the real-number model, its test bench and an example parameter file for the tests |
| doc/ | the datasheet with its generated table and plots and their generator (plots.tcl, plots.gp), the design review table, the failure notes, the crossing, mismatch and warm-up records and the layout picture |
