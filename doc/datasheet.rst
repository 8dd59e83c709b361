dubhe-sampler datasheet
=======================

dubhe-sampler is a fully differential sample-and-hold on SKY130 at 1.8 V, for the receive ADC of a wearable ultrasound patch. It holds 10-bit accuracy on a 1 Vpp differential full scale at 20 MS/s in imaging mode, and runs at 5 MS/s on a quarter of the amplifier's bias in monitoring mode, selected by the monitor pin.

Design
------

The sampler tracks while clk is high and holds while it is low. Each input passes through a bootstrapped switch onto a 1.5 pF MIM sampling capacitor whose other plate sits on the amplifier input. The bottom-plate switches, on the early phase phi1e, open before the input switches, so they set the sampling instant. In hold the capacitors flip onto the amplifier outputs (flip-around), so the held differential output equals the sampled input with a feedback factor near 0.83 and no capacitor ratio in the gain. The outputs are shorted while tracking, so every hold starts from zero. The amplifier is a folded cascode with a low-Vt nMOS input pair and switched-capacitor common-mode feedback on its nMOS sinks, whose reference is a quarter-scale replica of its half circuit. A non-overlapping clock generator makes the two phases, their early phases and their complements; a bias bank makes the four gate biases from a 10 uA reference and divides them by four in monitoring mode.

The input switch is the improved low constant-impedance bootstrapped switch of Long Shanli, Shi Longxing, Wu Jianhui and Wang Pei, "A 1.8V 10bit 100Msps Pipelined Analog to Digital Converter" (Chinese Journal of Semiconductors, 2008), section 3.1. A 1 pF capacitor, charged to the supply while the switch is off, is put between the input and the gate of a low-Vt 36/0.15 um sampling device while tracking, so the gate follows the input at about one supply above it. In place of the conventional switch's transistor that pulls the control node of the gate's pass device down, a capacitor from that node to a copy of the opposite phase kicks it down; a pMOS gated by that phase holds the node at the capacitor's bottom plate while tracking, so that nothing but the bootstrapped devices loads the gate; and the discharge path of the gate sits in its own p-well, switched off while tracking. The drawn switch adds what the runs at 1.98 V asked for: a pMOS that lifts the control node as soon as phi1 falls, a bottom-plate discharge on a copy of phi1b that lags by about 0.1 ns, and small gates that give back to that copy the charge the edges of phi1 put on it. Inside the sampler at 1.98 V the kick node falls below vss when phi1 rises, and switch_stress and switch_well_forward are missed (signoff/pending).

The reference for the improved switch is a conventional bootstrapped switch of the same sizes, circuit/conventional_switch_reference.spice, which is not part of the IP. It keeps the improved switch's devices wherever one has the same job, and the fixes that its own runs at 1.98 V needed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog input
     - 1 Vpp differential full scale around vcm
   * - outp, outn
     - analog output
     - held output, valid at the falling edge of phi2e
   * - clk
     - input
     - sampling clock at 20 or 5 MHz, 50% duty cycle; high tracks and low holds
   * - monitor
     - input
     - high selects the monitoring mode. The held output is not valid for the first samples after the pin changes; after a return to imaging mode the first samples are wrong.
   * - vcm
     - analog input
     - common-mode reference, 0.9 V
   * - ibias
     - analog input
     - 10 uA reference current into the pin
   * - phi1, phi2, phi2e
     - output
     - phases for the next stage, which samples during phi2 and holds from phi2e falling

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 85 C
   * - sample rate
     - 20 MS/s in imaging mode, 5 MS/s in monitoring mode
   * - input
     - 1 Vpp differential around vcm, from a 50 ohm source per side in the benches
   * - load
     - the next stage's 1 pF per side, sampled on phi2 with bottom plates on phi2e (benches/fixture.spice)
   * - clock
     - clk has a 50% duty cycle, as in every bench; a shorter low phase shortens the hold, and with clk low for 45% of the period settle_20m is not met at ss_cold.

The corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss_cold (1.62 V, 0 C, high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, 0 C, low); the switch rows also run each corner at 1.62 and 1.98 V. The crossings of these ranges are run outside CI and recorded in doc/crossings.rst.

Results
-------

The figures and plots of this datasheet come from the sign-off run of `.ci/run` on a clean clone of commit 39cb504.

