Design failures
===============

Each entry gives what went wrong while the first circuit was built, its cause and the fix.

Clock generator
---------------

Gaps far too small with minimum-length chains
   The first cut gave a 0.19 ns early gap and a 0.44 ns non-overlap gap at tt, because each minimum-length stage is only about 25 ps. One long-channel inverter ahead of the early tap (L 0.7 um) and one in the early-gap chain (L 0.5 um) now set the gaps, in place of many more stages.

Phase 2's early gap shorter than phase 1's
   Its outputs are lighter, so its main path was faster (0.30 against 0.35 ns). A larger phi2e driver did not help. A smaller inverter and pass gate ahead of the phi2 drivers now match the two.

Complements up to 55 ps off their phases
   A pass gate alone does not follow the inverter's rise and fall asymmetry. A weak cross-coupled inverter pair across each driver pair's inputs brings the skew under 40 ps at tt. It added 0.1 ns to the gap, which a shorter long channel ahead of the early tap took back.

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

Bench reading no branch current
   ngspice needs `save ... vsource#branch` before the control section can use `i(vsource)`, and a one-point `.ac` gives a scalar that can't be indexed. The bench saves the branches and reads the scalar directly.

Sampling network
----------------

Switches over 300 ohm at ss_cold
   The first flip and bottom-plate transmission gates (12/0.15 um nMOS with 36/0.35 um pMOS, and 10/0.15 with 20/0.35) gave 522 and 864 ohm at ss_cold, 1.62 V. Flip gates of 24/0.15 and 72/0.35 um and bottom-plate gates of 36/0.15 and 72/0.35 um now give 260 and 238 ohm there.
