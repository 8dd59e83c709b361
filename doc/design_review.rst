Design review
=============

The plan was reviewed by reading and hand calculation before design work. A second reading of the plan and the specification added case S1. The first whole circuit was then reviewed device by device, with short runs at the typical and crossing corners, which added cases C1 to C6. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. The figures of the runs are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An nMOS flip switch gated at 1.62 V is in weak inversion with a 1.15 V output at ss_cold, and puts a pole below the hold loop's crossover.
     - serious
     - Flip and bottom-plate switches are transmission gates of low-Vt devices, sized for at most 300 ohm at both slow corners.
     - Rows flip_switch_resistance, bottom_switch_resistance (bench network_switches), input_switch_resistance and input_switch_flatness (bench input_switch), at every corner; settle_20m with full-scale samples of both signs.
   * - R2
     - With the clock held low the amplifier inputs and the common-mode control node touch only capacitors, so .op has no hold state and .noise and the loop gains would be wrong.
     - serious
     - The noise and stability benches run a settled transient, then pin each floating capacitor with a DC source behind 1 GH set from the transient.
     - Rows noise_input_common_mode, noise_output_common_mode, stability_input_common_mode and stability_output_common_mode hold the pinned common modes within 10 mV of the transient.
   * - R3
     - The first operating point leaves the common-mode feedback capacitors far from their settled charge, and a few warm-up periods leave tens of millivolts.
     - serious
     - Every transient bench warms up for 40 periods before its record.
     - Rows function_common_mode, settling_common_mode, spectrum_common_mode, supply_rejection_common_mode and power_common_mode hold the output common mode at the first recorded sample within 2 mV of vcm, and the rows ending in _settled hold it within 2 mV of the record's mean, which shows whether the loop has settled. The loop has settled in every bench but the spectrum bench at ss_hot; the common mode against vcm misses in five rows and is listed in signoff/pending. The spectrum run with its warm-up doubled (`make warmup`, doc/warmup.rst) gives the same SFDR within 0.5 dB at tt and ss_cold and misses at ss_hot and ff_cold, where the bench's tolerance moves the third harmonic by more than that; it is listed too.
   * - R4
     - The boosted gate reaches about 2.9 V at ff_cold, so a thin-oxide device tied to it and gated by a grounded phase, or a boosted pMOS with its well on vdd, is overstressed or clamps the boost.
     - serious
     - Every boosted pMOS has its well on its own boosted node. The top plate is charged through a pMOS gated by the switch gate, not through an nMOS with a doubled gate. MP3 lifts the middle of the discharge stack to vdd while tracking, and MN5 sits in its own p-well on that node, so its drain junction never sees the boosted gate against vss.
     - Rows switch_stress and switch_well_forward (bench switch_stress) at every corner.
   * - R5
     - A model with one gain figure per corner has no static nonlinearity and cannot agree with the transistors' SFDR.
     - serious
     - The model takes the amplifier's static transfer at seven levels, the switch resistance at fifteen inputs, the aperture at seven levels and the hold's error after a step from the previous sample, and runs without noise on the agreement record.
     - Rows model_agreement (the model bench), model_sfdr and sfdr_model_1024; the planted fault tests/faults/cascode_gate_on_tail_bias.patch flattens the gain at one end and fails model_sfdr. model_agreement misses and stands in signoff/pending with three recorded attempts (doc/failures.rst).
   * - R6
     - With the output at 1.125 V and a 1.62 V supply two pMOS share 0.495 V, so the gain falls near 45 dB at the top of the swing.
     - serious
     - The pMOS source and cascode run at low overdrive, with long channels.
     - Rows ota_gain_low, ota_gain_middle, ota_gain_high and ota_gain_top (bench ota_gain) at every corner, in both modes.
   * - R7
     - Inverter delays at ss_hot stretch a 1 ns gap to about 1.8 ns.
     - minor
     - Gaps near 0.75 ns at typical, held between 0.5 and 1.5 ns.
     - Rows gap_phi1e_phi1, gap_phi1_phi2, gap_phi2e_phi2 and gap_phi2_phi1 (bench clock_gaps) at every corner.
   * - R8
     - The next stage still holds the previous sample when phi2 rises, so the hold step is up to 0.38 V per side.
     - minor
     - The settling budget uses the larger step; the benches load the output with a next-stage replica that keeps its charge.
     - The settling bench prints step_90_ns, the time from phi2 rising to 90% of the last recorded step, with alternating full-scale samples.
   * - R9
     - A 16/0.15 um input switch gives about 60 ohm at ss_hot, and the hold load at ss with high capacitors is about 1.65 pF.
     - minor
     - The input switch is about 24/0.15 um, with its boost capacitor scaled to keep the boost above 0.9 VDD.
     - Rows input_switch_resistance and input_switch_flatness, and the settling rows.
   * - S1
     - No bench compared the held value with the input in monitoring mode, so a gain loss at quarter current would read as zero settling error.
     - serious
     - The function bench runs at 5 MS/s with the tone scaled by four when monitor is high, and the amplifier gain rows run in both modes.
     - Row function_5m at every corner; rows ota_gain_* at monitor 0 and 1.
   * - C1
     - At ss, 0 C and 1.98 V the switch put 2.176 V across MP4 and forward-biased a junction by 0.308 V, because C4 kicked p above the top plate at turn-off while g was still high. The locked corners run 1.98 V only at ff_cold.
     - serious
     - C4 hangs on kick, a copy of phi1b that falls at once and rises over a few ns. MP6 lifts p to vdd as soon as phi1 falls, so MP2 leaves the top plate before g discharges. MN8 follows late, a copy of phi1b about 0.1 ns behind, so g falls ahead of the bottom plate. Small MIMs hold kick and late against the Miller kick of phi1, and two small MOS gates on phi1b give late back the charge that the edges of phi1 put on it, so late stays within the rails. The attempts are in doc/failures.rst.
     - Rows switch_stress and switch_well_forward (bench switch_stress, over all seventeen devices of each side) at 1.62 and 1.98 V at every corner, on the extracted switch; the crossing runs.
   * - C2
     - The common-mode sensing capacitors (2Cc, 0.21 pF) were smaller than the sink gates on cmc (0.27 pF), so a change between track and hold in the sinks' gate voltage was frozen into the output common mode for the whole hold, and the low output sat near 0.64 V at 1.62 V.
     - serious
     - 2Cc is 1.04 pF, three to four times the sink gates on cmc. The nMOS cascodes run at a 0.11 V saturation voltage and the bias bank's triode devices give the sinks, the cascodes and the pMOS sources 0.1 V of margin at the ends of the swing at ss_hot. vbpcas is decoupled and stiffened against the kick of slewing. The benches' next stage had an nMOS alone on each bottom plate, which held one output 5 mV off through the hold; it now has transmission gates. What remains is a hold-start common-mode step of up to 6.85 mV from slewing with the tail above each pMOS source, listed in signoff/pending; the differential rows are met.
     - Rows settle_20m, settle_5m, sfdr and the output common-mode rows at every corner; the mismatch run.
   * - C3
     - The amplifier gain bench pinned the output common mode with an ideal source and read mirrored levels, so its top row repeated its bottom row and it never saw the real hold state. No bench printed a slew rate.
     - serious
     - The ota_gain bench now takes the gain in the real hold state, with the amplifier's own switched-capacitor loop, at seven levels from -0.5 to +0.5 V differential in both modes, and prints the static transfer and a slew rate.
     - Rows ota_gain_* at every corner in both modes, with ota_gain_output_common_mode and ota_gain_pin_check guarding the bench's operating point (its pin is bounded, so it holds at 1.98 V); ota_slew is reported. The model bench takes its static transfer and slew rate from this bench at each corner, in both modes, and model_agreement compares the model with the transistors; it misses and stands in signoff/pending.
   * - C4
     - C5 was smaller than the kit's MIM minimum, so the drawn capacitor would differ, and MN5's isolated p-well junction was missing from the schematic.
     - moderate
     - C5 is 2 x 2 um. LVS refuses an ideal capacitor in a drawn block's schematic, so the junction is carried by the extraction (6.2 fF from d to vdd per side), which every sampler bench now simulates.
     - LVS of the drawn switch pair (signoff/switch_pair.toml).
   * - C5
     - `make sim` ended in a make error at the typical corner when two common-mode rows missed, which read as a failure.
     - minor
     - The target prints the held samples and SFDR, ends clean when the rows are met, and names the missed rows otherwise.
     - `make sim` on a fresh clone.
   * - C6
     - The hold loop had 2.2 degrees of margin at ss_cold in imaging mode, and a change for C2 could take it away.
     - minor
     - The stability bench was run after each change to the amplifier.
     - Row stability_dm at every corner in both modes.
