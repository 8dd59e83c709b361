Warm-up run
===========

The table below was written by tcl/record.tcl from the runs of `make warmup` at commit 844dbe0. The spectrum bench, benches/spectrum.sp, holds a 0.9 Vpp differential tone near Nyquist and takes a coherent 64-sample record at 20 MS/s, at reltol 1e-4, after a warm-up of 40 clock periods. At each corner it was run twice through `signoff sim signoff/sampler.toml spectrum`, once as it is and once with `--at warmup=80`, which doubles the warm-up. The longer run's record starts at another phase of the tone; the record holds the same 64 phases in a rotated order, which leaves its spectrum's magnitudes unchanged. The design review (doc/design_review.rst), finding R3, asks that the two give the same SFDR within 0.5 dB. The difference is the SFDR at 80 periods less the SFDR at 40, and the source names the netlists that both runs simulated. Every corner is listed, misses included.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR at 40 periods
     - SFDR at 80 periods
     - Difference
     - Status
     - Source
   * - tt
     - 90.0782 dBc
     - 90.2063 dBc
     - +0.1281 dB
     - met
     - extracted switch, other blocks schematic
   * - ss_cold
     - 82.7361 dBc
     - 82.7233 dBc
     - -0.0128 dB
     - met
     - extracted switch, other blocks schematic
   * - ss_hot
     - 93.1161 dBc
     - 93.8924 dBc
     - +0.7763 dB
     - missed
     - extracted switch, other blocks schematic
   * - ff_cold
     - 97.2536 dBc
     - 96.6977 dBc
     - -0.5559 dB
     - missed
     - extracted switch, other blocks schematic

