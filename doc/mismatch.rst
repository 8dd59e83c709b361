Mismatch run
============

The tables below were written by tcl/record.tcl from the run of `make mismatch` at commit 737a3f3. It is `signoff sim` of sweeps/mismatch.toml at the typical corner, with the kit's mismatch drawn with signoff's fixed seeds, on the extraction of the drawn switch pair and the schematics of the other blocks. Every sample is listed, misses included.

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
     - 88.057 dBc
     - tt sample 16
     - met on the schematic
   * - hold-phase settling error at 20 MS/s against an eight times longer hold, each mismatch sample
     - at most 0.5
     - 0.036026 mV
     - tt monitor=0 sample 15
     - met on the schematic
   * - untrimmed differential output offset, mean of the spectrum bench's held samples, each mismatch sample
     - no limit
     - 0.93523 mV
     - tt sample 1
     - measured on the schematic (stretch)
   * - untrimmed differential output offset, sigma over the mismatch samples
     - no limit
     - 1.6215 mV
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
     - 88.7034 dBc
     - 0.0211102 mV
     - 0.935234 mV
   * - 2
     - 90.0204 dBc
     - 0.0253906 mV
     - 0.563435 mV
   * - 3
     - 90.4728 dBc
     - 0.0198605 mV
     - 1.7887 mV
   * - 4
     - 90.9012 dBc
     - 0.0296955 mV
     - -1.30027 mV
   * - 5
     - 88.2151 dBc
     - 0.0327761 mV
     - -2.45172 mV
   * - 6
     - 89.1826 dBc
     - 0.0354716 mV
     - -0.972188 mV
   * - 7
     - 88.259 dBc
     - 0.0276377 mV
     - 1.7641 mV
   * - 8
     - 89.9568 dBc
     - 0.0345908 mV
     - -2.7923 mV
   * - 9
     - 89.9303 dBc
     - 0.0216908 mV
     - -1.48292 mV
   * - 10
     - 88.3866 dBc
     - 0.0314231 mV
     - 1.96463 mV
   * - 11
     - 88.7492 dBc
     - 0.0306626 mV
     - 1.66984 mV
   * - 12
     - 90.7391 dBc
     - 0.0245277 mV
     - 0.712564 mV
   * - 13
     - 90.3534 dBc
     - 0.0255066 mV
     - -0.531828 mV
   * - 14
     - 89.6426 dBc
     - 0.0253104 mV
     - 0.969292 mV
   * - 15
     - 88.3924 dBc
     - 0.036026 mV
     - 2.35563 mV
   * - 16
     - 88.0573 dBc
     - 0.0349117 mV
     - 0.430361 mV