.. include:: datasheet_rows.rst

The startup row is in imaging mode, every held sample within 5 mV of the sampled input, with vcm and the clock present from the start of the ramp. In monitoring mode the held output is not within 5 mV of the sampled input 5 us after the ramp at ss_cold and tt. The psrr row has both inputs at vcm. A supply tone also moves the sampling instant, because the clock generator's delay follows vdd; with the psrr row's tone and the sfdr row's input present together, SFDR is below 66 dBc. The table's switch_stress and switch_well_forward figures come from that run's stress bench, which drove the switch pair alone with ideal clocks and a capacitive load; inside the sampler both rows are missed (Design, above).

The source column says what was simulated: the C-only extraction of the drawn switch pair alone, that extraction with the schematics of the other blocks, or schematics alone. The rows of the model benches (model_agreement, model_sfdr and sfdr_model_1024 from the bench model, model_blocks_sfdr from the bench model_blocks) come from the real-number model, with its parameters from block runs of the transistors, the extracted switch included, at the same corner. Noise is an estimate from .noise in the pinned hold state plus 2kT/Cs, because ngspice has no periodic noise analysis. The common-mode rows read the outputs at the end of each recorded hold against the bench's quiet reference, the ideal 0.9 V source ahead of the 100 ohm resistor to vcm (the next stage has its own 100 ohm branch from it), and each row named settled compares the common mode at the end of a normal hold with that at the end of a hold eight times longer. Rows that are not met stand in signoff/pending with their reasons.

As the runs measure it, the improved switch gains almost nothing in on-resistance over the conventional reference. Over inputs of 0.55 to 1.25 V the improved switch on its extraction spreads by 5.3 to 9.2% and the conventional one on its schematic by 4.5 to 7.5%, and the improved switch is 0.1 to 1.1 ohm higher (26.1 to 28.4 against 25.7 to 27.5 ohm at tt, 1.62 V). With both on their schematics, in single-bench runs, the improved switch is about 1% lower with the same spread. The comparison is not like for like, because only the improved switch is drawn, and its extraction adds the wiring of its gate and boost nodes. The spread that both keep is mostly the sampling device's body effect, which bootstrapping does not remove.

Curves
------

Each plot below was generated by `make datasheet` (doc/plots.tcl and doc/plots.gp) from the records of the same run, and says so in its title.

.. image:: held_vs_input.png

The held differential output against the sampled input at tt, 20 MS/s, from the function bench, and the held output less the input on the right-hand axis.

.. image:: spectrum_tt.png

.. image:: spectrum_worst.png

The spectrum of the spectrum bench's 64-sample record at tt and at the corner of lowest SFDR. The bench runs at reltol 1e-4 with a 0.2 ns largest step, where the third harmonic is the largest spur at tt, ss_cold and ff_cold. At ss_hot the largest spurs, near -99 dBc, are the record's numerical floor; near -95 dBc a spur still moves by about 1 dB with the record's start and by several dB with the time step, and reltol 1e-5 reads up to 3 dB lower there (doc/warmup.rst and doc/failures.rst).

.. image:: settling.png

The settling error through the last hold of the settling bench at tt, against the value that an eight times longer hold settles to.

.. image:: switch_resistance.png

The input switch's on-resistance against the input at 1.62 and 1.98 V, the improved switch from its extraction and the conventional reference from its schematic. Rows switch_spread and conventional_switch_spread give the spread of each over 0.55 to 1.25 V at every corner.

.. image:: power.png

Supply power in both modes at tt.

Model
-----

model/sampler_model.sv is a real-number SystemVerilog model of the sampler for Icarus Verilog 13, with the transistor top's ports (real values on the analog ones). While tracking, each side charges its sampling capacitance through the switch resistance at the present input, interpolated from a table over 0.55 to 1.25 V. The sample is taken at phi1e falling plus the aperture delay of zero input, and moved along the input's slope to the aperture at its own level, a least-squares cubic through a table of levels. In hold the final value is a least-squares cubic through the amplifier's held output at seven differential levels from -0.5 to +0.5 V, reached by slewing from the hold-start value and then settling with a time constant of 1/(2 pi f_u beta) over the hold time. The load keeps the previous sample, and the hold's error after the step from it, at the hold's own length, is added from a table over the step. Each hold-side parameter has a value for each mode, chosen by the monitor pin, and a seeded Gaussian noise term can be added to each held sample. model/sampler_bench.sv drives it with a coherent sine and writes the held samples.

