Design failures
===============

Each entry gives what went wrong while the circuit was built and the switch pair drawn, its cause and the fix, and an attempt that was not kept is given by the sizes that reproduce it and by what it read. Its figures come from single-bench `signoff sim` runs at tt unless an entry names a corner, on the schematics until the switch pair was drawn and on its extraction with the other blocks' schematics from then on, and the first entry on settling and SFDR at 1.62 V from the first whole run.

Clock generator
---------------

Gaps far too small with minimum-length chains
   The first cut gave a 0.19 ns early gap and a 0.44 ns non-overlap gap at tt, because each minimum-length stage is only about 25 ps. One long-channel inverter ahead of the early tap (L 0.7 um) and one in the early-gap chain (L 0.5 um) now set the gaps, in place of many more stages.

Phase 2's early gap shorter than phase 1's
   Its outputs are lighter, so its main path was faster (0.30 against 0.35 ns). A larger phi2e driver did not help. A smaller inverter and pass gate ahead of the phi2 drivers now match the two.

Complements up to 55 ps off their phases
   A pass gate alone does not follow the inverter's rise and fall asymmetry. A weak cross-coupled inverter pair across each driver pair's inputs brings the skew under 40 ps at tt. It added 0.1 ns to the gap, which a shorter long channel ahead of the early tap took back.

Drivers too weak once the real loads were in place
   Into the 520 fF of the bottom-plate and flip pMOS gates, phi1eb crossed 0.22 ns after phi1e, so with both polarities of a gate counted the early gap fell to 0.05 ns. The drivers had been sized for 80 to 300 fF, and the heavy complements hung on the tap inverter through a pass gate. The drivers are now sized to their loads, the inverter drives the heavy side, and a buffer feeds the phi1e and phi1eb pair.

Non-overlap gap short after the driver change
   gap_phi2_phi1 fell to 0.48 ns at tt, because it now ends at phi1e rising, one early gap ahead of phi1. The long channel ahead of phase 1's early tap went from 0.7 to 1.65 um, and phase 2's from 0.7 to 1.05 um. The early gap of phase 1 then shrank to 0.21 ns behind the added buffer, and its delay stage went from L 0.5 to 0.95 um.

Gaps centred too low for ff_cold
   Gaps set at exactly 0.75 and 0.35 ns at tt left 0.555 and 0.242 ns at ff_cold. They are now centred near 0.80 and 0.38 ns at tt.

Switch pair
-----------

On-resistance too high at ss_hot
   A regular-Vt 24/0.15 um switch gave 56.6 ohm at ss_hot, because body effect at a 1.15 V input leaves little overdrive from the boost. The switch is a low-Vt 36/0.15 um device, and C3 went to 1 pF to keep the boost above 0.9 VDD.

MP4's source junction forward-biased by 0.5 V
   C4 kicked the control node low and a 2 um MP4 could not pull it back to the bottom plate before the plate rose. MP4 is now 6 um wide.

Control node above the top plate at turn-off
   A 100 fF C4 kicked the node up to 2.5 V while the top plate fell back to vdd, forward-biasing MP1's drain by 0.74 V. C4 is now about 35 fF and MP1 is minimum size, and MP4 does most of the pull-down at turn-on.

Boosted gate on MN5's drain junction
   With its body on vss, MN5's drain junction saw 2.9 V. Its body is on the middle node of the discharge stack, in its own p-well, and MP3 is kept weak so that the node follows the gate up through MN5 instead of forward-biasing it.

Discharge node above vdd at turn-off
   phi1b coupled through MP3 and MN6 and lifted the node by 0.2 V. A 6 fF capacitor from the node to phi1 cancels the kick.

MN5 drain to source 2.01 V at turn-off
   MN6 pulled the middle node down faster than MN5 drained the gate. MN5 is now twice MN6.

Bottom plate against the switch gate
   At 4 um MN8 let the bottom plate undershoot vss at turn-off (2.001 V against phi1b), and at 8 um the plate fell before the gate and put 2.044 V on MN4. MN8 is 5 um.

Switch overstressed at 1.98 V
   The first circuit printed 2.176 V on MP4 and a 0.308 V forward junction at ss, 0 C and 1.98 V. At turn-off phi1b kicked p through C4 up to 2.22 V while g was still high, so MP1 was off, and the bottom plate fell at once. The first eight attempts each moved the worst device by a few millivolts against a limit only 20 mV above the supply, because each treated a device's timing and not the node that crossed the rail. C4 now hangs on kick, a copy of phi1b that falls at once and rises over a few ns, MP6 lifts p as soon as phi1 falls, MN8 follows late, a copy of phi1b about 0.1 ns behind, and small MIMs and two small gates on phi1b keep kick and late within the rails. On the extraction the worst device is then MP6 at 1.995 V (ff_cold, 1.98 V), and switch_stress and switch_well_forward hold at every corner and crossing.

Common mode moved by the switch change
   In the CI run at 191a1af, after the two small gates on phi1b and the 3 um late pMOS, spectrum_common_mode rose from 3.37 to 4.93 mV at ss_hot, and function_common_mode at two crossings from 1.90 and 2.00 mV to 2.11 and 2.04 mV. The differential rows did not move by more than their run-to-run spread. Both rows were put down to the hold-start step, which is not mended, but the same spectrum figure read 0.42 mV at reltol 1e-4 (Common mode read against a kicked vcm).

Switch pair layout
------------------

Opens at the device strips
   Cells placed by Magic's bounding box left metal1 stubs 0.06 um short of the device strips. Each cell is now placed by its origin.

Deep n-well not drawn
   The kit's deep n-well procedure refuses its box in micron units, so the script calls it in internal units.

Guard rings abutting
   Guard rings of different heights that touched gave 106 licon.2 errors in each deck. The rings are kept apart and joined in local interconnect where needed.

MIM plates too close
   Rules capm.2b_a and capm.11 failed until the plates were 1.5 um apart and their vias 1.5 um below them.

