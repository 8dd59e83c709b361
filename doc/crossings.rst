Crossing runs
=============

The tables below were written by tcl/record.tcl from the runs of `make crossings` at commit b61c6ee. Each run is `signoff sim` of sweeps/crossings.toml at one crossing of the specification's ranges, with each block's shortest bench. A figure is the worst over the run's conditions, and the status is signoff's, which says where a figure comes from the schematic; the others come from the extraction of the drawn switch pair.

ss at 0 C and 1.98 V
--------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - held differential output against the sampled input, 20 MS/s, typical corner
     - at most 5
     - 0.69702 mV
     - ss_cold_high_supply
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.69702 mV
     - ss_cold_high_supply
     - met on the schematic
   * - model SFDR against the transistors' SFDR on the same 64-sample record
     - at most 3
     - 0.0063244 dB
     - ss_cold_high_supply
     - met on the schematic
   * - SFDR of the model on a coherent 1024-sample record, 0.9 Vpp near Nyquist at 20 MS/s
     - at least 72
     - 94.245 dBc
     - ss_cold_high_supply
     - met on the schematic (stretch)
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.2394 mV
     - ss_cold_high_supply monitor=1
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench
     - at most 2
     - 0.33478 mV
     - ss_cold_high_supply
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench
     - at most 2
     - 0.50417 mV
     - ss_cold_high_supply
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench in monitoring mode
     - at most 2
     - 0.51564 mV
     - ss_cold_high_supply monitor=1
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench in monitoring mode
     - at most 2
     - 0.20023 mV
     - ss_cold_high_supply monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 22.183 ohm
     - ss_cold_high_supply
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 3.9443 %
     - ss_cold_high_supply
     - met
   * - flip switch on-resistance, largest over 0.65 to 1.15 V
     - at most 300
     - 100.98 ohm
     - ss_cold_high_supply
     - met on the schematic
   * - bottom-plate switch on-resistance at 0.9 V
     - at most 300
     - 43.426 ohm
     - ss_cold_high_supply
     - met on the schematic
   * - largest voltage between two terminals of any switch device, full-scale input
     - at most 2
     - 1.9941 V
     - ss_cold_high_supply vdd=1.98
     - met
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.20349 V
     - ss_cold_high_supply vdd=1.98
     - met
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 70.244 dB
     - ss_cold_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 70.635 dB
     - ss_cold_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 71.635 dB
     - ss_cold_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output 0 V
     - at least 66
     - 72.012 dB
     - ss_cold_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 71.635 dB
     - ss_cold_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 70.634 dB
     - ss_cold_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 70.244 dB
     - ss_cold_high_supply
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, gain block, the larger of the two modes
     - at most 1
     - 0.0092977 mV
     - ss_cold_high_supply
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels and the two modes, gain block
     - at most 0.05
     - 0.0006259 dB
     - ss_cold_high_supply
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities, imaging mode
     - no limit
     - 88.982 V/us
     - ss_cold_high_supply
     - measured on the schematic (stretch)
   * - the same in monitoring mode
     - no limit
     - 16.267 V/us
     - ss_cold_high_supply
     - measured on the schematic (stretch)
   * - SFDR of the model on the spectrum bench's 64-sample record, parameters from this corner's block runs
     - at least 66
     - 94.402 dBc
     - ss_cold_high_supply
     - met on the schematic
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.33833 ns
     - ss_cold_high_supply
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.76568 ns
     - ss_cold_high_supply
     - met on the schematic
   * - phi2e and phi2eb fully off before the first edge of phi2 and phi2b turning off
     - at least 0.2, at most 1.5
     - 0.3511 ns
     - ss_cold_high_supply
     - met on the schematic
   * - phase 2 fully off to the first edge of phase 1 or its early phase
     - at least 0.5, at most 1.5
     - 0.7885 ns
     - ss_cold_high_supply
     - met on the schematic