Two command benches of tcl/model_bench.tcl run the model at the corner being judged. The bench model takes the block runs of both modes and compares the model with the transistors on the spectrum bench's record, and the bench model_blocks runs the imaging mode's block decks but the aperture ramps and the noise, and the model alone, without the transistor record, with the sample taken at the clock delay. Each runs its block decks in their own folders through signoff's header and the cells' netlists (the extracted switch pair included) and signoff's compatibility mode, longest first and at most three at once. The hold-state blocks start from the settled common-mode charge and warm up for 6 to 10 periods:

.. list-table::
   :header-rows: 1

   * - Block deck
     - Parameters
     - Benches
   * - benches/spectrum.sp
     - the transistors on the spectrum bench's 64-sample record
     - model
   * - benches/hold_steps.sp
     - the held error after steps of 0.1 to 0.9 V of both signs from the previous sample, against the same level held still, imaging mode; from its periods of alternating sign, the clock delay and the hold-start value
     - model at steps of 0.1, 0.3, 0.5, 0.7 and 0.9 V, model_blocks at 0.1, 0.5 and 0.9 V
   * - benches/aperture.sp
     - the sampling instant at seven levels from -0.45 to +0.45 V, from ramps of both signs at the tone's largest slope through the edge that the hold-step record gave
     - model
   * - benches/ota_gain.sp
     - held output at seven levels in the real hold state, slew rate, gain; the gain rows ota_gain_* read the bench model's runs
     - model in both modes, model_blocks in imaging mode
   * - benches/stability.sp
     - crossover and low-frequency loop gain, so bandwidth and feedback factor
     - model in both modes, model_blocks in imaging mode
   * - benches/noise.sp
     - input-referred noise
     - model in both modes; model_blocks, whose record runs without noise, has none
   * - benches/switch_resistance.sp
     - switch resistance at fifteen inputs from 0.55 to 1.25 V, with the benches' 50 ohm source added
     - model, model_blocks
   * - benches/track_capacitance.sp
     - the capacitance that the input charges in track
     - model, model_blocks
   * - benches/clock_gaps.sp
     - the early and non-overlap gaps
     - model, model_blocks

Each bench writes the parameters into its run folder and runs the model on the spectrum bench's 64-sample record with noise off. Their figures are these:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Row
   * - model
     - sfdr_model_dbc, the model on the 64-sample record
     - model_sfdr
   * - model_blocks
     - sfdr_model_dbc, the model without the aperture ramps on the 64-sample record
     - model_blocks_sfdr, which the planted amplifier fault must fail
   * - model
     - gain_*_db, op_cm_out_delta_mv, pin_check_db, the worse of the two modes, and imaging_slew_vus and monitoring_slew_vus, from the gain block
     - ota_gain_*, ota_slew, ota_slew_5m
   * - model
     - sfdr_gap_db, the model's SFDR (sfdr_model_dbc) against the transistors' (sfdr_transistor_dbc) on the same record
     - model_agreement
   * - model
     - sfdr_1024_dbc, the model on a coherent 1024-sample record
     - sfdr_model_1024
   * - model
     - sfdr_monitoring_dbc, the model on a 64-sample record in monitoring mode
     - none

The clock delay and the hold start serve both modes, since the clock generator and the flip's charge sharing do not depend on the mode. The hold-step table is measured in imaging mode alone, so the model has no step error in monitoring mode.

The model's procedures are tested in tests/model.test: ideal parameters give the input back within its own arithmetic, a known cubic term its known harmonics, a known quadratic aperture its known third harmonic, a step table its known errors, a short hold its known settling error, tables in either order the same record, and a missing or garbled parameter file a clear message. tests/model_bench.test tests the bench's own measurements on made-up records.

Layout
------

.. image:: switch_pair_layout.png

The switch pair, drawn by layout/switch_pair.tcl from the kit's device generators and pictured by layout/picture.py. The two sides are mirrored about the pair's axis, the boosted pMOS devices sit in n-wells on their own boosted nodes, and MN5 sits in an isolated p-well in a deep n-well. The rest of the sampler is not drawn yet.
