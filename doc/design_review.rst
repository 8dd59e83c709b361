Design review
=============

The plan was reviewed by reading and hand calculation before design work. A second reading of the plan and the specification added case S1. The first whole circuit was then reviewed device by device, with short runs at the typical and crossing corners, which added cases C1 to C6. The drawn switch, the model and the datasheet were reviewed in the same way, with probe runs and a timing of every simulation of one sign-off run, which added cases D1 to D7, and the plan's revision for D1 to D5 was reviewed again, which added cases E1 to E5; E1, on the run budget of a tighter agreement record and a drawn amplifier, belongs to the model's next revision and is not in the table yet. The run that met every differential row within 30 minutes was then read with probe runs on a copy (the switch's stress inside the whole sampler, the start-up bench at ss_hot, the spectrum record at three tolerances read at several instants, the model's phases, and a fresh clone's `make layout` and `make sim`), which added cases F1 to F8. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. The figures of the runs are in the README's results table.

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
     - For the first nanosecond of each transient bench, ties hold the amplifier's control node at its replica reference and the outputs at the bench's reference, so the sensing capacitors start from the refresh's final voltage (benches/settled_start.spice). The whole-sampler benches then warm up for 16 periods before their record, and the hold-state benches for 6. The loop's own convergence from an arbitrary charge is the startup_common_mode row's (F2).
     - Rows function_common_mode, settling_common_mode, spectrum_common_mode, supply_rejection_common_mode and power_common_mode hold the output common mode at the end of every recorded hold within 2 mV of the bench's reference, and the rows ending in _settled compare it with the end of a hold eight times longer; those that miss stand in signoff/pending. Row startup reads only the held differential output after a supply ramp; row startup_common_mode holds the common mode's convergence from the same ramp. `make warmup` (doc/warmup.rst) compares the spectrum bench's SFDR with its warm-up doubled: at 16 and 32 periods it agrees within 0.5 dB at tt, ss_cold and ss_hot and misses by 0.71 dB at ff_cold, where reltol 1e-4 does not fix the third harmonic near -94 dBc to that; the miss is listed in signoff/pending.
   * - R4
     - The boosted gate reaches about 2.9 V at ff_cold, so a thin-oxide device tied to it and gated by a grounded phase, or a boosted pMOS with its well on vdd, is overstressed or clamps the boost.
     - serious
     - Every boosted pMOS has its well on its own boosted node. The top plate is charged through a pMOS gated by the switch gate, not through an nMOS with a doubled gate. MP3 lifts the middle of the discharge stack to vdd while tracking, and MN5 sits in its own p-well on that node, so its drain junction never sees the boosted gate against vss.
     - Rows switch_stress and switch_well_forward (bench switch_stress) at every corner.
   * - R5
     - A model with one gain figure per corner has no static nonlinearity and cannot agree with the transistors' SFDR.
     - serious
     - The model takes the amplifier's static transfer at seven levels, the switch resistance at fifteen inputs, the aperture at seven levels and the hold's error after a step from the previous sample, and runs without noise on the agreement record.
     - Rows model_agreement (the model bench), model_sfdr and sfdr_model_1024; the planted fault tests/faults/cascode_gate_on_tail_bias.patch bends the gain at one end and fails model_blocks_sfdr, the same model from the short bench model_blocks. model_agreement misses and stands in signoff/pending with three recorded attempts (doc/failures.rst).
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
     - The gain block, benches/ota_gain.sp, takes the gain in the real hold state, with the amplifier's own switched-capacitor loop, at seven levels from -0.5 to +0.5 V differential in both modes, and prints the static transfer and a slew rate. The model bench runs it at each corner in both modes.
     - Rows ota_gain_* at every corner, the lesser of both modes, with ota_gain_output_common_mode and ota_gain_pin_check guarding the block's operating point (its pin is bounded, so it holds at 1.98 V); ota_slew and ota_slew_5m are reported. The model takes its static transfer and slew rate from the same runs, and model_agreement compares the model with the transistors; it misses and stands in signoff/pending.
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
   * - D1
     - The common-mode rows read the outputs against the sampler's vcm pin at the instant the next stage's bottom-plate switches opened and dumped their charge into that pin, so each figure was a kick on vcm (function_common_mode at ss_cold: vcm 3.14 mV off while the outputs sat 0.44 mV from the reference) that moved with the time steps.
     - serious
     - The benches' next stage has its own 100 ohm branch from the reference (benches/fixture.spice). Every common-mode row reads the outputs against the bench's quiet reference, 0.2 ns before each hold edge, where the next stage's switches have not begun to open.
     - Every common-mode row at every corner in both modes.
   * - D2
     - Every hold at ss_hot ends with a common-mode error of 7 to 8 mV that decays only over 150 ns, because the tail (312 uA) is above each pMOS source (265 uA), so a cascode branch cuts off while slewing.
     - serious
     - Not fixed yet. Three output stages with the pMOS sources at 1.25 times the tail and the added current in fixed sinks were tried and not kept (doc/failures.rst, Sources above the tail); the third cured the slewing and met the settling common-mode rows at ss_hot and ss_cold, but moved the function and spectrum benches' common mode at ss_hot the wrong way, since there it is an offset of the common-mode reference and a curvature of the output stage at the ends of the swing. With the boosted bottom-plate switch of D3 as well, and the spectrum bench's warm-up at 40 periods, single-bench runs met every imaging-mode common-mode row but supply rejection's at the four corners (doc/failures.rst, Bottom-plate switches boosted, first cut); the rest of its runs and the run budget are still to be shown.
     - The settling common-mode rows at every corner in both modes, which stand in signoff/pending with the run's figures.
   * - D3
     - At ss_cold the bottom-plate transmission gate is barely on at 0.9 V, and the track current through it while it opens moves the sampling instant with the square of the slope (a third harmonic near -90 dBc).
     - serious
     - Not fixed yet. A boosted bottom-plate switch (doc/failures.rst, Bottom-plate switches boosted, first cut) and ramps through level 0 at several slopes in the aperture block (Slope term of the sampling instant at reltol 1e-4) are on branches; the ramps need reltol 1e-5 to resolve the term, and the switch about 8% more CPU time in every whole-sampler run.
     - sfdr at every corner; model_agreement at ss_cold, which stands in signoff/pending.
   * - D4
     - At reltol 1e-4 the spectrum record's numerical floor lies near -98 dBc, so a spur near -90 dBc moves by several dB with it and the record can't resolve a 3 dB agreement.
     - serious
     - Not fixed in this revision. The agreement record's tolerance is to be set from its shown floor, after the circuit changes of D2 and D3.
     - model_agreement at every corner, which stands in signoff/pending.
   * - D5
     - One CI run cost about 614 CPU-minutes and took 6726 s against a 7200 s limit. The gain bench ran ten periods a level inside and outside the model bench, the model bench ran whole-sampler records that it partly read, the settling bench simulated its warm-up twice, and the amplifier fault reran the whole model bench at four corners.
     - serious
     - The model bench takes its parameters from short block runs: the hold-state benches start from the settled common-mode charge and run 6 periods before their levels, the gain bench holds each level three periods at a largest step of a hundredth of a period, the stability bench steps its two levels in one transient, the hold-step block holds eight periods a level, and the stability and noise benches run at a 0.4 ns largest step. The amplifier fault is aimed at model_blocks_sfdr on model_blocks, which runs the imaging mode's blocks but the aperture ramps and the noise, and the model, without the transistor record. The amplifier's gain rows read the model bench's gain block, so the gain block is not run twice. The settling bench runs its warm-up once for both holds, the whole-sampler benches warm up from the settled charge, for 40 periods in the function and settling benches (32 in monitoring mode), where 16 left the loop's start in the common mode at ss_hot, and for 16 in the others, the transient benches use KLU, and the function, settling, power, supply-rejection and spectrum benches run at reltol 1e-4 with the largest step at which their figures hold (0.4 ns in the function and power benches, 0.8 ns there in monitoring mode, 0.2 ns in the settling and spectrum benches, 0.4 ns in the settling bench's monitoring mode, 1 ns for supply rejection), since at the default tolerance their figures moved with the step. The switch-stress, switch-resistance, clock-gap and start-up benches simulate only the span their figures read (doc/failures.rst). The tcltest suite and the switch pair's configuration run beside the sampler's. The whole run fits its 240 CPU-minutes; it took 1787 s on 8 cores at 67abf22 and 1904 s at 39cb504, where the same decks ran slower (doc/failures.rst, Sign-off run over its budget), and ci_wall_time stands in signoff/pending.
     - The CPU table of the CI run (`make cputime`, in the README's running section) and the run's wall time.
   * - D6
     - The pending reasons of the common-mode rows did not match the runs, and the rows named settled compared the first recorded sample with the record's mean, so they measured the warm-up.
     - moderate
     - Each settled row compares the common mode at the end of a normal hold with that at the end of a hold eight times longer: the settling bench pairs each sample with its own long hold, and the other benches end their record in one long hold. Every pending reason is taken from the CI run.
     - The common-mode rows themselves, and signoff/pending.
   * - D7
     - With a 1 pF boost capacitor the parasitic share that the improved switch removes is small, so the comparison with a conventional switch of the same sizes can't show the technique.
     - moderate
     - Not fixed in this revision. The two switches are to be compared against the boost capacitor, and the drawn capacitor set from that curve.
     - The switch_resistance bench at each boost capacitor, in the datasheet.
   * - E2
     - pMOS sources at 1.2 to 1.3 times the tail double the sink current, and widening the steered sinks instead breaks their headroom at ss_hot or the threefold rule for the gates on cmc.
     - serious
     - The attempts of D2 carry the added current in fixed sinks, three tail fingers a side, so that cmc steers only the old 120 uA, and split the replica the same way.
     - The attempts' gain, settling and common-mode figures in doc/failures.rst; not in a CI run yet.
   * - E3
     - supply_rejection_common_mode spreads from 1.12 to 5.91 mV over the mismatch samples with nothing slewing: the quarter-scale replica's mismatch, which the switched-capacitor loop copies one to one.
     - serious
     - Not fixed yet. The replica's sink is diode-connected at 30 uA with the sinks' low transconductance, and its current is a difference of larger currents, so its devices need more area for matching.
     - supply_rejection_common_mode, which stands in signoff/pending, and the 16-sample mismatch record.
   * - E4
     - A clamp on the fold node can't be biased at 1.62 V.
     - serious
     - No clamp is used.
     - None needed.
   * - E5
     - A lower input common mode for the bottom-plate switch would take the tail's 139 mV of margin at ss_cold.
     - moderate
     - The input common mode stays at 0.9 V; the bottom-plate switch of D3 gets a boosted gate instead.
     - The function and settling rows at ss_cold.
   * - F1
     - The switch stress rows were met only on a bench with ideal complementary clocks and an ideal load. Inside the whole sampler at ff_cold the kick node fell to -0.145 V, 2.125 V across kickp, with a junction forward-biased by 0.39 V, and phi1b overshot vdd by 53 mV.
     - serious
     - The stress bench runs the whole sampler, clocked by its own generator and loaded by the network and the next stage, over one input cycle. The undershoot of kick is not mended yet, and both rows stand in signoff/pending with their figures.
     - Rows switch_stress and switch_well_forward (bench switch_stress) at 1.62 and 1.98 V at every corner; LVS and DRC of the switch pair (signoff/switch_pair.toml).
   * - F2
     - No figure showed the common-mode loop's own start: at ss_hot the start-up row read 1.56 us while the common mode was 281 mV off and came within 2 mV only 3.26 us after the ramp, and this table said that the start-up row covered the loop's convergence.
     - serious
     - The start-up bench also prints cm_ready_us, the time after the ramp until every later sample's common mode is within 2 mV of the bench's reference (tcl/post.tcl, with a tcltest record whose differential settles first). R3's text is corrected.
     - Row startup_common_mode (at most 5 us) at every corner.
   * - F3
     - Pending reasons and failure notes cited commits of branches that never landed, so the attempts they described existed only as prose.
     - serious
     - Each attempt that was not kept is described in doc/failures.rst by the sizes that reproduce it, and the notes are cut to what failed, why and the fix.
     - tests/citations.test checks that every commit cited in doc/, the README and signoff/pending is in the repository.
   * - F4
     - About 45 CPU-minutes of a run simulated records twice: the model bench repeated the spectrum bench's record, and the function, settling and power benches each warmed the whole sampler up.
     - serious
     - One function transient per corner and mode gives the function, settling and power rows: a warm-up, full-scale steps at the normal and the eight times longer hold, a tone over one cycle to both ends of the full scale, and its last sample held long for the tone's settled common mode. The model bench's transistor record gives sfdr and the record's common-mode rows, and the spectrum bench is gone from sign-off.
     - `make cputime` in the README's running section, and each row's figure against the run before (doc/failures.rst, Records merged into one transient).
   * - F5
     - A newcomer's `make sim` ended in a make error on a row that stands in signoff/pending.
     - moderate
     - `make sim` names every missed row, says whether signoff/pending lists it, and fails only on a miss it doesn't list or on a run that failed without a missed row.
     - `make sim` on a fresh clone.
   * - F6
     - Every held value was read at the falling crossing of phi2e, inside a 50 ps kick of the next stage's switches whose differential part depends on the level, so the records read a third harmonic that the next stage doesn't capture (89.4 against 97.4 dBc at tt).
     - serious
     - Every held value, differential and common mode, is read 0.2 ns before the falling crossing of phi2e, in the whole-sampler benches (tcl/measure.tcl) and in the model's gain, hold-step and aperture blocks.
     - sfdr, model_agreement and the common-mode rows at every corner; the tcltest case held-samples-before-kick.
   * - F7
     - At ss_cold the charge sampled on Cs already carries a third harmonic near -92 dBc from the bottom-plate switches' slope term, and the aperture block's 2.5 ps of numerical noise at reltol 1e-4 gave the model a false second harmonic.
     - serious
     - The aperture block runs at reltol 1e-5. The boosted bottom-plate switch and the slope term in the model are not built yet (signoff/pending, bottom_switch_boosted and slope_term_margin); the next stage's switches of the MDAC are to track to -90 dBc at ss_cold.
     - sfdr and model_agreement at ss_cold.
   * - F8
     - At reltol 1e-4 the agreement record's largest non-harmonic spur lay only 15 to 17 dB under its largest spur.
     - serious
     - The transistor record runs at reltol 1e-5 and prints its largest bin outside DC, the carrier and harmonics 2 to 7 beside its SFDR.
     - Row agreement_record_floor (at least 20 dB) at every corner.
   * - G1
     - The documents gave start-up without its mode, switch stress as met, clk without a duty cycle, psrr without its inputs at vcm, and no mode change.
     - moderate
     - Rows and ports state their conditions and misses.
     - README, doc/datasheet.rst.
