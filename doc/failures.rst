Design failures
===============

Each entry gives what went wrong while the circuit was built and the switch pair drawn, its cause and the fix. Its figures come from single-bench `signoff sim` runs at tt unless an entry names a corner, on the schematics until the switch pair was drawn and on its extraction with the other blocks' schematics from then on, and the first entry on settling and SFDR at 1.62 V from the first whole run.

Clock generator
---------------

Gaps far too small with minimum-length chains
   The first cut gave a 0.19 ns early gap and a 0.44 ns non-overlap gap at tt, because each minimum-length stage is only about 25 ps. One long-channel inverter ahead of the early tap (L 0.7 um) and one in the early-gap chain (L 0.5 um) now set the gaps, in place of many more stages.

Phase 2's early gap shorter than phase 1's
   Its outputs are lighter, so its main path was faster (0.30 against 0.35 ns). A larger phi2e driver did not help. A smaller inverter and pass gate ahead of the phi2 drivers now match the two.

Complements up to 55 ps off their phases
   A pass gate alone does not follow the inverter's rise and fall asymmetry. A weak cross-coupled inverter pair across each driver pair's inputs brings the skew under 40 ps at tt. It added 0.1 ns to the gap, which a shorter long channel ahead of the early tap took back.

Drivers too weak once the real loads were in place
   Into the 520 fF of the bottom-plate and flip pMOS gates, phi1eb rose in 0.67 ns and phi2b in 0.56 ns, and phi1eb crossed 0.22 ns after phi1e, so with both polarities of a gate counted the early gap fell to 0.05 ns. The drivers had been sized for 80 to 300 fF, and the heavy complements hung on the tap inverter through a pass gate. The drivers are now sized to their loads, the inverter drives the heavy side, and a buffer feeds the phi1e and phi1eb pair.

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
   The first circuit printed 2.176 V on MP4 and a 0.308 V forward junction at ss, 0 C and 1.98 V. At turn-off phi1b kicked p through C4 up to 2.22 V while g was still high, so MP1 was off, and the bottom plate fell at once. The attempts below are single-bench `signoff sim` runs of switch_stress at tt, ss_cold, ss_hot and ff_cold, each at 1.62 and 1.98 V, on the schematic unless the extraction is named.

   1. C4 on a copy of phi1b that falls at once and rises over a few ns (kick, from an inverter on phi1 with a long pMOS): the forward junction fell to 0.27 V, but p then sat above vdd in the off phase and MP2 read 2.06 V.
   2. MP1 at 1 um held p closer to t: 2.03 V, now on MN8, because the fast fall of g coupled through MN4 and pulled b 20 mV below vss. The stronger MP1 also slowed turn-on at ss_hot, so it went back to 0.42 um.
   3. A pMOS from p to vdd gated by phi1 (MP6) lifts p as soon as phi1 falls, so MP2 leaves t before g discharges: 2.006 V, still on MN8, and 2.013 V on MN5 at ff_cold, where g and d dipped below vss at turn-on.
   4. C5 at the kit's smallest MIM (2 x 2 um) and the deep n-well junction on d: 2.001 V. A wider MN8 (7 um) let b fall before g and put 2.08 V on MN4; a narrower MN4 did the same. Faster MN5 and MN6 (10 and 5 um) left 2.005 V.
   5. MN8 on kick, so b falls only after g: t stayed above vdd while b fell slowly, 2.013 V on MP5.
   6. MN8 on late, a copy of phi1b delayed by about 0.1 ns: 1.989 V over the ten devices of the first circuit. Turn-on at ss_cold took more than 2 ns, as in the first circuit, so MP2 became a low-Vt device; its faster charge of g then dragged the floating bottom plate 0.5 V below vss at turn-on, so late falls slowly through a weak nMOS and holds b a little longer.
   7. With the two inverters in the bench, their outputs crossed the rails by the Miller kick of phi1 (late -58 mV, kick +43 mV): 2.04 V. A 3 x 3 um MIM to vss on each holds them: 2.003 V worst on the schematic.
   8. On the extraction, late rose too slowly against its added wiring and MN8 came on late, 2.030 V on MP5 at tt. A 2 um late pMOS gives 2.012 V worst (MN8 at ss_cold) and 0.271 V forward at most.
   9. The 2.012 V was late itself: phi1 rising kicked it 32 mV above vdd through the gate of its pMOS at turn-on, and phi1 falling kicked it 31 mV below vss at turn-off, which its weak nMOS could not hold. Two small MOS gates from late to phi1b now give that charge back, a pMOS (2/0.3 um) that inverts only while late is high and an nMOS (1/0.3 um) only while late is low, so neither slows the edge it does not serve. The pMOS alone first slowed late's rise at turn-off, so b fell late and put 2.014 V between g and t; the late pMOS went from 2 to 3 um. On the extraction the worst device is then MP6 at 1.995 V (ff_cold, 1.98 V) and 1.999 V at the crossing ff, 0 C, 1.98 V with high resistors and capacitors, where phi1 and p cross the rails by a few millivolts; switch_stress and switch_well_forward hold at every corner and crossing.

   The first eight steps each moved the worst device by a few millivolts against a limit only 20 mV above the supply, because each treated a device's timing and not the node that crossed the rail.

Common mode moved by the switch change
   In the CI run at 191a1af, after the cancelling gates and the 3 um late pMOS, spectrum_common_mode rose from 3.37 to 4.93 mV and spectrum_common_mode_settled from under 2 mV to 2.42 mV, both at ss_hot, and function_common_mode at two crossings from 1.90 and 2.00 mV to 2.11 and 2.04 mV. The differential rows did not move by more than their run-to-run spread. Both rows stand in signoff/pending with the hold-start step, their common cause, which is not mended.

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
   The schematic carried MN5's p-well to deep n-well junction as an ideal 20 fF capacitor, and LVS refuses ideal elements in a drawn block. The schematic now leaves it out, and the extraction carries it (6.2 fF from d to vdd per side, 3.8 fF of it the p-well's area).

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
   The first amplifier read 242 uV at tt in the noise bench, 230 uV of it the amplifier's. Broken down by device, the nMOS sinks gave 32% of the noise power (they ran at gm/Id 12), the input pair 20% and the pMOS sources 17%, and half the power lay between 100 MHz and 1 GHz. The input pair now runs at 160 uA per side, the cascode branch at three quarters of that, the sinks at 0.26 V of overdrive, and 0.73 pF across the outputs sets the noise bandwidth. The bench reads 144 uV at tt and 162 uV at ss_hot.

Sinks in triode after raising their overdrive
   At 0.26 V of overdrive the sinks sat at 0.27 V of drain voltage against 0.27 V of saturation voltage, and the gain fell to 65.7 dB at tt. The vbncas triode device went from L 1.8 to 3.0 um, which gives the sinks 0.38 V.

Output common mode several millivolts off vcm
   A switched-capacitor loop sets the output common mode to vcm plus the error of its reference, one to one, and the first vcmfb replica was off by up to 7.6 mV at ff_cold. The reference is now a quarter-scale replica of the amplifier's half circuit inside ota, with its input device at vcm so that its tail sees the real tail's drain voltage (with the gate on vcmfb the error was 7 mV). The corner models shift the threshold with each instance's total width, so a one-finger replica tracked at tt and missed by 3 mV at ss and ff; the tail and sinks are now built of instances exactly as wide as the replica's. The reference error is under 0.08 mV, and what remains of the common-mode error (2 to 14 mV at the first recorded sample) comes from the common-mode step at the start of each hold and from mismatch of the replica. It is listed in signoff/pending.