ff at 85 C and 1.62 V
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - held differential output against the sampled input, 20 MS/s, typical corner
     - at most 5
     - 0.85637 mV
     - ff_hot_low_supply
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.85637 mV
     - ff_hot_low_supply
     - met on the schematic
   * - model SFDR against the transistors' SFDR on the same 64-sample record
     - at most 3
     - 9.0114 dB
     - ff_hot_low_supply
     - missed on the schematic
   * - SFDR of the model on a coherent 1024-sample record, 0.9 Vpp near Nyquist at 20 MS/s
     - at least 72
     - 94.322 dBc
     - ff_hot_low_supply
     - met on the schematic (stretch)
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.20692 mV
     - ff_hot_low_supply monitor=1
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench
     - at most 2
     - 3.2224 mV
     - ff_hot_low_supply
     - missed on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench
     - at most 2
     - 1.4005 mV
     - ff_hot_low_supply
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench in monitoring mode
     - at most 2
     - 2.6987 mV
     - ff_hot_low_supply monitor=1
     - missed on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench in monitoring mode
     - at most 2
     - 0.1173 mV
     - ff_hot_low_supply monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 31.499 ohm
     - ff_hot_low_supply
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 6.2141 %
     - ff_hot_low_supply
     - met
   * - flip switch on-resistance, largest over 0.65 to 1.15 V
     - at most 300
     - 114.78 ohm
     - ff_hot_low_supply
     - met on the schematic
   * - bottom-plate switch on-resistance at 0.9 V
     - at most 300
     - 92.517 ohm
     - ff_hot_low_supply
     - met on the schematic
   * - largest voltage between two terminals of any switch device, full-scale input
     - at most 2
     - 1.9923 V
     - ff_hot_low_supply vdd=1.98
     - met
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.27907 V
     - ff_hot_low_supply vdd=1.98
     - met
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 64.764 dB
     - ff_hot_low_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 65.506 dB
     - ff_hot_low_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 66.938 dB
     - ff_hot_low_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output 0 V
     - at least 66
     - 67.388 dB
     - ff_hot_low_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 66.938 dB
     - ff_hot_low_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 65.488 dB
     - ff_hot_low_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 64.746 dB
     - ff_hot_low_supply
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, gain block, the larger of the two modes
     - at most 1
     - 0.060202 mV
     - ff_hot_low_supply
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels and the two modes, gain block
     - at most 0.05
     - 7.5776e-05 dB
     - ff_hot_low_supply
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities, imaging mode
     - no limit
     - 105.83 V/us
     - ff_hot_low_supply
     - measured on the schematic (stretch)
   * - the same in monitoring mode
     - no limit
     - 20.116 V/us
     - ff_hot_low_supply
     - measured on the schematic (stretch)
   * - SFDR of the model on the spectrum bench's 64-sample record, parameters from this corner's block runs
     - at least 66
     - 94.336 dBc
     - ff_hot_low_supply
     - met on the schematic
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.453 ns
     - ff_hot_low_supply
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.86585 ns
     - ff_hot_low_supply
     - met on the schematic
   * - phi2e and phi2eb fully off before the first edge of phi2 and phi2b turning off
     - at least 0.2, at most 1.5
     - 0.4124 ns
     - ff_hot_low_supply
     - met on the schematic
   * - phase 2 fully off to the first edge of phase 1 or its early phase
     - at least 0.5, at most 1.5
     - 0.8948 ns
     - ff_hot_low_supply
     - met on the schematic

