Design failures
===============

Each entry gives what went wrong while the first circuit was built, its cause and the fix. Its figures come from single-bench `signoff sim` runs on the schematic, at tt unless a corner is named, and the entry on settling and SFDR at 1.62 V from the first whole run.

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

Bench reading no branch current
   ngspice needs `save ... vsource#branch` before the control section can use `i(vsource)`, and a one-point `.ac` gives a scalar that can't be indexed. The bench saves the branches and reads the scalar directly.

Benches
-------

An alter with two parameters
   The first stability run read a differential phase margin of 360 degrees, with the loop crossing 0 dB at 16 kHz. `alter vbreakn acmag=0.5 acphase=180` set the magnitude and silently dropped the phase, so the differential injection was a common-mode one. Each parameter now has its own alter line.

Pinned benches slowed by their inductors
   With the 1 GH pins present, the noise bench's transient had not finished after 4.5 CPU minutes, against about 1.5 without them. Each pin now goes through a bench switch that is open in the transient and closed for the operating point and the small-signal runs.

Power from a netlist measure
   A `.meas ... param=` that used the supply parameter, and then a control-section `let` on the netlist measures, gave no value. The bench now averages the supply power in the control section, over a window carried in as node voltages.

Sampling network
----------------

Switches over 300 ohm at ss_cold
   The first flip and bottom-plate transmission gates (12/0.15 um nMOS with 36/0.35 um pMOS, and 10/0.15 with 20/0.35) gave 522 and 864 ohm at ss_cold, 1.62 V. Flip gates of 24/0.15 and 72/0.35 um and bottom-plate gates of 36/0.15 and 72/0.35 um now give 260 and 238 ohm there.