Settling and SFDR missed at 1.62 V
   settle_20m read 5.46 mV at ss_hot and sfdr 62.1 dBc, with 0.056 mV and 94.4 dBc at tt. Each hold opens with a common-mode step of about -14 mV, the loop has not removed it when the hold ends, the low output sits near 0.64 V at the edge of the sinks' headroom, and the held value creeps up slowly. A first attempt made Cc four times larger (0.4 pF, Cr 0.13 pF): the common-mode error at the end of the hold fell to 8.5 mV, but the settling error stayed at 5.41 mV and the SFDR at 62.0 dBc, so the change was not kept. The rows stay in signoff/pending.

Settling and SFDR at 1.62 V, second round
   Three attempts on the amplifier, each checked with the settling bench at ss_hot on the schematic:

   1. Cc at 16 x 16 um (0.52 pF, 2Cc three to four times the sink gates on cmc), Cr at 9 x 9 um, nMOS cascodes at 48/0.35 um for a 0.11 V saturation voltage, and the bias triode devices set for 0.1 V of margin on the sinks, the nMOS cascodes, the pMOS sources and their cascodes at the ends of the swing: the common-mode step fell from 13.8 to 8.9 mV, and the settling error stayed at 5.57 mV.
   2. A 1.7 pF pMOS capacitor on vbpcas and a 20 uA vbpcas branch, because slewing pulls a fold node down by up to 0.6 V and kicks vbpcas through the cascodes' gates, which then took 20 to 25 ns to recover: 5.58 mV and 8.4 mV of common mode. Kept, with the sinks' triode device at L 2.4 um to restore their margin at tt and ff_cold.
   3. The next stage in benches/fixture.spice had an nMOS alone on each bottom plate, with 0.7 V of drive from a 0.9 V source at 1.62 V. Each hold step lifted one plate to 1.36 V, which drained at about 8.5 uA for 100 ns, and that current through the loop's 500 ohm output resistance was the 5 mV. A next stage would not be built that way: its bottom-plate switches are now transmission gates (4/0.15 um nMOS with a 12/0.35 um pMOS on a local inverter of phi2e).

Hold-start common-mode step, sources above the tail
   Not kept yet. In single-bench runs on branch common (commit 995a4f4), the pMOS sources went from 280 to 400 uA, 1.25 times the 320 uA tail, with 240 uA cascode branches, eight sinks a side and two in the replica, nMOS cascodes at 96/0.5 um to keep the gain, and the vbncas diode at 3.15/0.5 um. A fold node then moves by 0.1 V in place of 0.6 V at ss_hot, but function_common_mode still read 2.34 mV at ss_cold and settling_common_mode 2.11 mV, and the settling error rose to 0.30 mV, over the 0.25 mV stretch row. Each common-mode figure is the outputs against v(vcm) at the falling edge of phi2e, where the next stage's bottom-plate switches of benches/fixture.spice, opening, pull vcm down by 3.1 mV through its 100 ohm source. A second try added a 3.3 pF nMOS capacitor on vcm inside ota, 0.5 pF in place of 0.73 pF across the outputs, and Cr at 0.29 pF for the doubled sink gates on cmc: settling_common_mode 1.65 mV at ss_hot and 0.79 mV at ss_cold, function_common_mode 0.36 mV at ss_cold (0.12 mV in monitoring mode), settling error 0.19 and 0.20 mV, ota_gain 66.72 dB at the middle level at ff_cold (0.72 dB over its row), noise 174 uV at ss_hot, power 1.81 and 0.46 mW, phase margins 79.2 and 99.3 deg at tt. The spectrum, supply-rejection and start-up benches, the monitoring-mode settling run and most corners were not run on it, so it did not go into the whole run of this round; it is the next change for the common-mode rows.

Sources above the tail, fixed sinks longer than the tail
   Not kept. In single-bench runs at a7490c3, on the extracted switch pair with the other blocks' schematics, the pMOS sources went from 280 to 400 uA (1125/1.5 um), 1.25 times the 320 uA tail, with the pMOS cascodes at 360/0.5 um and the nMOS cascodes at 120/0.5 um for 240 uA branches, and the added current in sinks on vbn: four 40/2 um devices a side and one in the replica, with the vbncas diode at 2.5/0.5 um. The longer sinks on the tail's bias took more than the branch current at ss_hot, the control node fell to 0.24 to 0.35 V, and the output common mode sat 147 to 154 mV low in the settling and function benches.

Sources above the tail, fixed sinks as tail fingers
   Not kept. The same amplifier with three tail fingers (20/1 um, 40 uA each) a side as the fixed sinks, 120 uA, and a 15/1 um device of the same finger width in the replica, so that the control node steers the same 120 uA as before. In the settling bench the common mode at the end of the hold fell from 8.86 to 3.85 mV at ss_hot, from 5.76 to 0.69 mV at ss_cold and from 2.34 to 1.28 mV at tt, and the settled figure from 6.55 to 1.28 mV at ss_hot. The gains read 66.78 dB at -0.5 V and 67.68 dB at 0 V at ff_cold and 64.34 dB at -0.5 V at ss_hot, the noise 170 uV at ss_hot (144 before), the power 1.81 mW at tt and the hold loop's margin 76.5 degrees at ss_cold. But settle_20m rose from 0.232 to 0.305 mV at ss_cold and from 0.154 to 0.303 mV at ss_hot, over the 0.25 mV stretch row, the spectrum bench's SFDR at ss_hot fell from 98.6 to 84.1 dBc, and its common mode there stayed at 4.57 mV (4.85 before): the doubled cascodes load the fold and sink nodes, and the slewing is not the whole of the spectrum bench's common mode. The next attempt keeps the cascodes' widths and takes the added current at the sources and fixed sinks alone.

