The table below was written by tcl/record.tcl from the whole `signoff run` of signoff/sampler.toml at commit 39cb504. A figure is the worst at that corner over its conditions (the range where the row has no limit), and the status is signoff's over every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
     - Source
   * - function_tt
     - at most 5
     - 0.7404 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function
     - at most 5
     - 0.7404 mV
     - 1.91 mV
     - 1.574 mV
     - 0.4813 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - settle_20m
     - at most 0.5
     - 0.02803 mV
     - 0.2314 mV
     - 0.1479 mV
     - 0.0009181 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - settle_5m
     - at most 0.5
     - 0.006688 mV
     - 0.007899 mV
     - 0.01042 mV
     - 0.0006594 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - sfdr
     - at least 66
     - 89.91 dBc
     - 82.67 dBc
     - 98.63 dBc
     - 93.8 dBc
     - met on the schematic
     - extracted switch, other blocks schematic
   * - psrr
     - at least 50
     - 70.24 dB
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - noise
     - at most 200
     - 133.8 uV
     - 128.8 uV
     - 144.1 uV
     - 132.8 uV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_20m
     - at most 2.5
     - 1.327 mW
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_5m
     - at most 0.8
     - 0.343 mW
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_dm
     - at least 60
     - 77.07 deg
     - 73.68 deg
     - 78.28 deg
     - 75.59 deg
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_cm
     - at least 45
     - 94.65 deg
     - 102 deg
     - 98.64 deg
     - 92.54 deg
     - met on the schematic
     - extracted switch, other blocks schematic
   * - startup
     - at most 5
     - 1.456 us
     - 1.906 us
     - 1.556 us
     - 1.356 us
     - met on the schematic
     - extracted switch, other blocks schematic
   * - model_agreement
     - at most 3
     - 7.359 dB
     - 8.897 dB
     - 3.382 dB
     - 10.22 dB
     - missed on the schematic
     - model
   * - offset
     - no limit
     - 1.822 mV
     - not run
     - not run
     - not run
     - measured on the schematic (stretch)
     - extracted switch, other blocks schematic
   * - sfdr_model_1024
     - at least 72
     - 97.14 dBc
     - 91.31 dBc
     - 95.45 dBc
     - 103.8 dBc
     - met on the schematic (stretch)
     - model
   * - settle_20m_stretch
     - at most 0.25
     - 0.02803 mV
     - 0.2314 mV
     - 0.1479 mV
     - 0.0009181 mV
     - met on the schematic (stretch)
     - extracted switch, other blocks schematic
   * - model_blocks_sfdr
     - at least 66
     - 98.27 dBc
     - 100.9 dBc
     - 94.32 dBc
     - 107.1 dBc
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_5m
     - at most 5
     - 0.1914 mV
     - 0.4871 mV
     - 0.3967 mV
     - 0.1163 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode
     - at most 2
     - 1.37 mV
     - 1.232 mV
     - 1.826 mV
     - 1.233 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode_settled
     - at most 2
     - 0.6918 mV
     - 0.9705 mV
     - 1.479 mV
     - 0.4559 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode_5m
     - at most 2
     - 0.4338 mV
     - 0.3443 mV
     - 0.8257 mV
     - 0.07156 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode_settled_5m
     - at most 2
     - 0.1527 mV
     - 0.2904 mV
     - 0.2427 mV
     - 0.09985 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - settling_common_mode
     - at most 2
     - 2.259 mV
     - 5.613 mV
     - 6.463 mV
     - 1.231 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - settling_common_mode_settled
     - at most 2
     - 1.959 mV
     - 4.847 mV
     - 5.85 mV
     - 0.9135 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - spectrum_common_mode
     - at most 2
     - 2.088 mV
     - 4.097 mV
     - 4.85 mV
     - 1.36 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - spectrum_common_mode_settled
     - at most 2
     - 0.7791 mV
     - 1.006 mV
     - 1.615 mV
     - 0.4995 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - supply_rejection_common_mode
     - at most 2
     - 5.912 mV
     - not run
     - not run
     - not run
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - supply_rejection_common_mode_settled
     - at most 2
     - 0.6741 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_common_mode
     - at most 2
     - 1.421 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_common_mode_settled
     - at most 2
     - 0.6135 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - noise_input_common_mode
     - at most 10
     - 0.03885 mV
     - 0.1376 mV
     - 2.673 mV
     - 0.01133 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - noise_output_common_mode
     - at most 10
     - 0.03925 mV
     - 0.1371 mV
     - 2.672 mV
     - 0.01239 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_input_common_mode
     - at most 10
     - 0.09938 mV
     - 0.1984 mV
     - 2.673 mV
     - 0.05482 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_output_common_mode
     - at most 10
     - 0.09888 mV
     - 0.1984 mV
     - 2.672 mV
     - 0.05482 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - input_switch_resistance
     - at most 40
     - 24.57 ohm
     - 27.82 ohm
     - 37.47 ohm
     - 18.63 ohm
     - met
     - extracted switch
   * - input_switch_flatness
     - at most 10
     - 4.849 %
     - 6.352 %
     - 6.44 %
     - 3.774 %
     - met
     - extracted switch
   * - flip_switch_resistance
     - at most 300
     - 108.6 ohm
     - 259.7 ohm
     - 191.2 ohm
     - 55.56 ohm
     - met on the schematic
     - schematic
   * - bottom_switch_resistance
     - at most 300
     - 60.25 ohm
     - 238 ohm
     - 176.7 ohm
     - 28.89 ohm
     - met on the schematic
     - schematic
   * - switch_stress
     - at most 2
     - 1.992 V
     - 1.994 V
     - 1.991 V
     - 1.995 V
     - met
     - extracted switch
   * - switch_well_forward
     - at most 0.3
     - 0.2321 V
     - 0.2035 V
     - 0.2041 V
     - 0.2745 V
     - met
     - extracted switch
   * - ota_gain_low
     - at least 60
     - 68.89 dB
     - 69.51 dB
     - 66.67 dB
     - 67.41 dB
     - met on the schematic
     - model
   * - ota_gain_0v675
     - at least 60
     - 69.16 dB
     - 69.96 dB
     - 67.76 dB
     - 67.6 dB
     - met on the schematic
     - model
   * - ota_gain_0v775
     - at least 60
     - 69.8 dB
     - 70.91 dB
     - 69.66 dB
     - 68.07 dB
     - met on the schematic
     - model
   * - ota_gain_middle
     - at least 66
     - 70.03 dB
     - 71.23 dB
     - 70.2 dB
     - 68.25 dB
     - met on the schematic
     - model
   * - ota_gain_1v025
     - at least 60
     - 69.8 dB
     - 70.91 dB
     - 69.66 dB
     - 68.07 dB
     - met on the schematic
     - model
   * - ota_gain_high
     - at least 60
     - 69.16 dB
     - 69.96 dB
     - 67.75 dB
     - 67.6 dB
     - met on the schematic
     - model
   * - ota_gain_top
     - at least 60
     - 68.89 dB
     - 69.51 dB
     - 66.69 dB
     - 67.41 dB
     - met on the schematic
     - model
   * - ota_gain_output_common_mode
     - at most 1
     - 0.00779 mV
     - 0.01353 mV
     - 0.05854 mV
     - 0.006161 mV
     - met on the schematic
     - model
   * - ota_gain_pin_check
     - at most 0.05
     - 0.0002066 dB
     - 0.0001652 dB
     - 0.0002145 dB
     - 0.0005018 dB
     - met on the schematic
     - model
   * - ota_slew
     - no limit
     - 97.52 V/us
     - 99.47 V/us
     - 95.99 V/us
     - 88.64 V/us
     - measured on the schematic (stretch)
     - model
   * - ota_slew_5m
     - no limit
     - 18.1 V/us
     - 19.76 V/us
     - 17.89 V/us
     - 20.68 V/us
     - measured on the schematic (stretch)
     - model
   * - switch_spread
     - no limit
     - 5.643 to 8.717 %
     - 5.594 to 9.054 %
     - 6.019 to 9.171 %
     - 5.336 to 8.146 %
     - measured (stretch)
     - extracted switch
   * - conventional_switch_spread
     - no limit
     - 4.801 to 6.985 %
     - 4.859 to 7.385 %
     - 5.197 to 7.489 %
     - 4.461 to 6.377 %
     - measured (stretch)
     - extracted switch
   * - model_sfdr
     - at least 66
     - 97.27 dBc
     - 91.56 dBc
     - 95.25 dBc
     - 104 dBc
     - met on the schematic
     - model
   * - gap_phi1e_phi1
     - at least 0.2, at most 1.5
     - 0.3878 ns
     - 0.585 ns
     - 0.5655 ns
     - 0.2859 ns
     - met on the schematic
     - schematic
   * - gap_phi1_phi2
     - at least 0.5, at most 1.5
     - 0.7945 ns
     - 1.094 ns
     - 1.158 ns
     - 0.5976 ns
     - met on the schematic
     - schematic
   * - gap_phi2e_phi2
     - at least 0.2, at most 1.5
     - 0.3792 ns
     - 0.5645 ns
     - 0.5396 ns
     - 0.2628 ns
     - met on the schematic
     - schematic
   * - gap_phi2_phi1
     - at least 0.5, at most 1.5
     - 0.8126 ns
     - 1.1 ns
     - 1.25 ns
     - 0.5853 ns
     - met on the schematic
     - schematic