d and late shorted
   The two tracks crossed when C5 moved. late runs on another track level.

Ideal junction refused by LVS
   The schematic carried MN5's p-well to deep n-well junction as an ideal 20 fF capacitor, and LVS refuses ideal elements in a drawn block. The schematic now leaves it out, and the extraction carries it (6.2 fF from d to vdd per side).

Amplifier and bias bank
-----------------------

Common-mode reference off by 37 mV
   The vcmfb replica had 1 um fingers against the sinks' 2 um, and the narrow-width threshold shift moved the reference. The replica and the sinks now share their finger width, and the error is 1.6 mV at tt.

Sinks at the edge of saturation
   The sinks sat at 0.19 V of drain voltage and the gain was 62 dB. A longer triode device in the vbncas stack gives them more room.

Cascode bias falling in monitoring mode
   The triode drops that set the cascode biases halve with the current, which put the sinks in triode and dropped the gain to 57 to 64 dB. A series triode device switched in only in monitoring mode restores the drop.

Amplifier current 467 uA
   The pMOS sources were lengthened to 1.5 um without the same change in their bias replica. Replica and sources now share finger width and length.

Noise 242 uV against 200 uV
   The first amplifier read 242 uV at tt in the noise bench, 230 uV of it the amplifier's. The nMOS sinks, at gm/Id 12, gave 32% of the noise power, the input pair 20% and the pMOS sources 17%, and half the power lay between 100 MHz and 1 GHz. The input pair now runs at 160 uA per side, the cascode branch at three quarters of that and the sinks at 0.26 V of overdrive, and 0.73 pF across the outputs sets the noise bandwidth. The bench reads 144 uV at tt and 162 uV at ss_hot.

Sinks in triode after raising their overdrive
   At 0.26 V of overdrive the sinks sat at 0.27 V of drain voltage against 0.27 V of saturation voltage, and the gain fell to 65.7 dB at tt. The vbncas triode device went from L 1.8 to 3.0 um, which gives the sinks 0.38 V.

Output common mode several millivolts off vcm
   A switched-capacitor loop sets the output common mode to vcm plus the error of its reference, one to one, and the first vcmfb replica was off by up to 7.6 mV at ff_cold. The reference is now a quarter-scale replica of the amplifier's half circuit inside ota, with its input device at vcm so that its tail sees the real tail's drain voltage. The corner models shift the threshold with each instance's total width, so the tail and sinks are built of instances exactly as wide as the replica's. The reference error is under 0.08 mV, and the rest of the common-mode error comes from the common-mode step at the start of each hold and from mismatch of the replica.

Settling and SFDR missed at 1.62 V
   settle_20m read 5.46 mV at ss_hot and sfdr 62.1 dBc, with 0.056 mV and 94.4 dBc at tt. Each hold opened with a common-mode step of about -14 mV that the loop had not removed when the hold ended, the low output sat near 0.64 V at the edge of the sinks' headroom, and the held value crept up slowly. Cc four times larger (0.4 pF, Cr 0.13 pF) brought the common-mode error at the end of the hold to 8.5 mV but left the settling error at 5.41 mV and the SFDR at 62.0 dBc, so it was not kept.

Settling and SFDR at 1.62 V, second round
   Three changes were each run with the settling bench at ss_hot on the schematic. Cc at 16 x 16 um (0.52 pF), Cr at 9 x 9 um, nMOS cascodes at 48/0.35 um and the bias triode devices set for 0.1 V of margin at the ends of the swing cut the common-mode step from 13.8 to 8.9 mV, and a 1.7 pF pMOS capacitor and a 20 uA branch on vbpcas, which slewing kicks through the cascodes' gates, left 8.4 mV, but the settling error stayed at 5.57 and 5.58 mV. The 5 mV came from the next stage in benches/fixture.spice, whose nMOS alone on each bottom plate had 0.7 V of drive at 1.62 V, so each hold step lifted one plate to 1.36 V, which drained at about 8.5 uA for 100 ns through the loop's 500 ohm output resistance. Its bottom-plate switches are now transmission gates (4/0.15 um nMOS with a 12/0.35 um pMOS on a local inverter of phi2e), and the amplifier keeps the first two changes, with the sinks' triode device at L 2.4 um.

Hold-start common-mode step, sources above the tail
   Not kept yet. The pMOS sources went from 280 to 400 uA, 1.25 times the 320 uA tail, with 240 uA cascode branches, eight sinks a side and two in the replica, nMOS cascodes at 96/0.5 um to keep the gain, and the vbncas diode at 3.15/0.5 um. In single-bench runs a fold node then moved by 0.1 V in place of 0.6 V at ss_hot, but function_common_mode still read 2.34 mV at ss_cold and settling_common_mode 2.11 mV, and the settling error rose to 0.30 mV, over the 0.25 mV stretch row. A second try added a 3.3 pF nMOS capacitor on vcm inside ota, 0.5 pF in place of 0.73 pF across the outputs, and Cr at 0.29 pF for the doubled sink gates on cmc, and read settling_common_mode 1.65 mV at ss_hot and 0.79 mV at ss_cold, function_common_mode 0.36 mV at ss_cold (0.12 mV in monitoring mode), settling error 0.19 and 0.20 mV, ota_gain 66.72 dB at the middle level at ff_cold (0.72 dB over its row), noise 174 uV at ss_hot, power 1.81 and 0.46 mW and phase margins 79.2 and 99.3 deg at tt. These common-mode figures are the outputs against v(vcm) at the falling edge of phi2e, where the fixture's next-stage bottom-plate switches, opening, pull vcm down by 3.1 mV through its 100 ohm source. The spectrum, supply-rejection and start-up benches, the monitoring-mode settling run and most corners were not run on it, so it did not go into a whole run.