Sources above the tail, cascodes at double density
   Not kept; on branch output-stage-double-density (commit 8d0a71c). Single-bench runs at 7b218a3, on the extracted switch pair with the other blocks' schematics, each against the CI run at 67abf22. The pMOS sources went to 400 uA (1125/1.5 um), 1.25 times the tail, with three tail fingers a side as the fixed sinks (120 uA) and one 15/1 um device in the replica, as in the entry above, but with the cascodes' widths kept, so that they carry 240 uA at twice their current density, and the bias diodes (vbpcas, vbncas and the vbp branch's cascode) narrowed to the same density. In the settling bench the common mode at the end of the hold read 1.44 mV at ss_hot and 0.27 mV at ss_cold (6.46 and 5.61 mV before), the settled figure 0.97 and 0.09 mV, and at ss_cold no fold node fell by more than 0.08 V; but settle_20m read 0.286 and 0.295 mV, over the 0.25 mV stretch row, and the gain at the middle level 64.3 dB at ss_hot and 62.1 dB at ff_cold, under the 66 dB row. With the nMOS cascodes at 96/0.5 um and 0.5 pF in place of 0.73 pF across the outputs, settle_20m read 0.179 and 0.206 mV, the middle gain 65.3 and 64.7 dB, and the noise 185 uV at ss_hot. With both cascodes at L 0.75 um and the same W/L (pMOS 270/0.75, nMOS 144/0.75 um, the replica's and the diodes' to match), the middle gain read 67.4 dB at ss_hot and 66.8 dB at ff_cold, the ends 62.6 and 66.0 dB, settle_20m 0.154 and 0.192 mV, the settling bench's common mode 1.75 and 0.77 mV (settled 1.14 and 0.47 mV), the hold loop's margin 67.8 degrees at ss_cold and the noise 192 uV at ss_hot. That met both settling common-mode rows, but the spectrum bench read 5.74 mV of common mode and 87.9 dBc at ss_hot (4.85 mV and 98.6 dBc before), 1.10 mV and 81.6 dBc at ss_cold (4.10 mV and 82.7 dBc), and function_common_mode, met before, read 2.09 mV at ss_hot against 1.83 mV. Over the spectrum bench's 64 samples at ss_hot the common mode fits an offset plus a term in the square of the held value: before, -2.1 mV and -10.8 mV/V^2, so -4.5 mV at full scale; with this amplifier -3.3 mV and +8.5 mV/V^2, with 1.0 mV rms left over and samples near zero reading -4.9 or -1.8 mV by the sign of the one before. So the sources above the tail cure the slewing of design review D2, which the settling bench's alternating steps show, but at ss_hot the spectrum and function benches read an offset of the common-mode reference and a curvature of the output stage at the ends of the swing, where the cascodes at double density have less room; the next attempt keeps the cascodes' density at the 240 uA branch (wider, as in the entry above, but at L 0.75 um). With both inputs held at 0.9 V (the function bench without its tone), the circuit of 67abf22 read the common mode -1.36 mV off at ss_hot, -1.22 mV at tt, -0.33 mV at ss_cold and -1.23 mV at ff_cold at the end of the hold, and this amplifier -1.87 mV at ss_hot. At ss_hot the amplifier inputs sat 6.5 mV above vcm in the hold, where the bottom-plate switches' charge leaves them, so the tail sat 5.7 mV above the replica's, whose input device is gated at vcm, and the control node settled 0.75 mV under the replica's vcmfb; and Cc held 0.6 mV less than the difference of vcm and vcmfb that the refresh puts on it. So a third of the common-mode limit at ss_hot goes to the reference before anything moves, and the bottom-plate switch of design review D3 bears on it.

A stiffer vbp
   Not kept. vbp carries about 22 pF of source gates from a 5 uA diode, with a time constant near 300 ns, which is why the function and settling benches warm up for 40 periods. With the diode at 40 uA (sixteen source fingers, a tail finger as its sink, its cascode at the same density), single-bench runs at 7b218a3, on the extracted switch pair with the other blocks' schematics, read the start-up at 0.41 us at ss_cold (1.91 us before) and the function bench's common mode 1.34 mV at ss_hot after 40 periods; but after 16 it read 2.01 mV, since the common-mode loop itself removes only about an eighth of its start's error each period, and settle_20m at ss_hot rose from 0.148 to 0.236 mV; with the boosted bottom-plate switches as well, the spectrum bench read 87.3 dBc at ss_hot against 100.3 dBc without it. The slow vbp filters the kicks that each hold puts on the sources' gates; at a time constant of tens of nanoseconds they come back within the hold.

Bench reading no branch current
   ngspice needs `save ... vsource#branch` before the control section can use `i(vsource)`, and a one-point `.ac` gives a scalar that can't be indexed. The bench saves the branches and reads the scalar directly.

Benches
-------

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
   In the whole run at ff_cold the gain bench read 10.3 dB at the 0 V level in imaging mode, and at the 1.98 V crossings its pinned operating point landed 0.9 V from the common mode held in the transient (op_cm_out_delta_mv 915), while the function and settling benches met their rows there. The correction that pins the control node grew without bound (100 times the common-mode error), so an operating point with the outputs' common mode 0.9 V off and the control node about 90 V away also solved the circuit. The correction is now bounded to 0.3 V, and at ff_cold the seven levels read 67.4 to 68.2 dB with the held common mode 0.005 mV from the operating point.

Settling runs cut at 30 minutes
   With the crossing and mismatch runs sharing the machine, the monitoring-mode settling runs of the whole run (16 us simulated, twice) passed signoff's 30-minute limit and were cut. The settling bench now has 60 minutes.

Settling samples missing from the mismatch record
   The first record of the mismatch run listed no settling figure per sample, because the record step matched places of the form "tt sample N" and the settling rows' places read "tt monitor=0 sample N". It now matches any place ending in "sample N", and lists only the rows that have samples. A tcltest case holds both.

An alter with two parameters
   The first stability run read a differential phase margin of 360 degrees, with the loop crossing 0 dB at 16 kHz. `alter vbreakn acmag=0.5 acphase=180` set the magnitude and silently dropped the phase, so the differential injection was a common-mode one. Each parameter now has its own alter line.

Pinned benches slowed by their inductors
   With the 1 GH pins present, the noise bench's transient had not finished after 4.5 CPU minutes, against about 1.5 without them. Each pin now goes through a bench switch that is open in the transient and closed for the operating point and the small-signal runs.

Power from a netlist measure
   A `.meas ... param=` that used the supply parameter, and then a control-section `let` on the netlist measures, gave no value. The bench now averages the supply power in the control section, over a window carried in as node voltages.

Common-mode figures moved by the tolerance
   The common-mode rows read the outputs against v(vcm) within a 0.1 ns kick that the next stage's bottom-plate switches put on vcm, so they depend on where ngspice's time points fall. function_common_mode at ss_cold read 2.71 mV at the default tolerance, 6.01 mV at reltol 1e-4 and 6.41 mV at 1e-5; settling_common_mode at ss_hot read 6.85 mV at the default tolerance and 1.96 mV at 1e-4; spectrum_common_mode at ss_hot read 4.93 mV at the default tolerance, 0.42 mV at 1e-4, and 3.72 mV with its warm-up doubled, which only moves the record's first sample. The function, settling and supply-rejection benches still run at the default tolerance, and the reading instant is not changed yet.

Spectrum record at the default tolerance
   At ss_cold the spectrum bench's largest spurs lay at bins that are no harmonic of the tone, at -75 to -85 dBc, and two runs of the same circuit with its elements in another order read 75.1 and 84.4 dBc. The bench now runs at reltol 1e-4, where ss_cold reads 82.7 dBc with the third harmonic largest. 1e-4 is not enough near -95 dBc: with its warm-up doubled (doc/warmup.rst) the SFDR moved by 0.78 dB at ss_hot and 0.56 dB at ff_cold, 64-sample windows of one 120-period run moved the third harmonic by 1.0 and 1.3 dB, and at reltol 1e-5 the windows at 40 and 80 periods agree within 0.06 dB (96.06 dBc at ss_hot, against 93.1 dBc at 1e-4). The bench is left at 1e-4, since 1e-5 doubles its run time; spectrum_warmup_doubled stands in signoff/pending.

Common mode read against a kicked vcm
   The common-mode rows read the outputs against the sampler's vcm pin at the falling edge of phi2e, where the benches' next stage opened its bottom-plate switches and dumped their charge into that same pin, behind its 100 ohm. The figures were a kick on vcm: at tt the function bench read 0.69 mV against vcm and 0.20 mV against the bench's quiet reference, in single-bench runs. The next stage now has its own 100 ohm branch from the reference (benches/fixture.spice), and every common-mode row reads the outputs against that quiet reference.

Common mode read at the hold edge
   Read against the quiet reference exactly at the falling edge of phi2e, the outputs' common mode still moved by about 1 mV within 0.1 ns, because the next stage's bottom-plate switches were already opening and their charge reached both outputs through its capacitors. The figure then depended on where the time points fell. The common mode is now read 0.2 ns before the edge, where it has been flat to 0.02 mV for 20 ns at tt; the held differential value is still read at the edge.

Rows named settled measured the warm-up
   The settled rows compared the first recorded sample's common mode with the record's mean, so they showed only whether the warm-up was long enough. Each now compares the common mode at the end of a normal hold with that at the end of a hold eight times longer. The settling bench has both holds for every recorded sample; the other benches stop their clock low after the record and run on through one long hold, read at the instant the normal hold would end and 3.5 periods later.

A larger largest step in monitoring mode
   With the largest step at 0.4 ns in monitoring mode (0.1 ns before), single-bench runs at tt moved function_common_mode_5m from 0.73 to 0.29 mV, function_5m from 0.257 to 0.271 mV, settling_common_mode in monitoring mode from 0.70 to 0.13 mV and settle_5m from 0.0021 to 0.0034 mV, and the power bench's common mode from 0.78 to 0.52 mV, though its power held to 0.001 mW. The function, settling and power benches keep 0.1 ns. At 0.05 ns the function bench read 0.45 mV and 0.188 mV, so at the default tolerance these figures are not settled to better than a few tenths of a millivolt with the step. The stability and noise benches, which read only the pinned hold state, held their figures within 0.01 degree and 0.02 uV at every corner with the larger step, and keep it.

Warm-up from the settled charge
   Every transient bench warmed up for 40 periods from the first operating point, which leaves the sensing capacitors 0.6 to 0.7 V off, so most of each whole-sampler run was the common-mode loop's start-up, which the startup row already shows. For the first nanosecond each bench now ties the control node to the replica's reference and the outputs to the bench's reference (benches/settled_start.spice), and the whole-sampler benches warm up for 16 periods. At tt, in single-bench runs, function read 0.8089 mV against 0.8129 mV after 40 periods from the operating point, settle_20m 0.02386 mV against 0.02386 mV, sfdr 90.27 dBc against 90.1 dBc in the CI run at bbb05ec (90.03 dBc in the CI run at a25b2ef, with KLU), and function_common_mode_settled 0.58 mV against 0.67 mV, which is the loop still settling after 40 periods from the operating point. signoff's compatibility mode takes the tie's dc value for the transient's first operating point, so the ties act over the first nanosecond of the transient rather than in that operating point; with 1 ohm ties the sensing capacitors charge in a few picoseconds.

Common mode read from the loop's start
   At ss_hot the function bench's common mode drifted from -4.4 to -1.8 mV over its sixteen recorded holds, in the circuit of a7490c3 and in the amplifier of the entry above alike, so function_common_mode (4.42 mV in the CI run at a7490c3) read the common-mode loop's start from the settled charge more than the holds: in single-bench runs at ss_hot, a warm-up of 40 periods read 1.83 mV and one of 80 periods 1.80 mV, and at tt 1.371 against 1.375 mV with 16. The settling bench at ss_hot read 6.46 mV with 40 periods against 8.86 mV with 16, and its settled figure 5.85 against 6.55 mV. The spectrum bench, whose tone near Nyquist slews every hold, read the same 4.85 mV at ss_hot with 16 and 32 periods (doc/warmup.rst), which is design review D2's slewing. The function and settling benches now warm up for 40 periods, as the plan asks of every transient bench; the spectrum, supply-rejection and power benches keep 16. The start is the bias bank's: in a run of the function bench at ss_hot with its inner nodes written out, vbp rose from 0.5672 to 0.5718 V over the first sixteen periods, with a time constant of about 300 ns, vbncas fell from 1.240 to 1.220 V, and the replica's vcmfb followed them from 0.9006 to 0.8812 V, which the common-mode loop copies to the outputs. vbp carries the gates of the pMOS sources, about 22 pF by their area, from a 5 uA diode, and the edges of each hold pump it away from its operating point, so its settled value is the switching's and no tie of the settled start can set it. Two recorded samples in the settling bench in place of four, one of each sign, gave settle_20m within 0.0001 mV at ss_cold but its settled common mode 4.28 against 4.85 mV, since the common mode goes on moving through the long holds, and were not kept.

Ties closed in every operating point
   The first ties were driven from a PWL source without a dc value, so the pinned operating points of the gain bench also had them closed, and the gains read 22 to 27 dB at tt. The source now has dc 0, which every operating point takes.

Settling warm-up simulated twice
   The settling bench ran the whole deck twice, once with the normal hold and once with the eight times longer one, and so simulated its warm-up twice. One run now has the warm-up, the recorded samples and then the same samples at the long hold. In steady alternation every sample of one sign is the same, so four recorded samples, two of each sign, now serve where eight did; settle_20m read 0.02385 mV at tt with four and 0.02386 mV with eight.

Stability read past the run's end
   With both levels in one transient, the second hold state was read at the transient's last instant, and ngspice's measure found it outside the record in monitoring mode. The transient now runs 1 ns past that instant.

Start-up at a 0.2 ns step
   The startup figure is read once a period. With a 0.2 ns largest step (0.1 ns before) it read 1.4559 us at tt and 1.90631 us at ss_cold, against 1.45595 and 1.90633 us, for about 55% of the CPU time.

KLU for the transient benches
   With `.options klu` the function bench's imaging run at tt gave the same held error and common modes within 0.0001 mV and took 61 s against 67 s. The whole-sampler transient benches, the start-up, hold-step and aperture benches use it; the noise, stability and gain benches, which run .noise or small-signal analyses, keep the default solver, since KLU breaks .noise.

Whole-sampler figures at the default tolerance
   The function, settling and power benches ran at ngspice's default tolerance with a 0.1 ns largest step, where their figures moved with the step (A larger largest step in monitoring mode, above). At reltol 1e-4, in single-bench runs, steps of 0.1 and 0.2 ns gave the function bench at tt 0.7375 and 0.7375 mV of held error, 1.374 and 1.375 mV of common mode and 0.604 and 0.603 mV settled, where the default tolerance had read 0.809, 0.483 and 0.577 mV; at ss_hot 1.5737 and 1.5740 mV, 4.422 and 4.422 mV, and 1.256 and 1.255 mV. In monitoring mode at tt steps of 0.1, 0.4 and 0.8 ns gave 0.1939, 0.1934 and 0.1921 mV of held error and 0.4334, 0.4339 and 0.4342 mV of common mode, against 0.257 and 0.734 mV at the default tolerance. The settling bench at 1e-4 read settle_20m 0.2319 and 0.2318 mV at ss_cold with 0.1 and 0.2 ns (0.2376 mV at the default tolerance in the CI run at a25b2ef), and in monitoring mode at tt settle_5m 0.0030, 0.0018 and 0.0069 mV with 0.1, 0.4 and 0.8 ns, with the common modes within 0.003 mV; at ss_hot in monitoring mode 0.1 and 0.4 ns gave the function bench 0.3962 and 0.3962 mV of held error and 1.040 and 1.044 mV of common mode, and the settling bench 0.0097 and 0.0087 mV of error and 1.485 and 1.491 mV of common mode. The power bench was run at 1e-4 with 0.4 ns in monitoring mode alone (0.343 mW and 0.453 mV of common mode at tt), not against 0.1 ns, and takes the function bench's steps. The three benches now run at 1e-4 with a 0.2 ns largest step, 0.4 ns in monitoring mode. In imaging mode that costs about a fifth more CPU time than before (150 against 124 s for the function bench at tt); in monitoring mode about 60% less (171 against 450 s).

Supply rejection read from the simulator's error
   At the default tolerance the supply tone at the held output was the simulator's own: the first mismatch sample read 60.6, 82.5 and 68.5 dB with largest steps of 0.1, 0.25 and 0.05 ns, and the CI run at a25b2ef gave 60.2 to 83.1 dB over the eight samples. At reltol 1e-4 the same sample reads 88.8, 88.2, 88.7 and 88.3 dB with 0.1, 0.25, 0.5 and 1 ns, its offset 0.936 mV at each and its common mode within 0.004 mV. The bench now runs at 1e-4 with a 1 ns step; with 0.5 ns it took about a third more CPU time than before (285 against 217 s). A warm-up of 8 periods in place of 16 moved the rejection by 0.01 dB but the settled common mode from 0.66 to 0.05 mV, because the long final hold then falls at another phase of the supply tone, and was not kept.

Spectrum record at a 0.2 ns step
   With a 0.2 ns largest step in place of 0.1 ns the spectrum bench read 89.91 dBc at tt and 82.67 dBc at ss_cold, against 90.03 and 83.39 dBc in the CI run at a25b2ef, with the common modes within 0.01 mV, in 47,600 time points against 66,000. The shift at ss_cold lies within the record's numerical floor (Spectrum record at the default tolerance, above). The model bench's transistor record is the same deck. In the CI run at a7490c3 the bench read 98.6 dBc at ss_hot and 93.8 dBc at ff_cold, against 94.6 and 94.7 dBc at a25b2ef: at ss_hot the largest spurs, near -99 dBc, are now the floor itself, and model_agreement there went from 0.1 to 3.4 dB, most of it the transistors' move (the model read 95.2 against 94.5 dBc). The record's step is kept, since the agreement record's setting is to be chosen from its shown floor (design review D4).

Model blocks at the step their figures need
   The gain block's transient only brings each level to its hold state and gives the slew: with a largest step of a hundredth of a period in place of a five-hundredth, the gains at tt held within 0.0001 dB, the held levels within 1.2 uV and the slew moved from 96.91 to 97.52 V/us, for 129 against 223 s. Two periods a level in place of three moved the gains at ss_hot by up to 0.017 dB and was not kept. A hold-step block of five periods a level (+L, +L, -L, -L, +L) in place of eight, reading the steps of -2L and +2L in the third and fifth periods, gave the errors of the eight-period block's last two periods within 1.8 uV at ss_cold (151.8 against 151.0 uV after 0.9 V), the same clock delay and a hold-start share of 0.00434 against 0.00444. Under the planted amplifier fault at ff_cold, though, its error after a 0.9 V step read 386 uV where the eight-period block had read 532 uV, and model_blocks_sfdr read 68.2 dBc and met its row: a faulty amplifier remembers more than the sample before, and only the steady alternation of the eight-period block's last periods, which the spectrum's tone near Nyquist has, shows it. The block keeps eight periods a level. Its largest step is now 0.2 ns in place of 0.1 ns, which held its errors within 0.3 uV, its clock delay within 0.4 ps and its hold-start share within 0.00003 at ss_cold, and under the fault at ff_cold read 532.3 against 532.4 uV and 62.57 dBc. The aperture block with a 0.25 ns step gave the delays of 0.1 ns within 0.5 ps at tt. The short model bench, model_blocks, no longer runs the noise block, since its record runs without noise.

Block benches longer than their figures
   The switch-stress bench ran three cycles of its 1 MHz input, which is coherent with the clock, so the second and third met the same clock phases as the first: one cycle after 200 ns gave the same largest stress and forward voltage within 0.1 mV at tt, ss_cold, ss_hot and ff_cold at 1.98 V. The switch-resistance bench read each level in the second on phase of an 80 ns run; the first on phase of a 30 ns run gives every resistance within 0.001 ohm and both spreads within 0.001%, since the operating point, with phase 1 off, charges the boost capacitors as each off phase does. The clock-gap bench read the third period of a 160 ns run; the second period of a 110 ns run gives the same gaps within 0.1 ps at ss_hot. The start-up bench with a 2 ns largest step reads 1.4559 us at tt and 1.9064 us at ss_cold, against 1.4559 and 1.9063 us with 0.1 ns. A 10 ps step in the clock-gap bench moved the gaps by 0.8 ps, a 0.05 ns step in the switch-resistance bench moved the resistances by 0.3%, and a 0.05 ns step in the track-capacitance bench moved its capacitance by 0.26%; none was kept.

Steps and warm-ups held to their figures
   Single-bench runs at ss_hot, ss_cold, tt and ff_cold, eight at a time, on the extracted switch pair with the other blocks' schematics, compared each change with the CI run at 356ac2b. The function bench in imaging mode with a 0.4 ns largest step in place of 0.2 ns gave the held error within 4.4 uV and the common modes within 3.5 uV, in 127 against 167 CPU-seconds a run. In monitoring mode a warm-up of 32 periods in place of 40 with a 0.8 ns step in place of 0.4 ns gave the held error within 0.3 uV and the common mode within 3 uV, in 140 against 214 s; the settled common mode moved from 0.157, 0.195, 0.102 and 0.067 mV to 0.243, 0.290, 0.153 and 0.100 mV at ss_hot, ss_cold, tt and ff_cold, since the last sample, which the long hold holds, now lies at the tone's peak (at ss_hot, 80 periods read 0.054 mV and 28 periods 0.085 mV, where that sample lies nearer zero). Warm-ups of 10 and 20 periods read that bench's common mode 0.44 and 0.03 mV high at ss_hot. The settling bench in monitoring mode with 32 periods gave its errors within 4.5 uV and its common modes within 0.008 mV, in 175 against 222 s; with 10 periods its common mode read 2.15 against 1.17 mV at ss_hot, and with 28 and 30 periods the run at ss_cold stopped with the time step too small on a rising clock edge of the long holds. The power bench with 0.4 and 0.8 ns in place of 0.2 and 0.4 ns gave the power within 0.00001 mW and its common modes within 0.001 mV at tt. The stability and noise benches with a 0.4 ns step in imaging mode in place of 0.1 ns gave the phase margins within 0.01 degree, the crossover within 0.06%, the loop gain at 10 kHz within 0.02 dB and the noise within 0.01 uV at ss_cold and ff_cold, in about 30% less time. These are kept. Not kept: the settling bench in imaging mode at 0.4 ns, whose error at ff_cold read 0.0098 against 0.0009 mV and at tt 0.0216 against 0.0280 mV; the hold-step block at 0.4 ns, whose largest error at tt read 14.13 against 12.78 uV and moved model_blocks_sfdr from 97.26 to 98.24 dBc; the start-up bench at 5 ns, which read 1.5059 against 1.4559 us, one period later; and, since they took the same CPU time, the gain block at a fiftieth of a period (97 against 101 s at ss_cold, gains within 0.0001 dB), supply rejection at 2 ns (182 against 185 s), and a `.save` of only the written vectors in the function bench.

Sign-off run over its budget
   The run of `.ci/run` on a clean clone of commit a25b2ef took 4041 s on 8 cores (7258 s at bbb05ec), and `make cputime` gave 470 CPU-minutes: 411 in the main runs and 59 in the fault reruns, against 240 CPU-minutes and 30 minutes. Three causes remain. The model benches take 251 of them: the bench model 130, with its own transistor record (35) and both modes' gain blocks (32); model_blocks 62, and again 59 under the planted fault, where its hold-step block alone is 23. The monitoring-mode function, settling and power runs keep their 0.1 ns step (A larger largest step in monitoring mode, above), 30 CPU-minutes of the function bench alone. And every run took 1.6 to 1.8 times the CPU time it takes alone, since signoff runs eight beside each other and the model benches a second deck each: the function bench's imaging run at tt took 2.0 CPU-minutes in the run and 1.1 alone, the spectrum record 8.8 and 5.3 beside fewer runs. signoff starts its runs in the order of the rows, so the model bench, first needed by the locked model_agreement row, starts only after the other locked rows' runs, a third of the way into the run. The next cuts are the hold-step block's levels and the model_blocks bench's duplicate of the model bench's imaging blocks. With the changes of the entries above (the transient benches at reltol 1e-4 and the largest step their figures hold at, the block benches cut to the span their figures read, and model_blocks without its noise block), the run of `.ci/run` on a clean clone of commit a7490c3 took 1740 s and 203.2 CPU-minutes, 180.4 in the main runs and 22.8 in the fault reruns, within the budget. Not all of the fall is the benches': the stability bench, which did not change, took 6.9 CPU-minutes against 10.8 at a25b2ef, so the machine ran these decks about a third faster than in the earlier run. The model benches now take 105 CPU-minutes of the run (model 57, model_blocks 24 and its fault rerun 23), and the longest whole-sampler runs are the eight supply-rejection samples (26 CPU-minutes). The function and settling benches then needed a warm-up of 40 periods (Common mode read from the loop's start, above): at 823c587 the run took 1870 s and 231.2 CPU-minutes. With the start-up bench at a 2 ns step, supply rejection at 1 ns and model_blocks_sfdr moved to the head of the project's rows, so that the short model bench runs beside the model bench in place of after it, the run at 356ac2b took 1908 s and 236.9 CPU-minutes: the model bench's transistor record took 18.5 CPU-minutes against 16.4 beside more runs, and the packing was already 96% of 8 cores. At about 237 CPU-minutes 8 cores can't finish in 30 minutes. With the steps and warm-ups of the entry above, and the tcltest suite and the switch pair's configuration run beside the sampler's, the run of `.ci/run` on a clean clone of commit 67abf22 took 1787 s and 222.2 CPU-minutes, 192.9 in the main runs and 29.3 in the fault reruns, within both budgets: the main runs took 1528 s against 1644 s, and the fault reruns 254 s against 217 s, since the hold-step block under the planted fault took 12.5 CPU-minutes against 10.1 in the run before. The margin to 30 minutes was 13 s, under the third by which the same decks' CPU time has varied between runs. With the short model bench's hold steps at three levels (Short model bench with three hold-step levels, above), the run at 39cb504 took 1904 s and 234.5 CPU-minutes: the fault reruns fell to 187 s and 20.0 CPU-minutes, but the main runs took 1710 s and 214.5 CPU-minutes, since the same decks took 10 to 30% more CPU time than at 67abf22 (supply rejection 29.3 against 23.4, the spectrum bench 18.6 against 14.3 CPU-minutes) with no other simulation of the project running. At about 235 CPU-minutes the run can't hold 30 minutes on such a day; ci_wall_time stands in signoff/pending again.

