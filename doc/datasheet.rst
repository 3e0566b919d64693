UMBRA datasheet
===============

UMBRA is an 8-bit asynchronous successive-approximation ADC macro for IHP SG13G2, built from sg13_lv devices only. It converts a differential input at up to 25 MS/s from a single clock, and delivers each code on d7..d0 with a rising eoc within the sample period that took it.

The input is tracked while clk is high and sampled on the falling edge. A bootstrapped NMOS switch on each side samples onto the top plates of a binary cap_cmim array, and the eight decisions follow without a clock. The comparator's decision is stored directly into the one enable-gated decision latch that is enabled, whose drivers switch one bottom plate of the higher side from vref to ground (monotonic switching). The comparator is then held in reset for a trimmed delay while the array settles, and released again. The conversion technique follows the asynchronous SAR logic in "Design of a high-speed asynchronous digital logic for 11-bit 375-Msps SAR A-to-D converter" (I. Pedrero de la Puente, Politecnico di Milano), Chapter 3, carried to 1.2 V devices.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - supply
     - DAC reference, 0.9 V; full scale is 2 x vref differential
   * - vinp, vinn
     - input
     - differential input, common mode 0.5 V
   * - clk
     - input
     - sample clock, high for track (25% of the period), sampled on the falling edge
   * - trim0..trim4
     - input
     - one-hot reset-delay trim, trim2 for normal use; a word with no bit set acts as trim2
   * - d7..d0
     - output
     - offset binary code, d7 the MSB, 255 for the most positive input
   * - eoc
     - output
     - rises when d7..d0 hold the new code, falls at the next track

Timing
------

A conversion starts at the falling edge of clk and must end before the next rising edge, because that edge resets every latch. The code is taken by the output flip-flops two gate delays after the eighth latch has resolved, and eoc rises after six more slow stages, so d7..d0 have settled at the pins before eoc rises. The code is held until the next eoc, so the previous code stays on the pins during track, and eoc falls a few gate delays after clk rises. The figures below are from the ramp bench at 25 MS/s (clk 25% high, 20 fF on every output), in the sign-off run named in the README, with bit_slice and reset_loop extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - clk fall to eoc rise, longest conversion (ns)
     - 14.6
     - 23.7
     - 10.7
   * - eoc rise to the next clk rise, least (ns)
     - 15.4
     - 6.33
     - 19.3
   * - last data pin crossing to eoc rise, least (ns)
     - 0.194
     - 0.165
     - 0.211

Trim
----

The trim pins select the tap of the reset temporizer, which holds the comparator in reset while the DAC settles. The table gives the shortest reset window and the longest bit cycle with 1 LSB at the comparator for each trim word (trim bench at each corner in the sign-off run named in the README, bit_slice and reset_loop extracted). Each step adds 0.06 to 0.18 ns to the window. A word with no bit set acts as trim2, and a word with two bits set acts as roughly the shorter of its taps. The MSB step settles to 0.5 LSB in 0.52, 0.78 and 0.35 ns at tt, ss_cold and ff_hot (bitcycle bench at -40 C, same run), so every word leaves the DAC its settling time, and every word keeps the bit cycle within 3.4 ns.

.. list-table:: reset window / bit cycle (ns)
   :header-rows: 1

   * - Word
     - tt
     - ss_cold
     - ff_hot
   * - trim0
     - 0.61 / 1.62
     - 1.00 / 2.81
     - 0.44 / 1.19
   * - trim1
     - 0.70 / 1.71
     - 1.14 / 2.88
     - 0.50 / 1.25
   * - trim2
     - 0.81 / 1.82
     - 1.33 / 2.99
     - 0.58 / 1.32
   * - trim3
     - 0.91 / 1.92
     - 1.49 / 3.12
     - 0.65 / 1.40
   * - trim4
     - 1.00 / 2.01
     - 1.63 / 3.25
     - 0.71 / 1.46
   * - no bit set
     - 0.81 / 1.82
     - 1.33 / 2.99
     - 0.58 / 1.32
   * - trim0 and trim4
     - 0.65 / 1.66
     - 1.07 / 2.84
     - 0.47 / 1.22

Power-up
--------

The bootstrap capacitors charge only while clk is low. With vdd and vref rising in 1 ns and clk high straight away, the first conversion after power-up returned 181 at tt and no valid code at ss_cold (its conversion did not end in its window) for an input of code 200, and was right at ff_hot. The second and later conversions were right at every corner (power-up bench, same run). The first conversion after power-up must be discarded.

Drawn core
----------

The comparator, the reset loop and one bit slice are drawn with Magic Tcl scripts from the kit's device generators, as umbra_comparator (648 um2), umbra_reset_loop (1318 um2) and umbra_bit_slice (1113 um2). The rows of the reset loop and the bit slice are 4 um tall, so that no device there needs more than two fingers. Each has zero DRC errors and an LVS match in its own sign-off configuration. The macro simulates the reset loop and all eight slices from their extracted layouts. The comparator's preamp outputs carry 14 to 15 fF of wiring once drawn, which its preamp was not sized for, so the extracted comparator takes 1.41 ns from release to decision at ss_cold. Until it is resized the macro simulates the comparator's schematic.

.. figure:: plots/layout_core.png

   umbra_bit_slice, umbra_reset_loop and umbra_comparator, top to bottom, drawn by `$PYTHON_EXE doc/plots/layout_core.py` from `make layout` on 2026-12-23.

Design notes
------------

The thesis's comparator noise control and its redundant steps are dropped, because at 8 bits the comparator noise and the DAC settling fit the budget without them. The comparator's preamplifier tail is held one pair Vsg above the input during reset and kicked up by a small capacitor at release, so its pair starts with a similar overdrive at the first decision (common mode 0.5 V) as at the last (0.057 V). The latch's inner resets run from a weak inverter, so they hold its inner nodes until the preamp has passed the latch inputs' threshold, which keeps those nodes within the supply. The reset loop differs from the thesis in one point: node A is pulled low by the enabled slice once its latch has resolved, not by valid directly, so a metastable decision always leaves the DAC its whole settling window. That pull-down is gated by the slice's shift flip-flop output, which falls as soon as the comparator is back in reset, so node A is let go before the shortest temporizer tap and the trim sets the window. Every device was resized for 130 nm and 1.2 V.

Figures
-------

The measured figures of every row, each with the corner and run that made it, are in the table of results in the README, and the crossings of the specification's ranges are in the Crossings document. Figures that miss their limit are listed in signoff/pending.

.. figure:: plots/ramp_tt.png

   Codes of the 17-conversion ramp at tt against the ideal mid-code line (ramp bench in the sign-off run named in the README, 2026-12-23).

.. figure:: plots/cycle_tt.png

   cmp_en and the top plate of the load array over the eight decisions of one conversion with 1 LSB at the comparator (bitcycle bench at tt, -40 C, in the same run). The shortest reset window exceeds the MSB step's settling to 0.5 LSB by 0.27 ns.

Both plots are drawn by `tclsh doc/plots/plots.tcl RAMP_DIR BITCYCLE_DIR` from the records that those runs leave in build/, with gnuplot.