Sources above the tail, fixed sinks longer than the tail
   Not kept. In single-bench runs at a7490c3, on the extracted switch pair with the other blocks' schematics, the pMOS sources went from 280 to 400 uA (1125/1.5 um), 1.25 times the 320 uA tail, with the pMOS cascodes at 360/0.5 um and the nMOS cascodes at 120/0.5 um for 240 uA branches. The added current went into sinks on vbn, four 40/2 um devices a side and one in the replica, with the vbncas diode at 2.5/0.5 um. These longer sinks on the tail's bias took more than the branch current at ss_hot, so the control node fell to 0.24 to 0.35 V and the output common mode sat 147 to 154 mV low in the settling and function benches.

Sources above the tail, fixed sinks as tail fingers
   Not kept. The amplifier of the entry above took three tail fingers (20/1 um, 40 uA each) a side as its fixed sinks, 120 uA, and a 15/1 um device of the same finger width in the replica, so that the control node steers the same 120 uA as before. In the settling bench the common mode at the end of the hold fell from 8.86 to 3.85 mV at ss_hot and from 5.76 to 0.69 mV at ss_cold, and the noise read 170 uV at ss_hot (144 before). But settle_20m rose from 0.232 to 0.305 mV at ss_cold and from 0.154 to 0.303 mV at ss_hot, over the 0.25 mV stretch row, and the spectrum bench's SFDR at ss_hot fell from 98.6 to 84.1 dBc with its common mode still at 4.57 mV (4.85 before). The doubled cascodes load the fold and sink nodes, and the slewing is not the whole of the spectrum bench's common mode, so the next attempt kept the cascodes' widths and took the added current at the sources and fixed sinks alone.

Sources above the tail, cascodes at double density
   Not kept. In single-bench runs at 7b218a3, on the extracted switch pair with the other blocks' schematics, each against the CI run at 67abf22, the pMOS sources went to 400 uA (1125/1.5 um), 1.25 times the tail, with three tail fingers a side as the fixed sinks (120 uA) and one 15/1 um device in the replica, as in the entry above. The cascodes kept their widths, so that they carry 240 uA at twice their current density, and the bias diodes (vbpcas, vbncas and the vbp branch's cascode) were narrowed to the same density. The settling bench's common mode at the end of the hold then read 1.44 mV at ss_hot and 0.27 mV at ss_cold (6.46 and 5.61 mV before), settled 0.97 and 0.09 mV, and at ss_cold no fold node fell by more than 0.08 V, but settle_20m read 0.286 and 0.295 mV, over the 0.25 mV stretch row, and the gain at the middle level 64.3 dB at ss_hot and 62.1 dB at ff_cold, under the 66 dB row. With the nMOS cascodes at 96/0.5 um and 0.5 pF in place of 0.73 pF across the outputs, settle_20m read 0.179 and 0.206 mV, the middle gain 65.3 and 64.7 dB, and the noise 185 uV at ss_hot. With both cascodes at L 0.75 um and the same W/L (pMOS 270/0.75, nMOS 144/0.75 um, the replica's and the diodes' to match), the middle gain read 67.4 dB at ss_hot and 66.8 dB at ff_cold, the ends 62.6 and 66.0 dB, settle_20m 0.154 and 0.192 mV, the settling bench's common mode 1.75 and 0.77 mV (settled 1.14 and 0.47 mV), the hold loop's margin 67.8 degrees at ss_cold and the noise 192 uV at ss_hot.

   That met both settling common-mode rows, but the spectrum bench read 5.74 mV of common mode and 87.9 dBc at ss_hot (4.85 mV and 98.6 dBc before) and 1.10 mV and 81.6 dBc at ss_cold (4.10 mV and 82.7 dBc), and function_common_mode, met before, read 2.09 mV at ss_hot against 1.83 mV. Over the spectrum bench's 64 samples at ss_hot the common mode fits an offset plus a term in the square of the held value, -2.1 mV and -10.8 mV/V^2 before and -3.3 mV and +8.5 mV/V^2 with this amplifier, with 1.0 mV rms left over. So the sources above the tail cure the slewing of design review D2, but at ss_hot the spectrum and function benches read an offset of the common-mode reference and a curvature of the output stage at the ends of the swing, where the cascodes at double density have less room. With both inputs held at 0.9 V the common mode read -1.36 mV off at ss_hot in the circuit of 67abf22 and -1.87 mV with this amplifier, since the bottom-plate switches' charge leaves the amplifier inputs 6.5 mV above vcm in the hold, the tail 5.7 mV above the replica's and the control node 0.75 mV under the replica's vcmfb, and Cc holds 0.6 mV less than the difference of vcm and vcmfb that the refresh puts on it. So a third of the common-mode limit at ss_hot goes to the reference before anything moves, and the bottom-plate switch of design review D3 bears on it. The next attempt keeps the cascodes' density at the 240 uA branch (wider, as in the entry above, but at L 0.75 um).

A stiffer vbp
   Not kept. vbp carries about 22 pF of source gates from a 5 uA diode, with a time constant near 300 ns, which is why the function and settling benches warm up for 40 periods. With the diode at 40 uA (sixteen source fingers, a tail finger as its sink, its cascode at the same density), single-bench runs at 7b218a3 read the start-up at 0.41 us at ss_cold (1.91 us before), but the function bench's common mode at ss_hot still read 2.01 mV after 16 periods of warm-up, since the common-mode loop itself removes only about an eighth of its start's error each period, and settle_20m at ss_hot rose from 0.148 to 0.236 mV. The slow vbp filters the kicks that each hold puts on the sources' gates, and at a time constant of tens of nanoseconds they come back within the hold.

Bench reading no branch current
   ngspice needs `save ... vsource#branch` before the control section can use `i(vsource)`, and a one-point `.ac` gives a scalar that can't be indexed. The bench saves the branches and reads the scalar directly.

Benches
-------