Sampling network
----------------

Switches over 300 ohm at ss_cold
   The first flip and bottom-plate transmission gates (12/0.15 um nMOS with 36/0.35 um pMOS, and 10/0.15 with 20/0.35) gave 522 and 864 ohm at ss_cold, 1.62 V. Flip gates of 24/0.15 and 72/0.35 um and bottom-plate gates of 36/0.15 and 72/0.35 um now give 260 and 238 ohm there.

Bottom-plate switches boosted, first cut
   Not merged yet; on branch bottom-switch-boosted (commit eb8099b). The transmission gates gave way to switch_side's bootstrapped topology with vcm as its input (circuit/bottom_switch.spice: a 12/0.15 um low-vt nMOS on a 0.47 pF boost capacitor), whose gate tracks 1.50 V above the plate at ss_cold and 1.78 V at ff_cold. In single-bench runs at 7b218a3 on the extracted switch pair, the bottom-plate resistance read 78 ohm at ss_cold (238 before), its gate fell 0.29 to 0.62 ns ahead of the input switch's, and the function bench's held error read 0.83 mV at ss_cold (1.91 before) and 0.94 mV at ss_hot (1.57), its common mode 1.11 mV at ss_hot (1.83), the spectrum bench 83.6 dBc at ss_cold (82.7) and 100.3 dBc at ss_hot (98.6) with its common mode 3.84 and 4.12 mV (4.10 and 4.85), so at ss_cold the largest spur is not the bottom-plate switch's. switch_stress at 1.98 V rose to 1.996 V at ss_hot, 4 mV under its limit, gap_phi2_phi1 fell to 0.541 ns at ff_cold, and the whole-sampler runs took about 8% more CPU time (the spectrum bench 242 against 224 s at ss_cold), which the 30-minute run has no room for yet. The model, gain, settling, supply-rejection, noise, stability, power and start-up benches were not run on it. Three failures on the way: a 0.3 pF boost capacitor with switch_side's discharge let t fall 0.31 V under vdd at turn-on and forward-biased mp5 (0.47 pF and a 6/3 um discharge fixed it); a 3 by 3 um capacitor on kick let phi1e's Miller kick take kick 23 mV past vdd, to 2.003 V at 1.98 V (5 by 5 um fixed it); and a 3 by 3 um c4 pulled p so far under b at turn-on that mp2 saw 2.035 V (2 by 2 um, with mp4 back at 6 um, fixed it). With the third output stage of the entry Sources above the tail, cascodes at double density, as well, the function bench read 1.34 mV of common mode at ss_hot and 1.03 mV at ss_cold, and the settling bench 0.99 mV (settled 0.78 mV) and settle_20m 0.138 mV at ss_hot, all met; but the spectrum bench read 4.93 mV at ss_hot and 4.30 mV at ss_cold, against 1.10 mV at ss_cold with that output stage alone, where the record's common mode fell from -4.9 to -1.2 mV over its first 24 samples at ss_hot and from -4.3 to -0.6 mV over its first 40 at ss_cold, and then stayed within 0.5 mV, whatever the sample's level: the spectrum bench's 16-period warm-up leaves this circuit's start in the record, and its figure reads that start. In the circuit of 67abf22 the record at ss_hot also opens 4.6 mV off and recovers to 2.4 mV in ten samples, but its largest reading, 4.85 mV, lies at a peak of the tone's envelope in the record's middle. With the spectrum bench's warm-up at 40 periods (`--at warmup=40`; the three changes together are on branch combined-output-bottom, commit 49bfc53), the combined circuit read 1.18, 0.92, 0.82 and 0.50 mV of common mode at ss_hot, ss_cold, tt and ff_cold, all under the 2 mV row, settled 0.88 mV at most, and SFDR 89.3, 82.6, 88.7 and 93.5 dBc. The same circuit's settling bench read 0.87, 0.66 and 0.22 mV of common mode at ss_cold, tt and ff_cold (settled 0.49, 0.25 and 0.40 mV, settle_20m 0.176 mV at ss_cold), and its function bench 0.72 and 0.43 mV at tt and ff_cold, so with the figures above every imaging-mode common-mode row but supply rejection's, which was not run, is met at the four corners in single-bench runs; the gain, noise (192 uV at ss_hot with that output stage), stability, power, start-up and monitoring-mode runs, and the run budget for a switch and a warm-up that cost more, are still to be shown.

