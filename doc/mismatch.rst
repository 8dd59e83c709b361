Mismatch run
============

The tables below were written by tcl/record.tcl from the run of `make mismatch` at commit 6a33797. It is `signoff sim` of sweeps/mismatch.toml at the typical corner, with the kit's mismatch drawn with signoff's fixed seeds, on the extraction of the drawn switch pair and the schematics of the other blocks. Every sample is listed, misses included.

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
     - 73.956 dBc
     - tt sample 13
     - met on the schematic
   * - hold-phase settling error at 20 MS/s against an eight times longer hold, each mismatch sample
     - at most 0.5
     - 0.044579 mV
     - tt monitor=0 sample 6
     - met on the schematic
   * - untrimmed differential output offset, mean of the spectrum bench's held samples, each mismatch sample
     - no limit
     - -0.19463 mV
     - tt sample 1
     - measured on the schematic (stretch)
   * - untrimmed differential output offset, sigma over the mismatch samples
     - no limit
     - 1.0488 mV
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
     - 88.1105 dBc
     - 0.0418242 mV
     - -0.194632 mV
   * - 2
     - 94.2687 dBc
     - 0.0277497 mV
     - -1.8367 mV
   * - 3
     - 86.9569 dBc
     - 0.0403208 mV
     - 1.72669 mV
   * - 4
     - 89.3649 dBc
     - 0.0320648 mV
     - 0.261892 mV
   * - 5
     - 90.4329 dBc
     - 0.0224926 mV
     - 0.0598098 mV
   * - 6
     - 88.3961 dBc
     - 0.0445785 mV
     - -1.28566 mV
   * - 7
     - 93.6776 dBc
     - 0.0296128 mV
     - -0.787851 mV
   * - 8
     - 96.1147 dBc
     - 0.0121418 mV
     - 1.73909 mV
   * - 9
     - 86.6666 dBc
     - 0.0234459 mV
     - -0.0133386 mV
   * - 10
     - 91.9065 dBc
     - 0.0340341 mV
     - -0.892055 mV
   * - 11
     - 91.4655 dBc
     - 0.0420618 mV
     - -1.13565 mV
   * - 12
     - 96.4159 dBc
     - 0.0225393 mV
     - 0.697479 mV
   * - 13
     - 73.9558 dBc
     - 0.0241234 mV
     - 0.259753 mV
   * - 14
     - 89.782 dBc
     - 0.0401214 mV
     - 1.34605 mV
   * - 15
     - 93.0308 dBc
     - 0.0337407 mV
     - -0.165475 mV
   * - 16
     - 99.5545 dBc
     - 0.0238498 mV
     - -0.543167 mV