Function deck stopped at the long holds
   The merged function deck stopped with the time step too small at ss_cold in monitoring mode, at 9.905 and then 9.005 us, where an edge of the long-hold clock fell on the normal clock's half-period grid past its last pulse. The long segment is written out as a PWL and starts 10 ps off that grid, and the run completes (single-bench runs at ss_cold).

Figures moved by the reading instant and the merged deck
   With every held value read 0.2 ns before phi2e falls, the CI-style run at 186459c read sfdr 97.4, 89.4, 93.2 and 106.3 dBc at tt, ss_cold, ss_hot and ff_cold (89.9, 82.7, 98.6 and 93.8 dBc at 1e-4 and at the edge before), model_agreement 0.29, 5.53, 3.30 and 0.03 dB (7.4, 8.9, 3.4 and 10.2), and settle_20m 0.249 mV at ss_cold (0.231), since the hold still settles 0.2 ns before its end. The function bench's full-scale tone reached both ends of the swing, and function_common_mode at ss_hot rose from 1.83 to 2.11 mV, the common-mode reference's offset and the output stage's curvature there; it stands in signoff/pending until the output stage of design review D2 is rebuilt.

Amplifier gain bench too slow
   A separate 40-period transient for each of the seven levels took 28 minutes per corner in monitoring mode. One transient now steps the input through the levels, ten periods each.

Levels read as zero
   Unquoted names such as 0v65 in an ngspice list are read as the number 0. They are quoted.

Transfer function with no data
   `.tf` after a restricted `save` list printed "no data saved for transfer function analysis". The bench saves all before its operating points.

A reading at the end of the run
   A transient that stopped exactly at the last reading instant made `meas ... at=` fail silently and keep its old value, so the +0.5 V level printed the +0.45 V figures. The run now ends a quarter period later.

Slew rate from the flip's charge sharing
   The peak slope between 25 and 75% of the step caught the charge sharing at the flip and read 112 V/us against a 20 V/us slewing plateau (tt, monitoring). The slew rate is now the slope at half the step.

Operating point off the held common mode
   Pinning only the charge on cmc put the operating point 3.7 mV above the common mode held at the end of the hold, and the end gains read 0.13 dB high at ss_hot. The pin now corrects to the held common mode at DC only.

Mirrored levels 1.4 mV apart
   With the default reltol the held common mode differed by 1.4 mV between mirrored levels at tt. At 1e-4 they agree within 4 uV, for about 50% more run time.

Gain bandwidth from a series test source
   The source in series with the outputs distorts the ratio near the amplifier's pole, and gave a 260 MHz unity-gain frequency against 129 MHz from the old bench. The bench prints no bandwidth, and the stability bench's crossover serves.

Gain bench operating point at 1.98 V
   In the whole run at ff_cold the gain bench read 10.3 dB at the 0 V level in imaging mode, and at the 1.98 V crossings its pinned operating point landed 0.9 V from the common mode held in the transient (op_cm_out_delta_mv 915). The correction that pins the control node grew without bound (100 times the common-mode error), so an operating point with the outputs' common mode 0.9 V off and the control node about 90 V away also solved the circuit. The correction is now bounded to 0.3 V, and at ff_cold the seven levels read 67.4 to 68.2 dB with the held common mode 0.005 mV from the operating point.

Settling runs cut at 30 minutes
   With the crossing and mismatch runs sharing the machine, the monitoring-mode settling runs of the whole run (16 us simulated, twice) passed signoff's 30-minute limit and were cut. The settling bench now has 60 minutes.

Settling samples missing from the mismatch record
   The record step matched places of the form "tt sample N", and the settling rows' places read "tt monitor=0 sample N", so the first mismatch record listed no settling figure per sample. It now matches any place ending in "sample N" and lists only the rows that have samples, and a tcltest case holds both.

An alter with two parameters
   The first stability run read a differential phase margin of 360 degrees, with the loop crossing 0 dB at 16 kHz. `alter vbreakn acmag=0.5 acphase=180` set the magnitude and silently dropped the phase, so the differential injection was a common-mode one. Each parameter now has its own alter line.

Pinned benches slowed by their inductors
   With the 1 GH pins present, the noise bench's transient had not finished after 4.5 CPU minutes, against about 1.5 without them. Each pin now goes through a bench switch that is open in the transient and closed for the operating point and the small-signal runs.

Power from a netlist measure
   A `.meas ... param=` that used the supply parameter, and then a control-section `let` on the netlist measures, gave no value. The bench now averages the supply power in the control section, over a window carried in as node voltages.

Spectrum record at the default tolerance
   At ss_cold the spectrum bench's largest spurs lay at bins that are no harmonic of the tone, at -75 to -85 dBc, and two runs of the same circuit with its elements in another order read 75.1 and 84.4 dBc. The bench now runs at reltol 1e-4, where ss_cold reads 82.7 dBc with the third harmonic largest. 1e-4 is not enough near -95 dBc, since with its warm-up doubled (doc/warmup.rst) the SFDR moved by 0.78 dB at ss_hot and 0.56 dB at ff_cold, while at reltol 1e-5 the windows at 40 and 80 periods agree within 0.06 dB (96.06 dBc at ss_hot, against 93.1 dBc at 1e-4). The bench is left at 1e-4, since 1e-5 doubles its run time, and spectrum_warmup_doubled stands in signoff/pending.

Common mode read against a kicked vcm
   The common-mode rows read the outputs against the sampler's vcm pin at the falling edge of phi2e, where the benches' next stage opened its bottom-plate switches and dumped their charge into that same pin behind its 100 ohm, so the figures were a kick on vcm and moved with where ngspice's time points fell. function_common_mode at ss_cold read 2.71 mV at the default tolerance, 6.01 mV at reltol 1e-4 and 6.41 mV at 1e-5, and spectrum_common_mode at ss_hot 4.93 mV at the default tolerance and 0.42 mV at 1e-4. The next stage now has its own 100 ohm branch from the reference (benches/fixture.spice), and every common-mode row reads the outputs against that quiet reference. At tt the function bench read 0.69 mV against vcm and 0.20 mV against the quiet reference, in single-bench runs.