Model and model bench
---------------------

Real ports and strings in Icarus
   A `case` on a `string` failed at run time in vvp ("%load/v error: Net arg not a signal?"), the escape "\r" was read as a plain r, so the name switch_resistance_ohm was split at its r, and `$finish(3)` warned and exited 0. The model compares strings with `==`, tests control characters by byte code, and stops with `$fatal(1, ...)`, whose exit status a test checks.

Model too slow at a 10 ps step
   vvp takes 1 to 4 us per statement or call, and the first model, with a 10 ps step and a straight line between grid points, took 10 to 15 s for a 64-sample record. Between grid points the input is now the parabola through the last three values, for which the track equation has an exact solution, so a 50 ps step is 0.3 nV from a 10 ps one and a 64-sample record takes about 2 s.

Inner node on the extraction
   The model bench's first run stopped in the switch resistance deck, which read the boosted gate by its hierarchical name. signoff renames such names for an extracted cell, but a command bench's own decks see the extraction's names. The deck reads no inner node; the input_switch bench reports the boost.

Static transfer read against the next level
   The gain bench changes its level a quarter period into a hold, and the first printout of the held output less the input took the level at the end of the hold, which is the next one; the transfer it gave the model was 50 mV off. The level is now read half a period earlier, at the sampling edge of the hold being read.

