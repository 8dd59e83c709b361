Mismatch run
============

The tables below were written by tcl/record.tcl from the run of `make mismatch` at commit 356ac2b. It is `signoff sim` of sweeps/mismatch.toml at the typical corner, with the kit's mismatch drawn with signoff's fixed seeds, on the extraction of the drawn switch pair and the schematics of the other blocks. Every sample is listed, misses included.

Worst sample of each row
------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - SFDR, 0.9 Vpp differential near Nyquist at 20 MS/s, coherent 64-sample record, each mismatch sample
     - at least 66
     - 87.465 dBc
     - tt sample 10
     - met on the schematic
   * - hold-phase settling error at 20 MS/s against an eight times longer hold, each mismatch sample
     - at most 0.5
     - 0.03591 mV
     - tt monitor=0 sample 4
     - met on the schematic
   * - untrimmed differential output offset, mean of the spectrum bench's held samples, each mismatch sample
     - no limit
     - 0.93466 mV
     - tt sample 1
     - measured on the schematic (stretch)
   * - untrimmed differential output offset, sigma over the mismatch samples
     - no limit
     - 1.6219 mV
     - tt, sigma of 16 samples
     - measured on the schematic (stretch)

Each sample
-----------

.. list-table::
   :header-rows: 1

   * - Sample
     - sfdr_mismatch
     - settle_20m_mismatch
     - offset_mismatch
   * - 1
     - 88.9097 dBc
     - 0.01988 mV
     - 0.934663 mV
   * - 2
     - 89.3799 dBc
     - 0.0238407 mV
     - 0.563504 mV
   * - 3
     - 91.8588 dBc
     - 0.0182336 mV
     - 1.78881 mV
   * - 4
     - 90.7291 dBc
     - 0.0359096 mV
     - -1.30013 mV
   * - 5
     - 88.9095 dBc
     - 0.0264326 mV
     - -2.45237 mV
   * - 6
     - 89.7109 dBc
     - 0.0209446 mV
     - -0.972231 mV
   * - 7
     - 88.4897 dBc
     - 0.0265686 mV
     - 1.7642 mV
   * - 8
     - 90.8745 dBc
     - 0.0358235 mV
     - -2.79423 mV
   * - 9
     - 89.8017 dBc
     - 0.0194811 mV
     - -1.48415 mV
   * - 10
     - 87.4648 dBc
     - 0.0307009 mV
     - 1.96418 mV
   * - 11
     - 89.2662 dBc
     - 0.0293638 mV
     - 1.67021 mV
   * - 12
     - 91.6439 dBc
     - 0.0288887 mV
     - 0.713531 mV
   * - 13
     - 91.5529 dBc
     - 0.0241133 mV
     - -0.532281 mV
   * - 14
     - 89.1187 dBc
     - 0.0246193 mV
     - 0.969155 mV
   * - 15
     - 88.1207 dBc
     - 0.0286479 mV
     - 2.355 mV
   * - 16
     - 87.7451 dBc
     - 0.0332139 mV
     - 0.431037 mV

