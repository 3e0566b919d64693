Design review
=============

The plan was reviewed twice by reading and hand calculation before the circuits were drawn up, and the findings below were fixed in the plan or in the circuits. Each row names the test or run that covers the case. A row marked open is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a plain delay line, a fast decision pulls cmp_en low while the line still holds the level from before the release, so the comparator is released again about 0.3 ns after its reset and bit 2 fails near codes 64 and 192.
     - serious
     - The temporizer's stages alternate NOR2 and NAND2 with cmp_en as the second input, so a rising cmp_en presets the line and only the reset edge ripples to the tap.
     - Row reset_window (bitcycle, shortest reset at 1 and 64 LSB against the MSB settling time), row msb_settled, the ramp codes.
   * - R2
     - With start feeding slice 1, its enable is XNOR(1, 1) = 1, so no latch ever stores and eoc never rises.
     - serious
     - Slice 1 takes startb in place of a previous p output.
     - `make ramp` at tt: eoc in every window and all 17 codes.
   * - R3
     - The bootstrap capacitors charge only while clk is low, so the first track after power-up samples with empty capacitors.
     - serious
     - Every bench starts with a dummy clock cycle (clk low for 5 ns, then a full track period).
     - The ramp's 17th conversion repeats the first level (repeat_error_lsb).
   * - R4
     - Judged against the next sampling edge, every conversion gains 10 ns of slack that the latches do not have, and a count of stored bits reads 0.
     - serious
     - Every conversion is judged against the rising clk edge that ends its own window, and a window with no eoc gets a negative slack.
     - tests/measure.test: a record missing one eoc and a conversion cut off by the rising edge.
   * - R5
     - At a metastable decision the enabled latch can be left half-way when the comparator resets, which leaves eoc low and both drivers of a bit half on.
     - serious
     - The decision latch has keepers that finish a decision after its inputs drop, and node A is pulled low only once the enabled latch's bitp or bitn is up, so the comparator keeps driving the latch until it has resolved.
     - Row meta_eoc at the MSB threshold and at the 128/129 threshold, which also prints ctlp8 and ctln8.
   * - R6
     - A pull-up driven by b alone fights the stop device for about 28 ns of every 40 ns, costing 0.16 to 0.38 mW.
     - moderate
     - The pull-up is driven by NAND(run, b) with run = NOR(startb, finish).
     - Row power; the ramp prints idle_ua, the vdd current between eoc and the next rising clk edge.
   * - R7
     - The boosted gate reaches about 2.3 V at ff_hot, so a PMOS on it with its gate on vss sees more than its oxide allows.
     - moderate
     - The boosted PMOS has its well on the boosted node and its gate on the capacitor's bottom plate, and the discharge path has a protection device.
     - Rows sampler_vgs, sampler_vgd and sampler_vds. The local clkb delay stages that were kicked past the rails are gone, and the rows are met at tt and ss_cold. Open at ff_hot (1.39 V), where the clock buffers' edges overshoot the 1.32 V rail.
   * - R8
     - With 2.1 fF units the top-plate parasitic is 9 to 13% of the array, the range shrinks below the ramp's ends and the end codes saturate.
     - serious
     - See case 5 below, which replaced this fix.
     - The ramp's end codes, and row top_parasitic from the dac bench, which prints the parasitic on topp and topn with the sampler and comparator attached.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A latch that resolves 0.9 ns after valid, after the comparator has reset, switches the MSB too late for the second decision, so an input 50 uV above the MSB threshold can read 192 while eoc is still on time.
     - serious
     - The comparator is reset only when the enabled latch has resolved (node A pull-down gated by bitp or bitn of the enabled slice), so the DAC always gets the whole trimmed window.
     - Row meta_eoc: meta prints a negative slack unless the code is one of the two beside the threshold.
   * - 2
     - An MSB step 30 mV short at the second decision leaves every ramp code right but reads 192 for 0.40 V.
     - serious
     - A row of our own converts the mid-code levels of codes 64 and 191 at every corner.
     - Row msb_settled.
   * - 3
     - d0's flip-flop is clocked by its own decision, so a missed setup leaves a stuck d0 that no linearity row sees.
     - serious
     - The output flip-flops are clocked two stages after finish, which rises only once the eighth latch has resolved, and the eoc pin rises two stages after them.
     - Every whole-macro bench gives a conversion a negative slack unless d7..d0 equal the eight latched decisions.
   * - 4
     - The model would add only kT/C noise to an ideal sample, while a weakly boosted switch at ss_cold distorts a near-Nyquist tone.
     - moderate
     - The sampler bench converts a -1 dBFS near-Nyquist sine at every corner; the model must take the measured error.
     - Row sampler_tracking. The model bench runs the sampler bench at its own corner and sample and takes the largest held error as a third harmonic of that size.
   * - 5
     - The top-plate parasitic shrinks the range to +/-0.857 V, so the specified full scale clips by about 6 LSB at its ends.
     - serious
     - Units of 20 fF, no dummy unit (the parasitic stands in for it), and the ramp runs over the full scale on the mid-code levels of codes 0, 17, ..., 255.
     - The ramp's end codes and fit (codes 0 and 255 at the ends), and row top_parasitic, met with a 4 um unit and the sampler's top-plate junctions halved (1.53, 1.43 and 1.68 units at tt, ss_cold and ff_hot). At ff_hot code 255 still clips, which gives a fit error of 0.97 LSB.