Both modes required by the model
   The model bench measures the imaging mode only, and the first model stopped because the parameter file had no monitoring set. A mode may now be left out whole, and a clock in that mode stops the model with a message.

Table arguments refused by Icarus
   The first shared least-squares fit passed each coefficient table to a task as an unpacked array, which Icarus 13 refuses ("subroutine ports with unpacked dimensions are not yet supported"). The fits now share one two-dimensional coefficient array, indexed by the fit: each mode's transfer, then the aperture.

Block runs all at once
   The model bench first started all its twelve block decks together. Four corners of it beside other runs put some thirty ngspice runs on the machine, each got a fraction of a core, and one corner took 55 minutes, against the bench's 60-minute time-out; in CI the other benches, whose time-out is 30 minutes, would have slowed as much. The blocks now queue, longest first, and run at most three at once, and the bench's time-out is 150 minutes; in the CI run at bbb05ec it took about 50 minutes at each corner.

A deck parameter named pi
   ngspice's parameter expressions do not know pi, and the aperture deck's slope failed to parse; it is written out as a number.

Model agreement, first attempt
   The model from the static transfer (a least-squares cubic through the gain bench's seven held levels), slewing at the gain bench's slew rate from the output at the start of the hold, linear settling at the stability bench's crossover, and the track RC from the switch resistance over 0.55 to 1.25 V, read 103.2, 100.2, 93.6 and 107.8 dBc at tt, ss_cold, ss_hot and ff_cold, against the transistors' 96.1, 84.4, 96.5 and 90.8 dBc on the same record: gaps of 7.1, 15.8, 2.9 and 17.0 dB, in single-bench runs of the model bench. At tt the transistors' largest spur is the third harmonic over non-harmonic spurs at -98 to -100 dBc. At ss_cold the spurs lay at odd bins that are no harmonic of the tone, and the same circuit in the spectrum bench's own run, with its elements in another order, read 75.1 dBc with spurs at other bins: at ngspice's default tolerance the record's floor is -75 to -85 dBc there. A run at reltol 1e-4 reads 82.7 dBc at ss_cold, with the third harmonic at -83.1 and the fifth at -88.0 dBc over a -97 dBc floor, while the gain bench's held transfer at DC, with every hold starting from zero and so with its slewing and settling in it, gives -100 dBc there. The same run, reading the charge on the sampling capacitors 0.2 ns after phi1 falls, puts the third harmonic at -88.4 dBc already there, and the hold adds to it and brings the fifth at -87.6 dBc: both terms appear at the tone's frequency and not at DC. The model carries the sampling phase only as a linear RC with the switch's DC on-resistance and a fixed capacitance, and the hold only as the DC transfer with slewing and one time constant; the next attempts are a block run of the sampling phase at the tone's frequency over the input range, and a hold that starts from the charge the load kept from the previous sample. model_agreement stays in signoff/pending.

Model agreement, second attempt
   A block run, benches/aperture.sp, crosses seven levels from -0.45 to +0.45 V at the expected sampling edge with ramps of both signs at the tone's largest slope; half the ramps' held difference over the slope is the delay of the real sampling instant at each level, and the track's lag added to it gives the model's aperture there. The model takes the sample at the aperture of zero input and moves it along the input's slope to the aperture at its own level, a least-squares cubic through the seven. At ss_cold the aperture is -552.7 ps against -553.8 ps from the phase of the spectrum record, and it spreads by only 1.4 ps over the levels; the model's SFDR there moved from 100.2 to 97.6 dBc against the transistors' 82.2 dBc, a gap of 15.5 dB. Two faults of the first version were found on the way: the lag was subtracted where it adds, which put the aperture 290 ps early, and each ramp followed the previous level's, so the hold's error after that step (the third attempt) read as up to 2.7 ps of spread; each level now starts with a period held still.

Model agreement, third attempt
   The load keeps the previous sample, so each hold starts from the charge of the sample before, which the gain bench's levels, held still, never see. A block run, benches/hold_steps.sp, holds each of five levels still and then alternates its sign, so that the last two samples follow steps of +2L and -2L; their difference from the same level held still is the hold's error after the step. At ss_cold it grows from 24 uV after a 0.1 V step to 91 uV after 0.9 V, a compressive curve whose odd part the spectrum record's tone near Nyquist, stepping by nearly twice the input each sample, meets in full. The model adds it to each held value, interpolated over the step from its previous sample. At ss_cold the model then read 89.1 dBc against the transistors' 82.2 dBc in single-bench runs. In the CI run at bbb05ec the gap is 8.6 dB at tt, 6.2 dB at ss_cold, 0.5 dB at ss_hot and 7.8 dB at ff_cold, against 7.1, 15.8, 2.9 and 17.0 dB before the second and third attempts; the model's third harmonic stays 6 to 9 dB under the transistors' at the three corners that miss. An ideal switch that froze the spectrum bench's input through each hold left the transistors at 82.2 dBc, so the input's movement past the open switch is not what remains. The transistors' own figure is not settled either: at ss_hot, reltol 1e-5 reads 96.1 dBc where the bench's 1e-4 reads 93.1 dBc. model_agreement stays in signoff/pending with these three attempts.

Block runs without signoff's compatibility mode
   The model bench wrote its own .spiceinit for its block runs without signoff's `set ngbehavior=hsa`, so its gain block read 71.04 dB at 0 V at tt where the ota_gain bench read 70.03 dB, and 210.5 against 230.8 uV of held error at -0.5 V. The block runs now use the same mode, and the model's SFDR at tt moved from 98.62 to 97.49 dBc in single-bench runs. At ss_cold the hold's error after a 0.9 V step grew from 91 to 151 uV with it (the block's eight periods a level gave 91.1 uV without the mode, as fourteen had), and in the CI run at a25b2ef model_agreement reads 10.0 dB there against 6.2 dB at bbb05ec, 8.1 against 8.6 dB at tt, 0.1 against 0.5 dB at ss_hot and 6.9 against 7.8 dB at ff_cold.

