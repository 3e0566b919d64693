Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings` (signoff/crossings/crossings.toml, with bit_slice and reset_loop extracted and the other cells schematic). The table is written from that run by doc/crossings.tcl. Every row is held to its limit in signoff/umbra.toml, and the offset row gives the sigma of 10 samples at cm 0.5 V and at 0.057 V.

Corners: ss_hot is ss at 1.08 V and 125 C with wcs passives, ff_cold is ff at 1.32 V and -40 C with bcs passives, ff_hot_low is ff at 1.08 V and 125 C with bcs passives, sf and fs are at 1.2 V and 27 C, and tt_wcs and tt_bcs are tt at 1.2 V and 27 C with wcs and bcs passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - sf
     - fs
     - tt_wcs
     - tt_bcs
   * - bit_cycle
     - ns
     - 3.219
     - 1.264
     - 1.974
     - 1.924
     - 2.002
     - 1.958
     - 1.966
   * - comparator_delay
     - ns
     - 0.5659
     - 0.1966
     - 0.3409
     - 0.2998
     - 0.2904
     - 0.287
     - 0.3011
   * - msb_settled
     - LSB
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - offset
     - mV
     - 4.314 / 7.711
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - reset_window
     - ns
     - 0.3262
     - 0.1274
     - -0.3188
     - 0.2953
     - 0.1433
     - 0.1302
     - 0.3185
   * - sampler_feedthrough
     - LSB
     - 0.0013
     - 0.0009
     - 0.0422
     - 0.0006
     - 0.0006
     - 0.0005
     - 0.0006
   * - sampler_tracking
     - LSB
     - 0.0185
     - 0.0105
     - 0.0123
     - 0.0128
     - 0.0083
     - 0.0123
     - 0.0093
   * - sampler_vds
     - V
     - 1.145
     - 1.391
     - 1.142
     - 1.266
     - 1.268
     - 1.267
     - 1.266
   * - sampler_vgd
     - V
     - 1.216
     - 1.389
     - 1.139
     - 1.314
     - 1.295
     - 1.328
     - 1.276
   * - sampler_vgs
     - V
     - 1.129
     - 1.378
     - 1.132
     - 1.259
     - 1.253
     - 1.254
     - 1.254