Review of the first landing
---------------------------

The landed circuit was read cell by cell and its benches were rerun. Each case below was shown by a short simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With 20 fF pin loads and codes 255, 0, 255, the data pins crossed 50% after eoc rose (88 ps at tt, 160 ps at ss_cold, 55 ps at ff_hot), so a receiver clocked on eoc took the previous code.
     - serious
     - eoc runs through six more slow stages than the flip-flops' clock, so the pins lead it at every corner.
     - Row eoc_setup (ramp bench, at least 0.1 ns at every corner). The msb bench prints the same figure.
   * - C2
     - reset_loop had no pass gate from the stage-10 tap, so with trim4 high, or with no trim bit set, the tap node floated and a conversion could stall.
     - serious
     - The fifth tap is wired, and a word with no bit set selects the default tap (trim2). Two bits set put two taps on the tap node, which agree once the later one has rippled. The enabled slice's node A pull-down is gated by its shift flip-flop output, so node A is let go before the shortest tap and every trim step lengthens the reset window.
     - Rows trim_step and trim_eoc (trim bench over the five one-hot words, the empty word and trim0 with trim4, at every corner).
   * - C3
     - The offset moved with the common mode (paired sigma 1.9 mV at tt between cm 0.5 and 0.057 V), a DNL error that no row saw, and the low point was set at 0.07 V.
     - serious
     - The offset row runs at cm 0.5 and 0.057 V at every corner, and for every sample the run at cm 0.5 measures both common modes on one mismatch draw and prints their difference for the model. A redesign for a smaller offset and shift was tried and not kept (Design failures, Comparator). Open: 6.8 mV at ff_hot and cm 0.057.
     - Row offset; the offset bench's offset_shift_mv. The model takes each decision's offset at its own common mode from both offsets of the sample, and its dnl row (stretch) misses by up to 0.8 LSB in the samples whose offset moves by about a LSB.
   * - C4
     - The comparator tail was kicked above vdd (56 mV at tt, 129 mV at ss_cold), and the tail switch saw 1.32 V at ff_hot. A bench over every device then found 1.40 V across a latch input at tt, from dp and dn kicking xn and xp above vdd at release.
     - moderate
     - The inner resets of the latch are driven by a weak inverter of enb, so they hold xn and xp until dp and dn have passed the latch inputs' threshold. Open at ff_hot, where the supply equals the 1.32 V limit and the edges' own overshoot leaves no room.
     - Row comparator_voltage (cmpdelay bench, largest |Vgs|, |Vgd| or |Vds| of any comparator device).