ff at 85 C and 1.98 V
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - held differential output against the sampled input, 20 MS/s, typical corner
     - at most 5
     - 0.55795 mV
     - ff_hot_high_supply
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.55795 mV
     - ff_hot_high_supply
     - met on the schematic
   * - model SFDR against the transistors' SFDR on the same 64-sample record
     - at most 3
     - 9.3042 dB
     - ff_hot_high_supply
     - missed on the schematic
   * - SFDR of the model on a coherent 1024-sample record, 0.9 Vpp near Nyquist at 20 MS/s
     - at least 72
     - 97.707 dBc
     - ff_hot_high_supply
     - met on the schematic (stretch)
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.13732 mV
     - ff_hot_high_supply monitor=1
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench
     - at most 2
     - 2.4685 mV
     - ff_hot_high_supply
     - missed on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench
     - at most 2
     - 0.90268 mV
     - ff_hot_high_supply
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench in monitoring mode
     - at most 2
     - 0.51086 mV
     - ff_hot_high_supply monitor=1
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench in monitoring mode
     - at most 2
     - 0.087777 mV
     - ff_hot_high_supply monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 24.84 ohm
     - ff_hot_high_supply
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 4.3449 %
     - ff_hot_high_supply
     - met
   * - flip switch on-resistance, largest over 0.65 to 1.15 V
     - at most 300
     - 63.796 ohm
     - ff_hot_high_supply
     - met on the schematic
   * - bottom-plate switch on-resistance at 0.9 V
     - at most 300
     - 36.448 ohm
     - ff_hot_high_supply
     - met on the schematic
   * - largest voltage between two terminals of any switch device, full-scale input
     - at most 2
     - 1.9923 V
     - ff_hot_high_supply vdd=1.98
     - met
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.27907 V
     - ff_hot_high_supply vdd=1.98
     - met
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 66.565 dB
     - ff_hot_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 66.932 dB
     - ff_hot_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 67.832 dB
     - ff_hot_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output 0 V
     - at least 66
     - 68.145 dB
     - ff_hot_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 67.849 dB
     - ff_hot_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 66.979 dB
     - ff_hot_high_supply
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 66.597 dB
     - ff_hot_high_supply
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, gain block, the larger of the two modes
     - at most 1
     - 0.061516 mV
     - ff_hot_high_supply
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels and the two modes, gain block
     - at most 0.05
     - 0.0012792 dB
     - ff_hot_high_supply
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities, imaging mode
     - no limit
     - 88.779 V/us
     - ff_hot_high_supply
     - measured on the schematic (stretch)
   * - the same in monitoring mode
     - no limit
     - 20.482 V/us
     - ff_hot_high_supply
     - measured on the schematic (stretch)
   * - SFDR of the model on the spectrum bench's 64-sample record, parameters from this corner's block runs
     - at least 66
     - 97.753 dBc
     - ff_hot_high_supply
     - met on the schematic
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.30219 ns
     - ff_hot_high_supply
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.66377 ns
     - ff_hot_high_supply
     - met on the schematic
   * - phi2e and phi2eb fully off before the first edge of phi2 and phi2b turning off
     - at least 0.2, at most 1.5
     - 0.2892 ns
     - ff_hot_high_supply
     - met on the schematic
   * - phase 2 fully off to the first edge of phase 1 or its early phase
     - at least 0.5, at most 1.5
     - 0.6812 ns
     - ff_hot_high_supply
     - met on the schematic

ss at 85 C and 1.62 V with low resistors and capacitors
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - held differential output against the sampled input, 20 MS/s, typical corner
     - at most 5
     - 1.3165 mV
     - ss_hot_low_passives
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 1.3165 mV
     - ss_hot_low_passives
     - met on the schematic
   * - model SFDR against the transistors' SFDR on the same 64-sample record
     - at most 3
     - 1.2379 dB
     - ss_hot_low_passives
     - met on the schematic
   * - SFDR of the model on a coherent 1024-sample record, 0.9 Vpp near Nyquist at 20 MS/s
     - at least 72
     - 92.978 dBc
     - ss_hot_low_passives
     - met on the schematic (stretch)
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.33908 mV
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench
     - at most 2
     - 1.6932 mV
     - ss_hot_low_passives
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench
     - at most 2
     - 1.3404 mV
     - ss_hot_low_passives
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench in monitoring mode
     - at most 2
     - 0.96788 mV
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench in monitoring mode
     - at most 2
     - 0.17837 mV
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 39.207 ohm
     - ss_hot_low_passives
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 7.4709 %
     - ss_hot_low_passives
     - met
   * - flip switch on-resistance, largest over 0.65 to 1.15 V
     - at most 300
     - 191.21 ohm
     - ss_hot_low_passives
     - met on the schematic
   * - bottom-plate switch on-resistance at 0.9 V
     - at most 300
     - 176.73 ohm
     - ss_hot_low_passives
     - met on the schematic
   * - largest voltage between two terminals of any switch device, full-scale input
     - at most 2
     - 1.9921 V
     - ss_hot_low_passives vdd=1.98
     - met
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.24839 V
     - ss_hot_low_passives vdd=1.98
     - met
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 66.683 dB
     - ss_hot_low_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 67.771 dB
     - ss_hot_low_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 69.667 dB
     - ss_hot_low_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output 0 V
     - at least 66
     - 70.205 dB
     - ss_hot_low_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 69.663 dB
     - ss_hot_low_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 67.753 dB
     - ss_hot_low_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 66.693 dB
     - ss_hot_low_passives
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, gain block, the larger of the two modes
     - at most 1
     - 0.061799 mV
     - ss_hot_low_passives
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels and the two modes, gain block
     - at most 0.05
     - 0.00013756 dB
     - ss_hot_low_passives
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities, imaging mode
     - no limit
     - 112.33 V/us
     - ss_hot_low_passives
     - measured on the schematic (stretch)
   * - the same in monitoring mode
     - no limit
     - 21.044 V/us
     - ss_hot_low_passives
     - measured on the schematic (stretch)
   * - SFDR of the model on the spectrum bench's 64-sample record, parameters from this corner's block runs
     - at least 66
     - 92.976 dBc
     - ss_hot_low_passives
     - met on the schematic
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.56552 ns
     - ss_hot_low_passives
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 1.1578 ns
     - ss_hot_low_passives
     - met on the schematic
   * - phi2e and phi2eb fully off before the first edge of phi2 and phi2b turning off
     - at least 0.2, at most 1.5
     - 0.5396 ns
     - ss_hot_low_passives
     - met on the schematic
   * - phase 2 fully off to the first edge of phase 1 or its early phase
     - at least 0.5, at most 1.5
     - 1.2496 ns
     - ss_hot_low_passives
     - met on the schematic