Blocks simulated longer than the model reads
   The model's gain, stability and noise blocks warmed up for 40 periods from the first operating point, the gain block held each of its seven levels for ten periods, the stability block ran a separate transient for each level, and the hold-step block held 14 periods a level. They now start from the settled common-mode charge with a warm-up of 6 periods (10 for the stability and noise blocks), hold three periods a level, step both stability levels within one transient, and hold eight periods a level (two still at each sign, then four alternating). With 6 periods the stability and noise benches' pinned common mode at ss_hot lay 5.97 mV from the transient's, where the ties leave the sensing capacitors about 25 mV from their settled charge; with 10 it lies 2.68 mV away in the CI run at a25b2ef, against 0.31 mV after 40 periods from the operating point, and the noise there reads 144.1 uV as before. In single-bench runs at tt the gains moved by at most 0.001 dB, the stability margins by at most 0.014 degree and the noise by under 0.01 uV. The clock delay and the flip's hold-start share now come from the hold-step block's alternating samples, which the bench without the transistor record also has: 1.5755 ns and 0.0042 at tt, against 1.5757 ns and 0.0041 from the spectrum record. With these changes and before the compatibility mode above, the model's SFDR at tt moved from 98.44 to 98.62 dBc and its largest step error from 14.5 to 12.5 uV.

