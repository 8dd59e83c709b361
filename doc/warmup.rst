Warm-up run
===========

The table below was written by tcl/record.tcl from the runs of `make warmup` at commit a7490c3. The spectrum bench, benches/spectrum.sp, holds a 0.9 Vpp differential tone near Nyquist and takes a coherent 64-sample record at 20 MS/s, at reltol 1e-4, after a warm-up of 16 clock periods from the common-mode loop's settled charge. At each corner it was run twice through `signoff sim signoff/sampler.toml spectrum`, once as it is and once with `--at warmup=32`, which doubles the warm-up. The longer run's record starts at another phase of the tone; the record holds the same 64 phases in a rotated order, which leaves its spectrum's magnitudes unchanged. The design review (doc/design_review.rst), finding R3, asks that the two give the same SFDR within 0.5 dB. The difference is the SFDR at 32 periods less the SFDR at 16, and the source names the netlists that both runs simulated. Every corner is listed, misses included.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR at 16 periods
     - SFDR at 32 periods
     - Difference
     - Status
     - Source
   * - tt
     - 89.9122 dBc
     - 89.9785 dBc
     - +0.0663 dB
     - met
     - extracted switch, other blocks schematic
   * - ss_cold
     - 82.6666 dBc
     - 82.2032 dBc
     - -0.4634 dB
     - met
     - extracted switch, other blocks schematic
   * - ss_hot
     - 98.6302 dBc
     - 98.3191 dBc
     - -0.3111 dB
     - met
     - extracted switch, other blocks schematic
   * - ff_cold
     - 93.7991 dBc
     - 94.5107 dBc
     - +0.7116 dB
     - missed
     - extracted switch, other blocks schematic