Common mode read at the hold edge
   Read against the quiet reference exactly at the falling edge of phi2e, the outputs' common mode still moved by about 1 mV within 0.1 ns, because the next stage's bottom-plate switches were already opening and their charge reached both outputs through its capacitors. The common mode is now read 0.2 ns before the edge, where it has been flat to 0.02 mV for 20 ns at tt.

Rows named settled measured the warm-up
   The settled rows compared the first recorded sample's common mode with the record's mean, so they showed only whether the warm-up was long enough. Each now compares the common mode at the end of a normal hold with that at the end of a hold eight times longer. The settling bench has both holds for every recorded sample, and the other benches stop their clock low after the record and run on through one long hold, read at the instant the normal hold would end and 3.5 periods later.

Warm-up from the settled charge
   Every transient bench warmed up for 40 periods from the first operating point, which leaves the sensing capacitors 0.6 to 0.7 V off, so most of each whole-sampler run was the common-mode loop's start-up. For the first nanosecond each bench now ties the control node to the replica's reference and the outputs to the bench's reference (benches/settled_start.spice), and the whole-sampler benches warm up for 16 periods. At tt function read 0.8089 mV against 0.8129 mV after 40 periods from the operating point. signoff's compatibility mode takes the tie's dc value for the transient's first operating point, so the ties act over the first nanosecond of the transient rather than in that operating point.

Common mode read from the loop's start
   At ss_hot the function bench's common mode drifted from -4.4 to -1.8 mV over its sixteen recorded holds, so function_common_mode (4.42 mV in the CI run at a7490c3) read the common-mode loop's start from the settled charge more than the holds. A warm-up of 40 periods read 1.83 mV there and one of 80 periods 1.80 mV. The start is the bias bank's, since vbp, which carries the gates of the pMOS sources from a 5 uA diode, rose from 0.5672 to 0.5718 V over the first sixteen periods with a time constant of about 300 ns, and the edges of each hold pump it away from its operating point, so no tie of the settled start can set it. The function and settling benches now warm up for 40 periods, and the spectrum, supply-rejection and power benches keep 16.

Ties closed in every operating point
   The first ties were driven from a PWL source without a dc value, so the pinned operating points of the gain bench also had them closed, and the gains read 22 to 27 dB at tt. The source now has dc 0, which every operating point takes.

Settling warm-up simulated twice
   The settling bench ran the whole deck twice, once with the normal hold and once with the eight times longer one, and so simulated its warm-up twice. One run now has the warm-up, the recorded samples and then the same samples at the long hold. In steady alternation every sample of one sign is the same, so four recorded samples, two of each sign, now serve where eight did (settle_20m 0.02385 mV at tt with four and 0.02386 mV with eight).

Stability read past the run's end
   With both levels in one transient, the second hold state was read at the transient's last instant, and ngspice's measure found it outside the record in monitoring mode. The transient now runs 1 ns past that instant.

Start-up at a 0.2 ns step
   The startup figure is read once a period. With a 0.2 ns largest step (0.1 ns before) it read 1.4559 us at tt and 1.90631 us at ss_cold, against 1.45595 and 1.90633 us, for about 55% of the CPU time.

KLU for the transient benches
   With `.options klu` the function bench's imaging run at tt gave the same held error and common modes within 0.0001 mV and took 61 s against 67 s. The whole-sampler transient benches and the start-up, hold-step and aperture benches use it. The noise, stability and gain benches, which run .noise or small-signal analyses, keep the default solver, since KLU breaks .noise.

Whole-sampler figures at the default tolerance
   At ngspice's default tolerance the function, settling and power benches' figures moved with the largest step. In monitoring mode at tt, 0.4 ns in place of 0.1 ns moved function_common_mode_5m from 0.73 to 0.29 mV and settling_common_mode from 0.70 to 0.13 mV, while at reltol 1e-4 steps of 0.1, 0.4 and 0.8 ns gave the function bench 0.4334, 0.4339 and 0.4342 mV. The three benches were moved to 1e-4 with a 0.2 ns largest step, 0.4 ns in monitoring mode, for about a fifth more CPU time in imaging mode and about 60% less in monitoring mode. The stability and noise benches, which read only the pinned hold state, held their figures within 0.01 degree and 0.02 uV at every corner with the 0.4 ns step in monitoring mode, and keep it.

Supply rejection read from the simulator's error
   At the default tolerance the supply tone at the held output was the simulator's own, and the first mismatch sample read 60.6, 82.5 and 68.5 dB with largest steps of 0.1, 0.25 and 0.05 ns. At reltol 1e-4 the same sample reads 88.8, 88.2, 88.7 and 88.3 dB with 0.1, 0.25, 0.5 and 1 ns, and its offset 0.936 mV at each. The bench now runs at 1e-4 with a 1 ns step. A warm-up of 8 periods in place of 16 moved the rejection by 0.01 dB but the settled common mode from 0.66 to 0.05 mV, because the long final hold then falls at another phase of the supply tone, and was not kept.

Spectrum record at a 0.2 ns step
   With a 0.2 ns largest step in place of 0.1 ns the spectrum bench read 89.91 dBc at tt and 82.67 dBc at ss_cold, against 90.03 and 83.39 dBc in the CI run at a25b2ef, in 47,600 time points against 66,000, and the shift at ss_cold lies within the record's numerical floor (Spectrum record at the default tolerance). In the CI run at a7490c3 the bench read 98.6 dBc at ss_hot against 94.6 dBc at a25b2ef, where the largest spurs, near -99 dBc, are now the floor itself, and model_agreement there went from 0.1 to 3.4 dB, most of it the transistors' move. The step is kept, since the agreement record's setting is to be chosen from its shown floor (design review D4).