Amplifier fault on the whole model bench
   The planted amplifier fault reran the whole model bench at four corners, its transistor spectrum record included. The model now also runs as a bench of its own, model_blocks, from the imaging mode's blocks without the record and without the aperture ramps, and the fault is aimed at its row, model_blocks_sfdr. A first short bench took the hold path alone, with the sample at the clock edge and no step memory or hold-start share; under the fault it read 62.2, 48.5 and 53.9 dBc at tt, ss_cold and ss_hot but 69.5 dBc at ff_cold, over the row's 66 dBc, because at 1.98 V the fault's bend of the transfer is small and what it does to the hold after a step from the previous sample is the larger part. The hold-step block is therefore in the short bench.

Gain bench run twice
   The ota_gain bench and the model bench each ran the gain block at every corner in both modes. The amplifier's gain rows now read the model bench's own gain block, the worse of the two modes for each row and both modes printed, and the ota_gain bench is gone from the sign-off configuration; the crossing run takes the model bench in its place.

Short model bench with three hold-step levels
   The planted amplifier fault reruns model_blocks at four corners after the main runs, and its hold-step block was the longest of them (12.5 CPU-minutes, 3.2 minutes a run, in the CI run at 67abf22). With the steps at 0.1, 0.5 and 0.9 V in place of 0.1 to 0.9 V in five levels, in single-bench runs of model_blocks at 7b218a3 (the model, from block runs on the extracted switch pair with the other blocks' schematics), the block took 108 to 126 CPU-seconds against about 170 in single-bench runs, and model_blocks_sfdr read 98.3, 100.9, 94.3 and 107.1 dBc at tt, ss_cold, ss_hot and ff_cold, against 97.3, 95.0, 95.5 and 104.7 dBc with five levels: the model interpolates its step-error table, and a coarser table moves its spurs by up to 6 dB. Under the fault it read 37.7, 30.1, 33.8 and 60.5 dBc (38.8, 32.5, 35.3 and 62.6 with five levels), under the row's 66 dBc at every corner. The short bench keeps three levels; the model bench, whose figure model_agreement compares with the transistors, keeps five.

Slope term of the sampling instant at reltol 1e-4
   Not merged yet; on branch aperture-slope-ramps (commit 65f92c4). The aperture block gained ramps through level 0 at 0.25, 0.5, 0.75 and 1.0 of the tone's largest slope after its seven levels, and the model bench a least-squares fit of their delays to d0 + k2 s^2 and the third harmonic k2 A^2 w^3 / 4. In model-bench runs at 7b218a3, on the extracted switch pair with the other blocks' schematics, the fit at the block's reltol 1e-4 is numerical noise: at ss_cold it read k2 = 2.16e-27, 1.49e-27, 3.83e-27 and 2.78e-27 s^3/V^2 with largest steps of 0.25, 0.1, 0.05 and 0.025 ns, against 2.70e-27 at reltol 1e-6; at 1e-5 and 0.25 ns it read 2.58e-27 and -90.6 dBc (design review D3: 2.67e-27 and -90.3 dBc), for 177 against 106 CPU-seconds a run. The seven levels' delays are noise at 1e-4 as well: their spread at ss_cold read 2.48 ps, and 0.55 to 0.60 ps at finer tolerances, and with the aperture block at 1e-5 the model bench read sfdr_model_dbc 95.03 against 91.56 dBc and model_agreement 12.36 against 8.90 dB at ss_cold. A first cut of the deck ran the index ramp on to the new end, which moved the levels' ramps by up to 3 ps and sfdr_model_dbc from 91.56 to 91.71 dBc; the index now keeps its corner at the end of the levels, and the levels are as before.

Records moved from the README
-----------------------------

Crossings, warm-up, mismatch and model agreement at bbb05ec
   switch_stress and switch_well_forward held at 1.62 and 1.98 V at every corner and at every crossing (doc/crossings.rst, run at commit e3ca35b), where only the function bench's common mode missed, by 0.04 and 0.11 mV. Each hold still opened with a common-mode step of several millivolts, from slewing with a tail current above each pMOS source, and every common-mode row read the outputs against vcm within a kick that the next stage's bottom-plate switches put on vcm, so its figure moved with the simulator's tolerance; six common-mode rows stayed open, and the differential rows were met. An amplifier with its pMOS sources at 1.25 times the tail and a capacitor on vcm met the common-mode rows in the benches it was run on (Hold-start common-mode step, sources above the tail). The spectrum bench with its warm-up doubled (doc/warmup.rst) agreed within 0.5 dB at tt and ss_cold and missed by 0.78 and 0.56 dB at ss_hot and ff_cold, where reltol 1e-4 does not fix the third harmonic near -95 dBc to that. The 16-sample mismatch run (doc/mismatch.rst) was made at commit 6a33797, before the last switch change; it met sfdr (73.96 dBc worst) and settle_20m (0.045 mV worst) in every sample, with an offset sigma of 1.05 mV. With the hold's error after a step from the previous sample added to the model, the gap to the transistors at ss_cold fell from 15.5 to 7.0 dB, and model_agreement still missed after the three attempts above.

Wall time of the whole run at bbb05ec
   The whole run of `.ci/run` on a clean clone of commit bbb05ec took 7258 s on 8 cores, far longer than the 30 minutes that CI aimed at. The model bench then ran twelve block decks, at most three at once, and the transistors' spectrum record at each corner, and again at each corner under the planted amplifier fault (about 50 and 30 minutes of the run); the spectrum record runs at reltol 1e-4, and the monitoring-mode settling runs are long.
