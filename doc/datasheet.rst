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
     - one-hot reset-delay trim, trim2 for normal use
   * - d7..d0
     - output
     - offset binary code, d7 the MSB, 255 for the most positive input
   * - eoc
     - output
     - rises when d7..d0 hold the new code, falls at the next track

Timing
------

A conversion starts at the falling edge of clk and must end before the next rising edge, because that edge resets every latch. The code is taken by the output flip-flops two gate delays after the eighth latch has resolved, and eoc rises two gate delays after that, so d7..d0 are stable whenever eoc is high. The code is held until the next eoc, so the previous code stays on the pins during track. The first conversion after power-up is not valid, because the bootstrap capacitors charge only while clk is low.

The trim pins select the tap of the reset temporizer. Its delay sets the DAC settling window of every decision, and trim2 is the setting the figures below were taken with. A code that is not one-hot is not supported.

Design notes
------------

The thesis's comparator noise control and its redundant steps are dropped, because at 8 bits the comparator noise and the DAC settling fit the budget without them. The comparator's preamplifier tail is held one pair Vsg above the input during reset and kicked up by a small capacitor at release, so its pair starts with the same overdrive at the first decision (common mode 0.5 V) as at the last (about 0.07 V). The reset loop differs from the thesis in one point: node A is pulled low by the enabled slice once its latch has resolved, not by valid directly, so a metastable decision always leaves the DAC its whole settling window. Every device was resized for 130 nm and 1.2 V.

Figures
-------

The measured figures, each with the corner and run that made it, are in the table of results in the README. Figures that miss their limit are listed in signoff/pending.

.. figure:: plots/ramp_tt.png

   Codes of the 17-conversion ramp at tt against the ideal mid-code line (ramp bench, `signoff sim signoff/umbra.toml ramp --corner tt --at fsample=25e6`, 2026-12-22).

.. figure:: plots/cycle_tt.png

   cmp_en and the top plate of the load array over the eight decisions of one conversion with 1 LSB at the comparator (bitcycle bench at tt, -40 C, 2026-12-22). Each release follows the DAC step's settling by about 0.2 ns.

Both plots are drawn by doc/plots/plots.tcl from the records that those runs leave in build/.