Model blocks at the step their figures need
   The gain block's transient only brings each level to its hold state and gives the slew, and a largest step of a hundredth of a period in place of a five-hundredth held the gains at tt within 0.0001 dB, for 129 against 223 s. A hold-step block of five periods a level gave the eight-period block's errors within 1.8 uV at ss_cold, but under the planted amplifier fault at ff_cold it read 386 uV after a 0.9 V step where the eight-period block read 532 uV, and model_blocks_sfdr met its row at 68.2 dBc. A faulty amplifier remembers more than the sample before, and only the steady alternation of the eight-period block's last periods shows it, so the block keeps eight periods a level, at a 0.2 ns largest step. The aperture block runs at a 0.25 ns step, and model_blocks no longer runs the noise block, since its record runs without noise.

Block benches longer than their figures
   The switch-stress bench ran three cycles of its 1 MHz input, which is coherent with the clock, and one cycle after 200 ns gives the same largest stress and forward voltage within 0.1 mV at tt, ss_cold, ss_hot and ff_cold at 1.98 V. The switch-resistance bench now reads the first on phase of a 30 ns run in place of the second of an 80 ns run (every resistance within 0.001 ohm), the clock-gap bench the second period of a 110 ns run in place of the third of a 160 ns run (gaps within 0.1 ps), and the start-up bench runs at a 2 ns largest step (1.9064 against 1.9063 us at ss_cold).

Steps and warm-ups held to their figures
   Single-bench runs at ss_hot, ss_cold, tt and ff_cold, on the extracted switch pair with the other blocks' schematics, compared each change with the CI run at 356ac2b. The function bench at a 0.4 ns largest step in imaging mode (held error within 4.4 uV, 127 against 167 CPU-seconds a run) and at 0.8 ns with a 32-period warm-up in monitoring mode, the settling bench with a 32-period warm-up in monitoring mode, the power bench at 0.4 and 0.8 ns, and the stability and noise benches at 0.4 ns in imaging mode are kept. The settling bench in imaging mode at 0.4 ns (0.0098 against 0.0009 mV at ff_cold), the hold-step block at 0.4 ns (model_blocks_sfdr from 97.26 to 98.24 dBc) and the start-up bench at 5 ns (1.5059 against 1.4559 us, one period later) were not kept. With 28 and 30 periods of warm-up the monitoring-mode settling run at ss_cold stopped with the time step too small on a rising clock edge of the long holds.

Sign-off run over its budget
   The whole run of `.ci/run` on a clean clone took 7258 s on 8 cores at bbb05ec, where the model bench ran the transistors' spectrum record at each corner and again under the planted amplifier fault, and 4041 s and 470 CPU-minutes at a25b2ef, against 240 CPU-minutes and 30 minutes. At a25b2ef the model benches took 251 of those CPU-minutes, and every run took 1.6 to 1.8 times the CPU time it takes alone, since signoff runs eight beside each other. With the transient benches at reltol 1e-4 and the largest step their figures hold at, the block benches cut to the span their figures read and the steps and warm-ups of the entry above, the run at 67abf22 took 1787 s and 222.2 CPU-minutes, 13 s under 30 minutes. At 39cb504 the same decks took 10 to 30% more CPU time and the run took 1904 s and 234.5 CPU-minutes, so at about 235 CPU-minutes the run can't hold 30 minutes on such a day, and ci_wall_time stands in signoff/pending.

Sampling network
----------------

Switches over 300 ohm at ss_cold
   The first flip and bottom-plate transmission gates (12/0.15 um nMOS with 36/0.35 um pMOS, and 10/0.15 with 20/0.35) gave 522 and 864 ohm at ss_cold, 1.62 V. Flip gates of 24/0.15 and 72/0.35 um and bottom-plate gates of 36/0.15 and 72/0.35 um now give 260 and 238 ohm there.

Bottom-plate switches boosted, first cut
   Not merged yet. On the circuit of 7b218a3 each bottom-plate transmission gate gave way to a copy of switch_side's bootstrapped topology with vcm as its input, a 12/0.15 um low-vt nMOS on a 0.47 pF boost capacitor with a 6/3 um discharge, a 5 by 5 um capacitor on kick, c4 at 2 by 2 um and mp4 at 6 um, whose gate tracks 1.50 V above the plate at ss_cold and 1.78 V at ff_cold. Three smaller sizes failed on the way. A 0.3 pF boost capacitor with switch_side's discharge let t fall 0.31 V under vdd at turn-on and forward-biased mp5, a 3 by 3 um capacitor on kick let phi1e's Miller kick take kick 23 mV past vdd (2.003 V at 1.98 V), and a 3 by 3 um c4 pulled p so far under b at turn-on that mp2 saw 2.035 V. In single-bench runs on the extracted switch pair the bottom-plate resistance read 78 ohm at ss_cold (238 before), its gate fell 0.29 to 0.62 ns ahead of the input switch's, the function bench's held error read 0.83 mV at ss_cold (1.91 before) and 0.94 mV at ss_hot (1.57) with its common mode 1.11 mV at ss_hot (1.83), and the spectrum bench read 83.6 dBc at ss_cold (82.7) and 100.3 dBc at ss_hot (98.6) with its common mode 3.84 and 4.12 mV (4.10 and 4.85), so at ss_cold the largest spur is not the bottom-plate switch's. switch_stress at 1.98 V rose to 1.996 V at ss_hot, 4 mV under its limit, gap_phi2_phi1 fell to 0.541 ns at ff_cold, and the whole-sampler runs took about 8% more CPU time (the spectrum bench 242 against 224 s at ss_cold), which the 30-minute run has no room for yet. The model, gain, settling, supply-rejection, noise, stability, power and start-up benches were not run on it.

   The combined circuit is this switch with the third output stage in its last form (Sources above the tail, cascodes at double density, with both cascodes at L 0.75 um). There the function bench read 1.34 mV of common mode at ss_hot and 1.03 mV at ss_cold, and the settling bench 0.99 mV (settled 0.78 mV) and settle_20m 0.138 mV at ss_hot, but the spectrum bench read 4.93 mV at ss_hot and 4.30 mV at ss_cold, because its 16-period warm-up leaves this circuit's start in the record, whose common mode fell from -4.9 to -1.2 mV over its first 24 samples at ss_hot and then stayed within 0.5 mV. With the spectrum bench's warm-up at 40 periods (`--at warmup=40`) the combined circuit read 1.18, 0.92, 0.82 and 0.50 mV of common mode at ss_hot, ss_cold, tt and ff_cold, settled 0.88 mV at most, and SFDR 89.3, 82.6, 88.7 and 93.5 dBc, its settling bench 0.87, 0.66 and 0.22 mV at ss_cold, tt and ff_cold (settled 0.49, 0.25 and 0.40 mV, settle_20m 0.176 mV at ss_cold), and its function bench 0.72 and 0.43 mV at tt and ff_cold. So every imaging-mode common-mode row but supply rejection's, which was not run, is met at the four corners in single-bench runs. The gain, noise (192 uV at ss_hot with that output stage), stability, power, start-up and monitoring-mode runs, and the run budget for a switch and a warm-up that cost more, are still to be shown.