ff at 0 C and 1.98 V with high resistors and capacitors
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - held differential output against the sampled input, 20 MS/s, typical corner
     - at most 5
     - 0.57208 mV
     - ff_cold_high_passives
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.57208 mV
     - ff_cold_high_passives
     - met on the schematic
   * - model SFDR against the transistors' SFDR on the same 64-sample record
     - at most 3
     - 7.2485 dB
     - ff_cold_high_passives
     - missed on the schematic
   * - SFDR of the model on a coherent 1024-sample record, 0.9 Vpp near Nyquist at 20 MS/s
     - at least 72
     - 106.44 dBc
     - ff_cold_high_passives
     - met on the schematic (stretch)
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.14264 mV
     - ff_cold_high_passives monitor=1
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench
     - at most 2
     - 1.0179 mV
     - ff_cold_high_passives
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench
     - at most 2
     - 0.4882 mV
     - ff_cold_high_passives
     - met on the schematic
   * - largest output common mode against the bench's reference at the end of a recorded hold, the function bench in monitoring mode
     - at most 2
     - 0.075711 mV
     - ff_cold_high_passives monitor=1
     - met on the schematic
   * - output common mode at the end of a normal hold against the end of a hold eight times longer, the function bench in monitoring mode
     - at most 2
     - 0.12751 mV
     - ff_cold_high_passives monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 18.186 ohm
     - ff_cold_high_passives
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 3.3427 %
     - ff_cold_high_passives
     - met
   * - flip switch on-resistance, largest over 0.65 to 1.15 V
     - at most 300
     - 55.557 ohm
     - ff_cold_high_passives
     - met on the schematic
   * - bottom-plate switch on-resistance at 0.9 V
     - at most 300
     - 28.886 ohm
     - ff_cold_high_passives
     - met on the schematic
   * - largest voltage between two terminals of any switch device, full-scale input
     - at most 2
     - 1.9991 V
     - ff_cold_high_passives vdd=1.98
     - met
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.22488 V
     - ff_cold_high_passives vdd=1.98
     - met
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 67.404 dB
     - ff_cold_high_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 67.594 dB
     - ff_cold_high_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 68.066 dB
     - ff_cold_high_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output 0 V
     - at least 66
     - 68.245 dB
     - ff_cold_high_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 68.065 dB
     - ff_cold_high_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 67.592 dB
     - ff_cold_high_passives
     - met on the schematic
   * - amplifier DC gain in the hold state, the lesser of the two modes, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 67.403 dB
     - ff_cold_high_passives
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, gain block, the larger of the two modes
     - at most 1
     - 0.0066074 mV
     - ff_cold_high_passives
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels and the two modes, gain block
     - at most 0.05
     - 0.00044597 dB
     - ff_cold_high_passives
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities, imaging mode
     - no limit
     - 76.148 V/us
     - ff_cold_high_passives
     - measured on the schematic (stretch)
   * - the same in monitoring mode
     - no limit
     - 17.155 V/us
     - ff_cold_high_passives
     - measured on the schematic (stretch)
   * - SFDR of the model on the spectrum bench's 64-sample record, parameters from this corner's block runs
     - at least 66
     - 106.42 dBc
     - ff_cold_high_passives
     - met on the schematic
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.28593 ns
     - ff_cold_high_passives
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.59761 ns
     - ff_cold_high_passives
     - met on the schematic
   * - phi2e and phi2eb fully off before the first edge of phi2 and phi2b turning off
     - at least 0.2, at most 1.5
     - 0.2628 ns
     - ff_cold_high_passives
     - met on the schematic
   * - phase 2 fully off to the first edge of phase 1 or its early phase
     - at least 0.5, at most 1.5
     - 0.5853 ns
     - ff_cold_high_passives
     - met on the schematic