Review of the drawn core, model and datasheet
---------------------------------------------

The landed converter was read again as a whole, with short runs for each case. D1 to D5 concern the comparator, D6 and D7 the control.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The whole-macro rows ran on the comparator's schematic. With its drawing in place, dp and dn carried 14 to 15 fF of wiring and the bit cycle at ss_cold reached 3.92 ns.
     - serious
     - The comparator was rebuilt (D2) and drawn again with dp and dn on local straps (2.7 fF each), and the macro configuration simulates all three drawn cells from their extracted layouts.
     - Every whole-macro row (ramp, meta, mc2, msb, powerup, trim, bitcycle, model) on the extracted comparator, bit_slice and reset_loop; the release row of the comparator's own configuration. Rows bit_cycle, reset_window and trim_eoc on the bitcycle and trim testbenches, whose inputs now follow the arrays' common-mode walk, so the boost reaches the first decision alone as in a conversion.
   * - D2
     - The tail followed the common mode, so at cm 0.057 the pair left saturation before the latch regenerated, its gain fell to 1.8 at ff_hot and the offset reached 6.82 mV.
     - serious
     - A long, weak tail switch keeps the pair's overdrive small at every decision, and a boost stack enabled by slice 1 adds the current that the first decision needs at the input common mode. The cross-coupled NMOS and the latch inputs are sized for mismatch.
     - Row offset at cm 0.5 and 0.057 V (30 samples), rows offset_shift_mean and offset_shift_sigma on the same runs, `make offset-mc` (200 samples at ff_hot and tt, outside CI).
   * - D3
     - The first decision at cm 0.55 V took 0.965 ns at ss_cold and at 0.6 V none came within 1.3 ns, while no input common-mode window was stated.
     - serious
     - The datasheet states a window of 0.45 to 0.55 V. Open at ss_cold at its top end, where the pair has 63 mV of overdrive (1.09 ns).
     - Row comparator_delay with the first decision at 0.45, 0.5 and 0.55 V and the last 0.443 V lower, at every corner.
   * - D4
     - With no mismatch, code 128 was 0.74 LSB wide at ff_hot, because the nominal offset moved along the common-mode walk.
     - serious
     - The same fix as D2, which keeps the pair's gain in front of the latch similar at both ends of the walk.
     - Row code128_width (meta testbench, 127|128 and 128|129 thresholds, within 0.25 LSB of 1 LSB at every corner).
   * - D5
     - The tail pull-up, the input pair and the preamp resets conducted through every reset and between conversions (34 uA at tt).
     - moderate
     - The tail floats in reset and is pulled down by the kick, so the pair is off, and no comparator device conducts in reset.
     - Row idle_current (ramp testbench, at most 5 uA at every corner) and row power.
   * - D6
     - The macro converts only while clk is low, so it needs a clock 25% high.
     - moderate
     - Not built yet: a control whose window does not depend on the duty cycle.
     - Open, listed in signoff/pending.
   * - D7
     - The first conversion after power-up returns a wrong code with a normal eoc.
     - moderate
     - Not built yet: no eoc before the bootstrap capacitors are charged, or a right first code.
     - Open, listed in signoff/pending (row powerup_valid is met as it reads today).
   * - clk
     - The datasheet's clk limits came from figures of the comparator before its rebuild; runs at them ended no conversion (tt, ff_hot) or gave wrong codes (ss_cold).
     - moderate
     - Limits withdrawn; the datasheet gives the clocks run.
     - Open: duty_cycle in signoff/pending.
   * - minor
     - The top_parasitic row's text gave 20 fF units where the unit is 24.6 fF at tt, and the comparator's comment credited the latch inputs with the offset that the cross-coupled pair set.
     - minor
     - Both texts were mended. A row on the sampler's boosted devices alone is not built yet.
     - Row top_parasitic; cells/umbra_comparator.sp.