Model and model bench
---------------------

Real ports and strings in Icarus
   A `case` on a `string` failed at run time in vvp ("%load/v error: Net arg not a signal?"), the escape "\r" was read as a plain r, so the name switch_resistance_ohm was split at its r, and `$finish(3)` warned and exited 0. The model compares strings with `==`, tests control characters by byte code, and stops with `$fatal(1, ...)`, whose exit status a test checks.

Model too slow at a 10 ps step
   vvp takes 1 to 4 us per statement or call, and the first model, with a 10 ps step and a straight line between grid points, took 10 to 15 s for a 64-sample record. Between grid points the input is now the parabola through the last three values, for which the track equation has an exact solution, so a 50 ps step is 0.3 nV from a 10 ps one and a 64-sample record takes about 2 s.

Inner node on the extraction
   The model bench's first run stopped in the switch resistance deck, which read the boosted gate by its hierarchical name. signoff renames such names for an extracted cell, but a command bench's own decks see the extraction's names. The deck reads no inner node, and the input_switch bench reports the boost.

Static transfer read against the next level
   The gain bench changes its level a quarter period into a hold, and the first printout of the held output less the input took the level at the end of the hold, which is the next one, so the transfer it gave the model was 50 mV off. The level is now read half a period earlier, at the sampling edge of the hold being read.

Both modes required by the model
   The model bench measures the imaging mode only, and the first model stopped because the parameter file had no monitoring set. A mode may now be left out whole, and a clock in that mode stops the model with a message.

Table arguments refused by Icarus
   The first shared least-squares fit passed each coefficient table to a task as an unpacked array, which Icarus 13 refuses ("subroutine ports with unpacked dimensions are not yet supported"). The fits now share one two-dimensional coefficient array, indexed by the fit, each mode's transfer and then the aperture.

Block runs all at once
   The model bench first started all its twelve block decks together, and four corners of it beside other runs put some thirty ngspice runs on the machine, so one corner took 55 minutes against the bench's 60-minute time-out. The blocks now queue, longest first, and run at most three at once, and the bench's time-out is 150 minutes. In the CI run at bbb05ec it took about 50 minutes at each corner.

A deck parameter named pi
   ngspice's parameter expressions do not know pi, and the aperture deck's slope failed to parse. It is written out as a number.

Model agreement, first attempt
   The model from the static transfer of the gain bench's seven held levels, slewing at the gain bench's slew rate, linear settling at the stability bench's crossover and the track RC from the switch resistance read 103.2, 100.2, 93.6 and 107.8 dBc at tt, ss_cold, ss_hot and ff_cold against the transistors' 96.1, 84.4, 96.5 and 90.8 dBc on the same record, gaps of 7.1, 15.8, 2.9 and 17.0 dB. At reltol 1e-4 the transistors read 82.7 dBc at ss_cold with the third harmonic at -83.1 dBc, while the gain bench's held transfer at DC gives -100 dBc there and the charge on the sampling capacitors 0.2 ns after phi1 falls already holds the third harmonic at -88.4 dBc. The third harmonic thus arises at the tone's frequency and not at DC, and the model carries the sampling phase only as a linear RC and the hold only as the DC transfer with slewing and one time constant. The next attempts are a block run of the sampling phase at the tone's frequency over the input range, and a hold that starts from the charge the load kept from the previous sample.

Model agreement, second attempt
   A block run, benches/aperture.sp, crosses seven levels from -0.45 to +0.45 V at the expected sampling edge with ramps of both signs at the tone's largest slope, and half the ramps' held difference over the slope, with the track's lag added, is the model's aperture at each level. The model takes the sample at the aperture of zero input and moves it along the input's slope to the aperture at its own level, a least-squares cubic through the seven. At ss_cold the aperture is -552.7 ps against -553.8 ps from the phase of the spectrum record, and the model's SFDR there moved from 100.2 to 97.6 dBc against the transistors' 82.2 dBc, a gap of 15.5 dB. The first version subtracted the lag where it adds (290 ps early) and let each ramp follow the previous level's (up to 2.7 ps of spread), so each level now starts with a period held still.

Model agreement, third attempt
   The load keeps the previous sample, so each hold starts from the charge of the sample before, which the gain bench's levels, held still, never see. A block run, benches/hold_steps.sp, holds each of five levels still and then alternates its sign, and the last two samples against the same level held still give the hold's error after a step, which at ss_cold grows from 24 uV after a 0.1 V step to 91 uV after 0.9 V. With that error added to each held value by the step from its previous sample, the CI run at bbb05ec gives gaps of 8.6 dB at tt, 6.2 dB at ss_cold, 0.5 dB at ss_hot and 7.8 dB at ff_cold, against 7.1, 15.8, 2.9 and 17.0 dB before the second and third attempts. An ideal switch that froze the spectrum bench's input through each hold left the transistors at 82.2 dBc, so the input's movement past the open switch is not what remains, and model_agreement stays in signoff/pending.

