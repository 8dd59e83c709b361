Crossing runs
=============

The tables below were written by tcl/record.tcl from the runs of `make crossings` at commit 6a33797 (the last crossing at 13a6822, which changes only the settling bench's time limit). Each run is `signoff sim` of sweeps/crossings.toml at one crossing of the specification's ranges, with each block's shortest bench. A figure is the worst over the run's conditions, and the status is signoff's, which says where a figure comes from the schematic; the others come from the extraction of the drawn switch pair.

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
     - 0.7229 mV
     - ss_cold_high_supply
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.7229 mV
     - ss_cold_high_supply
     - met on the schematic
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.18552 mV
     - ss_cold_high_supply monitor=1
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench
     - at most 2
     - 1.0599 mV
     - ss_cold_high_supply
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench
     - at most 2
     - 0.026545 mV
     - ss_cold_high_supply
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench in monitoring mode
     - at most 2
     - 1.223 mV
     - ss_cold_high_supply monitor=1
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench in monitoring mode
     - at most 2
     - 0.014958 mV
     - ss_cold_high_supply monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 22.182 ohm
     - ss_cold_high_supply
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 3.9474 %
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
     - 2.0124 V
     - ss_cold_high_supply vdd=1.98
     - missed
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.20422 V
     - ss_cold_high_supply vdd=1.98
     - met
   * - amplifier DC gain in the hold state, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 70.245 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 70.634 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 71.634 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output 0 V
     - at least 66
     - 21.765 dB
     - ss_cold_high_supply monitor=0
     - missed on the schematic
   * - amplifier DC gain in the hold state, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 71.633 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 70.633 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 70.245 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, ota_gain bench
     - at most 1
     - 914.7 mV
     - ss_cold_high_supply monitor=0
     - missed on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels, ota_gain bench
     - at most 0.05
     - 0.00063208 dB
     - ss_cold_high_supply monitor=0
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities
     - no limit
     - 88.281 V/us
     - ss_cold_high_supply monitor=0
     - measured on the schematic (stretch)
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.3383 ns
     - ss_cold_high_supply
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.7656 ns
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
     - 0.89764 mV
     - ff_hot_low_supply
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.89764 mV
     - ff_hot_low_supply
     - met on the schematic
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.26396 mV
     - ff_hot_low_supply monitor=1
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench
     - at most 2
     - 1.9999 mV
     - ff_hot_low_supply
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench
     - at most 2
     - 0.14326 mV
     - ff_hot_low_supply
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench in monitoring mode
     - at most 2
     - 1.1017 mV
     - ff_hot_low_supply monitor=1
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench in monitoring mode
     - at most 2
     - 0.046467 mV
     - ff_hot_low_supply monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 31.498 ohm
     - ff_hot_low_supply
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 6.2166 %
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
     - 2.0078 V
     - ff_hot_low_supply vdd=1.98
     - missed
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.2668 V
     - ff_hot_low_supply vdd=1.98
     - met
   * - amplifier DC gain in the hold state, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 64.737 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 65.479 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 66.937 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output 0 V
     - at least 66
     - 67.389 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 66.937 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 65.478 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 64.733 dB
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, ota_gain bench
     - at most 1
     - 0.013162 mV
     - ff_hot_low_supply monitor=0
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels, ota_gain bench
     - at most 0.05
     - 8.3561e-05 dB
     - ff_hot_low_supply monitor=1
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities
     - no limit
     - 105.29 V/us
     - ff_hot_low_supply monitor=0
     - measured on the schematic (stretch)
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.453 ns
     - ff_hot_low_supply
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.8658 ns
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
     - 0.64395 mV
     - ff_hot_high_supply
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.64395 mV
     - ff_hot_high_supply
     - met on the schematic
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.20913 mV
     - ff_hot_high_supply monitor=1
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench
     - at most 2
     - 1.1794 mV
     - ff_hot_high_supply
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench
     - at most 2
     - 0.18853 mV
     - ff_hot_high_supply
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench in monitoring mode
     - at most 2
     - 0.85186 mV
     - ff_hot_high_supply monitor=1
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench in monitoring mode
     - at most 2
     - 0.061873 mV
     - ff_hot_high_supply monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 24.832 ohm
     - ff_hot_high_supply
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 4.3131 %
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
     - 2.0078 V
     - ff_hot_high_supply vdd=1.98
     - missed
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.2668 V
     - ff_hot_high_supply vdd=1.98
     - met
   * - amplifier DC gain in the hold state, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 66.61 dB
     - ff_hot_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 66.997 dB
     - ff_hot_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 40.794 dB
     - ff_hot_high_supply monitor=0
     - missed on the schematic
   * - amplifier DC gain in the hold state, differential output 0 V
     - at least 66
     - 25.098 dB
     - ff_hot_high_supply monitor=0
     - missed on the schematic
   * - amplifier DC gain in the hold state, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 40.794 dB
     - ff_hot_high_supply monitor=0
     - missed on the schematic
   * - amplifier DC gain in the hold state, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 66.997 dB
     - ff_hot_high_supply monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 66.612 dB
     - ff_hot_high_supply monitor=0
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, ota_gain bench
     - at most 1
     - 946.93 mV
     - ff_hot_high_supply monitor=0
     - missed on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels, ota_gain bench
     - at most 0.05
     - 13.921 dB
     - ff_hot_high_supply monitor=0
     - missed on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities
     - no limit
     - 88.25 V/us
     - ff_hot_high_supply monitor=0
     - measured on the schematic (stretch)
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.3022 ns
     - ff_hot_high_supply
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.6638 ns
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
     - 1.3443 mV
     - ss_hot_low_passives
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 1.3443 mV
     - ss_hot_low_passives
     - met on the schematic
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.35287 mV
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench
     - at most 2
     - 1.9006 mV
     - ss_hot_low_passives
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench
     - at most 2
     - 0.55306 mV
     - ss_hot_low_passives
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench in monitoring mode
     - at most 2
     - 0.15247 mV
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench in monitoring mode
     - at most 2
     - 0.040768 mV
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 39.205 ohm
     - ss_hot_low_passives
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 7.4753 %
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
     - 2.0145 V
     - ss_hot_low_passives vdd=1.98
     - missed
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.24562 V
     - ss_hot_low_passives vdd=1.98
     - met
   * - amplifier DC gain in the hold state, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 66.687 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 67.739 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 69.657 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output 0 V
     - at least 66
     - 70.199 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 69.657 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 67.738 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 66.675 dB
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, ota_gain bench
     - at most 1
     - 0.015219 mV
     - ss_hot_low_passives monitor=0
     - met on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels, ota_gain bench
     - at most 0.05
     - 0.00013836 dB
     - ss_hot_low_passives monitor=1
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities
     - no limit
     - 111.8 V/us
     - ss_hot_low_passives monitor=0
     - measured on the schematic (stretch)
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.5655 ns
     - ss_hot_low_passives
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 1.1577 ns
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
     - 0.68633 mV
     - ff_cold_high_passives
     - met on the schematic
   * - held differential output against the sampled input, 20 MS/s
     - at most 5
     - 0.68633 mV
     - ff_cold_high_passives
     - met on the schematic
   * - held differential output against the sampled input, 5 MS/s in monitoring mode, tone scaled by four
     - at most 5
     - 0.22825 mV
     - ff_cold_high_passives monitor=1
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench
     - at most 2
     - 0.64439 mV
     - ff_cold_high_passives
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench
     - at most 2
     - 0.12431 mV
     - ff_cold_high_passives
     - met on the schematic
   * - output common-mode error at the first recorded sample of the function bench in monitoring mode
     - at most 2
     - 1.8443 mV
     - ff_cold_high_passives monitor=1
     - met on the schematic
   * - output common mode at the first recorded sample against the record's mean, the function bench in monitoring mode
     - at most 2
     - 0.25981 mV
     - ff_cold_high_passives monitor=1
     - met on the schematic
   * - input switch on-resistance, largest over inputs of 0.65 to 1.15 V
     - at most 40
     - 18.186 ohm
     - ff_cold_high_passives
     - met
   * - input switch on-resistance, largest over smallest less one, inputs of 0.65 to 1.15 V
     - at most 10
     - 3.3466 %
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
     - 2.0066 V
     - ff_cold_high_passives vdd=1.98
     - missed
   * - largest forward voltage of any switch device junction, full-scale input
     - at most 0.3
     - 0.22581 V
     - ff_cold_high_passives vdd=1.98
     - met
   * - amplifier DC gain in the hold state, differential output -0.5 V, outp near 0.65 V
     - at least 60
     - 67.404 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.45 V, outp near 0.675 V
     - at least 60
     - 67.594 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output -0.25 V, outp near 0.775 V
     - at least 60
     - 68.066 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output 0 V
     - at least 66
     - 10.261 dB
     - ff_cold_high_passives monitor=0
     - missed on the schematic
   * - amplifier DC gain in the hold state, differential output +0.25 V, outp near 1.025 V
     - at least 60
     - 68.065 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.45 V, outp near 1.125 V
     - at least 60
     - 67.593 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - amplifier DC gain in the hold state, differential output +0.5 V, outp near 1.15 V
     - at least 60
     - 67.404 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - pinned operating point against the common mode held at the end of the hold, ota_gain bench
     - at most 1
     - 968.75 mV
     - ff_cold_high_passives monitor=0
     - missed on the schematic
   * - gain at 100 Hz against .tf at DC, largest difference over the seven levels, ota_gain bench
     - at most 0.05
     - 0.00047442 dB
     - ff_cold_high_passives monitor=0
     - met on the schematic
   * - slope of the differential output at half of a full-scale hold step, the lesser of the two polarities
     - no limit
     - 75.48 V/us
     - ff_cold_high_passives monitor=0
     - measured on the schematic (stretch)
   * - bottom-plate gate fully off (phi1e falling, phi1eb rising) before the input-switch phase turns (phi1 falling or phi1b rising)
     - at least 0.2, at most 1.5
     - 0.2859 ns
     - ff_cold_high_passives
     - met on the schematic
   * - phase 1 fully off to the first edge of phase 2
     - at least 0.5, at most 1.5
     - 0.5976 ns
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

