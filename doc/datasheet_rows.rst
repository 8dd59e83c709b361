The table below was written by tcl/record.tcl from the whole `signoff run` of signoff/sampler.toml at commit bbb05ec. A figure is the worst at that corner over its conditions (the range where the row has no limit), and the status is signoff's over every corner.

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
     - 0.813 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function
     - at most 5
     - 0.813 mV
     - 1.884 mV
     - 1.602 mV
     - 0.6024 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - settle_20m
     - at most 0.25
     - 0.02387 mV
     - 0.2372 mV
     - 0.1532 mV
     - 0.005599 mV
     - met on the schematic (stretch)
     - extracted switch, other blocks schematic
   * - settle_5m
     - at most 0.5
     - 0.002123 mV
     - 0.009482 mV
     - 0.01031 mV
     - 0.0006617 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - sfdr
     - at least 66
     - 90.08 dBc
     - 82.74 dBc
     - 93.12 dBc
     - 97.25 dBc
     - met on the schematic
     - extracted switch, other blocks schematic
   * - psrr
     - at least 50
     - 60.51 dB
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
     - 1.328 mW
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_5m
     - at most 0.8
     - 0.3435 mW
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_dm
     - at least 60
     - 77.07 deg
     - 73.7 deg
     - 78.24 deg
     - 75.59 deg
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_cm
     - at least 45
     - 94.64 deg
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
     - 8.555 dB
     - 6.192 dB
     - 0.4987 dB
     - 7.828 dB
     - missed on the schematic
     - model
   * - offset
     - no limit
     - not run
     - not run
     - not run
     - not run
     - measured on the schematic (stretch)
     - extracted switch, other blocks schematic
   * - sfdr_model_1024
     - at least 72
     - 98.47 dBc
     - 88.71 dBc
     - 96.96 dBc
     - 104.8 dBc
     - met on the schematic (stretch)
     - model
   * - settle_20m_stretch
     - at most 0.25
     - 0.02387 mV
     - 0.2372 mV
     - 0.1532 mV
     - 0.005599 mV
     - met on the schematic (stretch)
     - extracted switch, other blocks schematic
   * - function_5m
     - at most 5
     - 0.257 mV
     - 0.4764 mV
     - 0.4073 mV
     - 0.2232 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode
     - at most 2
     - 0.6942 mV
     - 2.705 mV
     - 1.806 mV
     - 0.6279 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode_settled
     - at most 2
     - 0.07776 mV
     - 0.6736 mV
     - 0.4193 mV
     - 0.2652 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode_5m
     - at most 2
     - 1.084 mV
     - 2.524 mV
     - 0.01553 mV
     - 2.007 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - function_common_mode_settled_5m
     - at most 2
     - 0.005515 mV
     - 0.1727 mV
     - 0.1567 mV
     - 0.1998 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - settling_common_mode
     - at most 2
     - 1.606 mV
     - 2.467 mV
     - 6.845 mV
     - 2.036 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - settling_common_mode_settled
     - at most 2
     - 0.00793 mV
     - 0.3018 mV
     - 0.2747 mV
     - 0.007666 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - spectrum_common_mode
     - at most 2
     - 6.832 mV
     - 2.471 mV
     - 0.4235 mV
     - 10.48 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - spectrum_common_mode_settled
     - at most 2
     - 0.2527 mV
     - 1.211 mV
     - 2.282 mV
     - 0.05225 mV
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - supply_rejection_common_mode
     - at most 2
     - 5.369 mV
     - not run
     - not run
     - not run
     - missed on the schematic
     - extracted switch, other blocks schematic
   * - supply_rejection_common_mode_settled
     - at most 2
     - 1.17 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_common_mode
     - at most 2
     - 1.151 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - power_common_mode_settled
     - at most 2
     - 0.1797 mV
     - not run
     - not run
     - not run
     - met on the schematic
     - extracted switch, other blocks schematic
   * - noise_input_common_mode
     - at most 10
     - 0.0474 mV
     - 0.04605 mV
     - 0.1441 mV
     - 0.03624 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - noise_output_common_mode
     - at most 10
     - 0.04828 mV
     - 0.0455 mV
     - 0.1443 mV
     - 0.03606 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_input_common_mode
     - at most 10
     - 0.1291 mV
     - 0.3118 mV
     - 0.2532 mV
     - 0.06737 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - stability_output_common_mode
     - at most 10
     - 0.1286 mV
     - 0.3113 mV
     - 0.2527 mV
     - 0.06737 mV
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
     - 68.9 dB
     - 69.5 dB
     - 66.69 dB
     - 67.41 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_0v675
     - at least 60
     - 69.16 dB
     - 69.96 dB
     - 67.74 dB
     - 67.6 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_0v775
     - at least 60
     - 69.8 dB
     - 70.91 dB
     - 69.65 dB
     - 68.07 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_middle
     - at least 66
     - 70.03 dB
     - 71.23 dB
     - 70.19 dB
     - 68.25 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_1v025
     - at least 60
     - 69.8 dB
     - 70.91 dB
     - 69.65 dB
     - 68.07 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_high
     - at least 60
     - 69.16 dB
     - 69.96 dB
     - 67.73 dB
     - 67.6 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_top
     - at least 60
     - 68.9 dB
     - 69.51 dB
     - 66.67 dB
     - 67.41 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_output_common_mode
     - at most 1
     - 0.008122 mV
     - 0.01456 mV
     - 0.01866 mV
     - 0.004517 mV
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_gain_pin_check
     - at most 0.05
     - 0.000195 dB
     - 0.0001778 dB
     - 0.0002035 dB
     - 0.000501 dB
     - met on the schematic
     - extracted switch, other blocks schematic
   * - ota_slew
     - no limit
     - 18.08 to 96.83 V/us
     - 19.35 to 99.2 V/us
     - 17.64 to 95.64 V/us
     - 20.74 to 88.32 V/us
     - measured on the schematic (stretch)
     - extracted switch, other blocks schematic
   * - switch_spread
     - no limit
     - 5.643 to 8.716 %
     - 5.594 to 9.05 %
     - 6.019 to 9.168 %
     - 5.336 to 8.146 %
     - measured (stretch)
     - extracted switch
   * - conventional_switch_spread
     - no limit
     - 4.801 to 6.985 %
     - 4.859 to 7.385 %
     - 5.197 to 7.487 %
     - 4.461 to 6.377 %
     - measured (stretch)
     - extracted switch
   * - model_sfdr
     - at least 66
     - 98.44 dBc
     - 88.35 dBc
     - 95.59 dBc
     - 104.8 dBc
     - met on the schematic
     - model
   * - gap_phi1e_phi1
     - at least 0.2, at most 1.5
     - 0.3879 ns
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