Block runs without signoff's compatibility mode
   The model bench wrote its own .spiceinit for its block runs without signoff's `set ngbehavior=hsa`, so its gain block read 71.04 dB at 0 V at tt where the ota_gain bench read 70.03 dB. The block runs now use the same mode, and the model's SFDR at tt moved from 98.62 to 97.49 dBc in single-bench runs. At ss_cold the hold's error after a 0.9 V step grew from 91 to 151 uV with it, and in the CI run at a25b2ef model_agreement reads 10.0 dB there against 6.2 dB at bbb05ec.

Blocks simulated longer than the model reads
   The model's gain, stability and noise blocks warmed up for 40 periods from the first operating point, the gain block held each of its seven levels for ten periods, the stability block ran a separate transient for each level, and the hold-step block held 14 periods a level. They now start from the settled common-mode charge with a warm-up of 6 periods (10 for the stability and noise blocks), hold three periods a level, step both stability levels within one transient, and hold eight periods a level (two still at each sign, then four alternating). With 6 periods the stability and noise benches' pinned common mode at ss_hot lay 5.97 mV from the transient's and with 10 it lies 2.68 mV away, while in single-bench runs at tt the gains moved by at most 0.001 dB and the noise by under 0.01 uV. The clock delay and the flip's hold-start share now come from the hold-step block's alternating samples (1.5755 ns and 0.0042 at tt, against 1.5757 ns and 0.0041 from the spectrum record).

Amplifier fault on the whole model bench
   The planted amplifier fault reran the whole model bench at four corners, its transistor spectrum record included. The model now also runs as a bench of its own, model_blocks, from the imaging mode's blocks without the record and without the aperture ramps, and the fault is aimed at its row, model_blocks_sfdr. A first short bench took the hold path alone and under the fault read 69.5 dBc at ff_cold, over the row's 66 dBc, because at 1.98 V the fault's bend of the transfer is small and what it does to the hold after a step from the previous sample is the larger part. The hold-step block is therefore in the short bench.

Gain bench run twice
   The ota_gain bench and the model bench each ran the gain block at every corner in both modes. The amplifier's gain rows now read the model bench's own gain block, the worse of the two modes for each row and both modes printed, and the ota_gain bench is gone from the sign-off configuration. The crossing run takes the model bench in its place.

Short model bench with three hold-step levels
   The planted amplifier fault reruns model_blocks at four corners after the main runs, and its hold-step block was the longest of them (12.5 CPU-minutes in the CI run at 67abf22). With the steps at 0.1, 0.5 and 0.9 V in place of 0.1 to 0.9 V in five levels, in single-bench runs of model_blocks at 7b218a3, the block took 108 to 126 CPU-seconds against about 170, and model_blocks_sfdr read 98.3, 100.9, 94.3 and 107.1 dBc at tt, ss_cold, ss_hot and ff_cold against 97.3, 95.0, 95.5 and 104.7 dBc with five levels, since the model interpolates its step-error table. Under the fault it read 37.7, 30.1, 33.8 and 60.5 dBc, under the row's 66 dBc at every corner. The short bench keeps three levels, and the model bench, whose figure model_agreement compares with the transistors, keeps five.

Slope term of the sampling instant at reltol 1e-4
   Not merged yet. The aperture block gains ramps through level 0 at 0.25, 0.5, 0.75 and 1.0 of the tone's largest slope after its seven levels, and the model bench a least-squares fit of their delays to d0 + k2 s^2 and the third harmonic k2 A^2 w^3 / 4. The index ramp keeps its corner at the end of the levels, since a first cut that ran it on to the new end moved the levels' ramps by up to 3 ps and sfdr_model_dbc from 91.56 to 91.71 dBc. In model-bench runs at 7b218a3, on the extracted switch pair with the other blocks' schematics, the fit at the block's reltol 1e-4 is numerical noise, and at ss_cold it read k2 = 2.16e-27, 1.49e-27, 3.83e-27 and 2.78e-27 s^3/V^2 with largest steps of 0.25, 0.1, 0.05 and 0.025 ns, against 2.70e-27 at reltol 1e-6. At 1e-5 and 0.25 ns it read 2.58e-27 and -90.6 dBc (design review D3 gives 2.67e-27 and -90.3 dBc), for 177 against 106 CPU-seconds a run, so the ramps need the block at 1e-5. The seven levels' delays are noise at 1e-4 as well, with a spread at ss_cold of 2.48 ps against 0.55 to 0.60 ps at finer tolerances, and with the aperture block at 1e-5 the model bench read sfdr_model_dbc 95.03 against 91.56 dBc and model_agreement 12.36 against 8.90 dB at ss_cold.

Records moved from the README
-----------------------------

Crossings, warm-up, mismatch and model agreement at bbb05ec
   switch_stress and switch_well_forward held at 1.62 and 1.98 V at every corner and at every crossing (doc/crossings.rst, run at commit e3ca35b), where only the function bench's common mode missed, by 0.04 and 0.11 mV. Six common-mode rows stayed open, and the differential rows were met. The spectrum bench with its warm-up doubled (doc/warmup.rst) agreed within 0.5 dB at tt and ss_cold and missed at ss_hot and ff_cold. The 16-sample mismatch run (doc/mismatch.rst) was made at commit 6a33797, before the last switch change, and met sfdr (73.96 dBc worst) and settle_20m (0.045 mV worst) in every sample, with an offset sigma of 1.05 mV. With the hold's error after a step from the previous sample added to the model, the gap to the transistors at ss_cold fell from 15.5 to 7.0 dB, and model_agreement still missed after the three attempts (Model agreement, third attempt).
