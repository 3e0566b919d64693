Design failures
===============

Each entry is a circuit or bench that did not work when first simulated, with its cause and the fix. Entries marked open are not fixed and stand in signoff/pending.

Reset loop and slices
---------------------

Temporizer far too slow
   With 0.5 um channels in the temporizer the default tap held the comparator in reset for 1.9 ns at tt and the bit cycle was 3.2 ns. The channels were cut to 0.25 um, the line was shortened to ten stages and the default tap (trim2) moved to the sixth stage, which gives a 1.6 ns cycle at tt.

Slow path from decision to comparator reset
   The first done logic (two NOR2 gates driving one NMOS on node A) took 0.5 ns from the comparator's decision to cmp_en falling. The two gates were replaced by an NMOS stack on node A (enb in series with bitp or bitn), with one device per slice on node A to keep its capacitance down, and the bitp and bitn inverters and latch devices were widened. The path now takes about 0.4 ns at tt.

Bit cycle cut short at ss_cold
   The bitcycle transient of 26 ns saw only seven of the eight releases at ss_cold, where a cycle takes 2.7 ns. The transient is now 40 ns long.

MSB settling measured on the wrong edge
   The first bitcycle measurement took bit 2's switching as the first time botp2 left vref after the MSB step. The MSB step itself kicks botp2 down to about 0.5 V through the array, so the settling time read 1.5 ns. Bit 2 is now taken to switch when botp2 leaves vref by 1% after the next release, which gives 0.67 ns at tt, -40 C.

Tap node left floating
   The first reset_loop had pass gates on the taps of stages 2, 4, 6 and 8 only, so trim4 selected nothing, and a word with no bit set left the tap node s floating, which can stall a conversion. The stage-10 gate was added, and a NOR of the other four trim bits now turns on the default tap (trim2) as well. The trim bench runs every one-hot word, the empty word and trim0 with trim4 at every corner, and the reset window grows by 80 ps or more a step at tt.

Trim without effect once drawn
   With the drawn bit_slice and reset_loop, every trim word gave nearly the same reset window (1.75 to 1.83 ns at ss_cold), and the bit cycle reached 3.5 ns at ss_cold. The enabled slice's done stack held node A low until its enable moved on, and that path (comparator reset, valid falling, the shift flip-flop, the XNOR and the enable inverter) took 0.77 ns from p to enb alone at ss_cold, so the pull-up fought the done stack long after the temporizer had released it. Two recorded attempts:

   1. Widening the XNOR, the enable inverter and the valid NAND and buffers brought the bit cycle to 3.31 ns at ss_cold, but the window still followed the enable path up to trim3. In a copy of the trim deck with internal nodes saved (tt, trim0), validb rose 275 ps after cmp_en fell, p fell 255 ps later through the 0.5 um slave pull-down, en rose 220 ps after that and enb fell at 848 ps, while the temporizer's pull-up gate fell at 407 ps. The trim steps were 1.3, 1.5 and 5.4 ps at tt, ss_cold and ff_hot against the 30 ps asked for (trim bench).
   2. In use: the done stack's top device is gated by pout instead of enb, and the slave pull-down (xm8, xm9) is 4 um instead of 0.5 um. Only the enabled slice has pout high with a bit set, because the later slices hold their latches in reset, so node A is let go as soon as the flip-flop shifts. A device on valid in series with the stack would have released node A about as early, but it would keep no interlock with the shift and would make the stack three devices high.

   With trim0, which leaves the least room, the events after cmp_en falls are these (ps, same copy of the trim deck, second decision):

   ========== ========= ========== ============= ============= ============ ==============
   corner     pout fall trim0 tap  old enb fall  new enb rise  cmp_en rise  next decision
   ========== ========= ========== ============= ============= ============ ==============
   tt         354       408        527           672           745          1062
   ss_cold    547       707        840           1062          1218         1872
   ff_hot     251       288        369           478           532          775
   ========== ========= ========== ============= ============= ============ ==============

   pout falls 54, 160 and 37 ps ahead of the tap, and the enable has left the decided slice 160 to 380 ps and reached the next slice 54 to 156 ps before the comparator is released. The trim bench then gives these shortest windows and longest bit cycles (ns):

   ================ ============= ============= =============
   word             tt            ss_cold       ff_hot
   ================ ============= ============= =============
   trim0            0.682 / 1.743 1.141 / 2.970 0.483 / 1.270
   trim1            0.785 / 1.847 1.305 / 3.070 0.556 / 1.341
   trim2            0.913 / 1.975 1.522 / 3.246 0.642 / 1.427
   trim3            1.033 / 2.095 1.725 / 3.425 0.725 / 1.510
   trim4            1.141 / 2.203 1.910 / 3.601 0.799 / 1.584
   no bit set       0.912 / 1.975 1.522 / 3.246 0.641 / 1.427
   trim0 and trim4  0.729 / 1.791 1.219 / 3.017 0.519 / 1.304
   ================ ============= ============= =============

   The least step is 0.103, 0.164 and 0.073 ns and the latest eoc 17.6, 28.8 and 12.6 ns at tt, ss_cold and ff_hot. The bitcycle bench gives a cycle of 1.93 and 2.05 ns at tt, 3.25 and 3.22 ns at ss_cold and 1.29 and 1.43 ns at ff_hot (-40 and 125 C), with settling margins of 0.40 and 0.43, 0.77 and 0.73, and 0.26 and 0.29 ns. The msb bench returns both codes at tt.

   The later slices' done_s nodes now hang on node A through their xm44, so node A stalls near 0.4 V for about 75 ps as it falls, and the path from the decision to cmp_en low takes about 40 ps longer at tt. The shorter default window makes up for it where the enable path was longest, so the cycle at ss_cold and -40 C fell from 3.31 to 3.25 ns, but at 125 C it grew by up to 0.04 ns (1.39 to 1.43 ns at ff_hot), and the settling margins fell by up to 0.11 ns.

   The figures above were taken before the rows of both cells were made 4 um tall (see Sign-off run), which left fewer fingers and made the temporizer about 13% faster. In the sign-off run at commit f2a60b6 the least trim step is 89, 140 and 62 ps, the latest eoc 16.1, 26.3 and 11.7 ns, the bit cycle 1.77 and 1.89, 2.99 and 2.96, and 1.19 and 1.33 ns, and the settling margin 0.27 and 0.29, 0.53 and 0.51, and 0.18 and 0.21 ns at tt, ss_cold and ff_hot (-40 and 125 C). A copy of that run's trim deck at trim0, with internal nodes saved, has pout falling 33, 118 and 25 ps ahead of the tap's pull-up gate at tt, ss_cold and ff_hot.

Resolve testbench started without a track
   Once the done stack was gated by pout, slice_resolve gave no figure at ss_cold. The testbench held startb low for its first nanosecond, so pout was set only after that, through the 1 um slave pull-up, and took about 1 ns at ss_cold. Until then the next slice's latch, which came out of the operating point with both outputs low, was not reset and pulled node A down, and the testbench took that first fall of node A as the done signal. Track now starts at once, the last fall of node A is taken, and node A must be high just before the decision. The resolve times were 0.31, 0.52 and 0.22 ns at tt, ss_cold and ff_hot, and are 0.29, 0.49 and 0.20 ns with the taller rows.

MSB step short of its settling at ff and 1.08 V
   At the ff_hot_low crossing (ff, 1.08 V, 125 C) the MSB step took 1.30 ns to settle to 0.5 LSB, against a 0.98 ns reset window, so the reset window row missed by 0.32 ns. The drivers and pre-drivers were widened (24 um drivers, 8 um and 4 um pre-drivers), which brought the settling to 0.43 ns there and to 0.37 ns at ff_hot.

Mid-code input of code 191 on a threshold
   Once bit_slice and reset_loop were drawn, the msb bench returned 192 for the mid-code input of code 191 at tt and 193 at ff_hot. Two effects added up. Every DAC step is short by (Cp - 1 unit) / 128 of its ideal value, so at Cp = 2 units the mid-code inputs 63.5 LSB from the middle sit exactly on the thresholds at 64 LSB, and the top-plate parasitic was 2.01 units at tt and 2.20 at ff_hot. The drawn reset_loop also loaded cmpp with 1.9 fF more wiring than cmpn, which moved the comparator's decision by about half an LSB. The comparator outputs now run on tracks of their own (7.15 and 6.76 fF), the sampler switch and dummy put the top plate on their shared middle diffusion, and the DAC unit grew from 3.6 um to 4 um square (24.6 fF), which brings Cp to 1.5 to 1.7 units.

Output pins
-----------

Data pins after eoc
   eoc was two inverters after the output flip-flops' clock, while a pin moves through a pass gate and an inverter into its 20 fF load, so the pins crossed 50% up to 160 ps after eoc rose (ss_cold). eoc now runs through six more inverters with 0.25 um channels, which track the pins over the corners. The msb bench gives 0.27, 0.31 and 0.26 ns of setup at tt, ss_cold and ff_hot on the schematic, against the 0.1 ns that the eoc_setup row asks for.

Comparator
----------

Slow release at ss_cold
   The first sizing (pair 5 um / 0.4 um with its wells on vdd, 3 um tail, 1 um enable device) took 1.11 ns from release to decision at ss_cold and cm 0.5, because the pair had about 0.2 V of overdrive. A 10 um / 0.3 um pair with its wells on the tail, a 6 um tail and 0.5 um inner-node resets brought it to 0.71 ns.

Slow reset
   The outputs took 0.215 ns to reset at tt with 1 um reset devices. 2 um devices give 0.139 ns.

Offset at low common mode
   The offset sigma must stay under the specification's 5 mV at cm 0.5 and at cm 0.057, where the last decision sits. The PMOS pair stays saturated only while its drains are below about cm + |Vthp|, and the NMOS latch inputs need dp and dn near their threshold before they conduct, so at cm 0.057 the preamp's gain at the moment the latch acts is small. A current-starved pair keeps its gain there, but at ss_cold and cm 0.5 the pair needs about 0.55 V of Vsg at 20 uA, so the tail must sit within about 60 mV of vdd, and only a wide switch gets it there. The same switch then passes several times more current at cm 0.057, which pushes the pair towards triode and low gm/Id. Four recorded attempts:

   1. First cut, and narrower or current-limited preamp tails, smaller cross-coupled devices and no inner-node resets: the latch input's share of the offset stayed at 0.6 to 0.8 of its own mismatch at cm 0.07 (13.5 mV at tt), and the slower variants missed the 0.75 ns release-to-decision target at ss_cold.
   2. A PMOS-input StrongArm latch enabled a few gates after the preamp: the latch's tail kick threw dp and dn up by 0.35 V, a stronger preamp drove them to vdd before the latch acted, cancelling capacitors gave the wrong sign at cm 0.5, and the variant that decided correctly took 0.65 ns at tt and found no flip in half of its offset samples.
   3. A kicked preamp tail: in reset a weak pull-up held the tail one pair Vsg above the input common mode, and at release a 38 fF cap_cmim lifted it by a fixed step. This gave 5.10 mV at tt at cm 0.057 and 6.20 mV at ff_hot at cm 0.07, but the pull-up drew 34 uW through the whole reset, added 7 fF of reset-state input capacitance, and the kick took the tail 56 mV above vdd at tt and 129 mV at ss_cold.
   4. No static path and no kick: the tail floats in reset and the pair drains it to near its own threshold, and the latch has no clocked tail, so dp and dn time it. With a 1 um / 0.3 um tail switch the offset was 2.3 mV at cm 0.5 and 2.3 to 2.5 mV at cm 0.057 at tt (16 samples), but ss_cold at cm 0.5 did not decide within 1.3 ns. A 38 fF kick on the floating tail did not help, because the kick pulls the tail down by the same step at every reset, so in a running loop it gives no net charge. A 3.6 um / 0.13 um switch meets 0.73 ns at ss_cold, but the offset at cm 0.057 rises to 5.63 mV at tt, 4.24 mV at ss_cold and 8.53 mV at ff_hot (2.61, 1.85 and 4.26 mV at cm 0.5, 30 samples each). It also returns code 63 for the mid-code input of code 64 at ss_cold, so it is not used.

   The third design was kept until the rebuild below, because the fourth breaks the MSB check and raises the offset at cm 0.057. The third design's figures at cm 0.057 in the present offset bench are not yet run at 30 samples. In the fourth design the pair's own mismatch is the largest term. A bench with mismatch on the pair alone gives most of the total, because the 2 nm length mismatch of a 0.3 um device is divided by a low gm/Id once the current is high. A tail current that stays nearly constant over the common mode, with its headroom at ss_cold, is the open problem.

   The third design reached 6.82 mV at ff_hot and cm 0.057 with the 30 locked samples (4.24 mV at cm 0.5), and its shift between the two common modes had a sigma of 2.17 to 2.79 mV. Split by device group at ff_hot and cm 0.057, the cross-coupled NMOS pair gave 4.05 mV, the input pair's length mismatch 3.13 mV and the latch inputs 2.31 and 1.87 mV, while the preamp's gain in front of the latch fell from 3.9 at cm 0.5 to 1.8 at cm 0.057. Its tail pull-up also drew 32.5 uA between conversions. The comparator was rebuilt, and these are the attempts on the rebuilt preamp, with the offsets at ff_hot (30 samples, cm 0.5 and 0.057, schematic) and the cmp_release time at ss_cold:

   1. The kick and the pull-up removed, with an enb-gated tail switch alone and the cross-coupled NMOS at 4 um / 0.26 um: a 2 um switch gave 3.25 and 5.61 mV and 1.13 ns, a 4 um switch 3.81 and 7.75 mV and 0.93 ns. The offset at cm 0.057 follows the switch's strength, because at ff_hot the pair then has about 0.9 V of overdrive, dp and dn rise to 0.74 V within 80 ps, and the latch decides on 8 mV of difference for a 7 mV input.
   2. A well below vdd for the pair, as a forward body bias at the first decision. With the well held 0.3 V below vdd by an ideal source (a test only), ss_cold at cm 0.55 went from 1.17 to 0.74 ns, but with a 2 um switch the offset at cm 0.057 rose to 7.62 mV, because the well lost the reverse bias that keeps the pair saturated at the low common mode. Sharing the well's charge onto a 3.6 um cap_cmim at release took the well down by only 0.25 V in 300 ps and coupled dp and dn 88 mV below ground through the pair's drain junctions. Not kept.
   3. A weak 1 um / 0.3 um tail switch with that well bias held the pair's overdrive down at every common mode: 2.13 and 2.88 mV with a shift sigma of 0.92 mV, but 1.33 ns at ss_cold, where the pair has only about 0.1 V of overdrive at cm 0.5 and the weak switch drops another 0.12 V.
   4. In use: a 1.5 um / 0.3 um tail switch for every decision, and a stack of two 10 um devices beside it that only the first decision gets. The stack is enabled by slice 1's shift output p1, which is high from track until the MSB is stored, through an inverter inside the comparator. The tail floats in reset with a 2.5 um kick capacitor, the latch inputs go straight to vss and xn and xp have no reset of their own. The latch devices are sized for mismatch (latch inputs 4 um / 0.3 um, cross-coupled NMOS 3 um / 0.2 um) and the pair is 14 um / 0.4 um. On the schematic this gave 3.38 and 2.77 mV with a shift sigma of 1.23 mV at ff_hot, and 0.73 ns with the first decision at cm 0.5 at ss_cold on the cmpdelay testbench. With the drawn cell in the offset testbench and the reset devices of Trim step lost to a slow comparator reset, it gives 2.83 and 2.63 mV with a shift sigma of 1.22 mV at ff_hot, and 0.70 ns.

Kick above vdd at release
   The xn and xp resets turned off with cmp_en, one inverter ahead of the preamp, so xn and xp floated at vdd while dp and dn rose by about 0.4 V in 40 ps. The latch inputs stay off until dp and dn pass their threshold, and their gate-drain capacitance lifted xn and xp by about 0.22 V (1.40 V across xm4 at tt, 1.47 V at ff_hot, 1.31 V at ss_cold). At reset the same resets pulled xn and xp up before dp and dn had fallen, which lifted dp and dn up to 0.1 V above vdd. The cmpdelay testbench now prints each internal node's excursion past the rails in the worst case, which is how the two events were told apart. Attempts:

   1. Resets on kick instead of cmp_en: dp and dn no longer rise above vdd at reset, but kick is the very edge that lifts the tail, so xn and xp still reach 0.22 V above vdd (1.39 V at tt, 1.47 V at ff_hot) and the reset time grows from 0.15 to 0.21 ns at tt.
   2. The same with 0.5 um resets: 0.21 V above vdd. Charge from the reset devices is a small part of the kick.
   3. Resets on a weak inverter of enb (release), so they stay on while dp and dn rise: 1 um resets left 0.1 V of kick at tt, 2 um resets 0.05 V. Both slowed ss_cold at cm 0.5 to 0.754 ns, because dp and dn no longer spill charge back into the tail at reset, and the tail starts lower. The 2 um resets with a 0.6 um pull-up met 0.67 ns, but fighting the latch inputs for longer raised the offset at cm 0.057 to 6.19 mV at tt and 10.5 mV at ff_hot.
   4. In use: 1.5 um resets on a 0.5 um / 0.2 um release inverter and a 0.6 um pull-up. This gives 1.30 V at tt and 1.29 V at ss_cold, and 0.67 ns at ss_cold. The stronger pull-up raises cp_units from 2.010 to 2.022 at tt, and with the same draw the offset at ff_hot and cm 0.057 goes from 6.34 to 6.81 mV (4.31 to 4.24 mV at cm 0.5).

   At ff_hot the design reaches 1.40 V. The largest figure is now on xmrel_n, because its output (release) rises 78 mV above vdd through its own gate-drain capacitance and through xm12 and xm13 from xn. xn and xp still rise 74 mV above vdd, since the release node at ff_hot is too fast to hold them through the whole rise of dp and dn. Once the release node is held, what is left comes from the enable edges: dp and dn dip 45 to 48 mV below ground when enb turns xmr1 and xmr2 off, which puts about 1.37 V from gate to drain across xm3 and xm4, and the outputs rise 61 mV above vdd through xm10 and xm11 as cmp_en rises (cmp_en itself overshoots 22 mV).

   The rebuilt comparator has neither the release inverter nor the inner resets. Its kick lifts the floating tail at release by the step it took away at reset, so in a running loop the tail returns at most to the level it had before the reset, and the boost stack has its enb-gated device on the vdd side, so the enb edges reach only the stack's middle node and not the floating tail. With the enb-gated device on the tail side, the tail rose 80 mV above vdd at ff_hot as enb rose.

Dip of dp and dn below ground
   In the fourth offset attempt, with a clocked latch tail, the tail node floated to about 0.2 V in reset and, once the tail device turned on, pulled dp and dn to -0.1 V through the latch inputs' gate-source capacitance. Taking the latch inputs straight to vss removed that, and the charge from 1 um dp and dn resets still took them to about -0.05 V at release.
   In the rebuilt comparator the latch inputs first kept a tail device on cmp_en. At ff_hot its node rose towards vdd in reset and fell at release, which pulled dp and dn 172 mV below ground through the latch inputs' gates. The latch inputs again go straight to vss.

Dip of dp and dn at release (open)
   With the latch tail gone, dp and dn still dip about 155 mV below ground at ff_hot as enb falls (schematic, with 0.5 um reset devices), from the channel charge of their reset devices on the small dp and dn nodes, while the enb and cmp_en edges overshoot vdd by 25 to 28 mV and the outputs by 63 mV through the output resets. With the 1 um resets now in use the largest device voltage is 1.36 V at ff_hot on the extracted comparator (cmpdelay testbench), against 1.32 V. Not yet attempted on this design.

Comparator slow at the top of the common-mode window (open)
   With the first decision at cm 0.55 V the rebuilt comparator takes 1.09 ns at ss_cold (0.73 ns at cm 0.5 V, 0.59 ns at 0.45 V), against 0.75 ns. At 1.08 V and -40 C the pair's |Vth| is 0.47 V at 0.3 um and 0.45 V at 0.5 um (constant-current threshold at 100 nA times W/L), so at cm 0.55 V it has 63 mV of overdrive with its tail at vdd. A 20 um boost stack in place of 10 um left the bit cycle at ss_cold unchanged (3.26 ns), a 20 um pair was slower than a 10 um one (1.96 against 1.28 ns, more drain capacitance on dp and dn), and a larger Vsg needs a node above vdd, which the design must not have. The well bias of attempt 2 above would bring it to about 0.74 ns and is the next thing to try with a well drive that keeps dp and dn above ground.

Edge overshoot at ff_hot (open)
   At ff_hot, vdd is 1.32 V, the same as the device voltage limit, so any overshoot past a rail fails comparator_voltage. In the fourth offset attempt, cmp_en from the enable buffer reached 1.345 V and enb 1.359 V at release, through the gate-drain capacitance of the driving inverters, which gave 1.357 V on its enable inverter. The same overshoot comes from the reset loop's cmp_en buffer in the macro.

Loser output dip (open)
   The losing comparator output dips to about 0.6 vdd before the reset. The NAND valid and the slices read it correctly in every run so far, but it leaves little margin.

Sampler
-------

Bottom plate below ground at track start
   Releasing the bottom-plate ground switch with clkb let the boost capacitor dump charge into the gate, and the bottom plate fell to -0.39 V. The switch is now driven by the node hold, which falls slowly at track start, so cbot stays grounded until ctop has charged the gate.

Middle node of the discharge path short of vdd
   Left to the protection device, the node between the protection and discharge devices stopped a threshold below vdd during track, so the protection device saw 1.49 V. A PMOS now holds the node at vdd during track.

A longer switch leaked more
   Lengthening the main switch to 0.18 um to cut leakage at ff_hot raised the feedthrough from 0.14 to 0.49 LSB, because sg13_lv_nmos has a reverse short-channel effect. The switch stays at minimum length and both switch and dummy were halved to 8 um, which gives 0.05 LSB.

Overstress from a fast bottom-plate rise
   The boosted gate rose faster than the top plate could follow a full-scale step (1.395 V gate to drain on the main switch). The slow fall of hold now keeps the gate near vdd for about 0.3 ns while the top plate follows, and a 0.5 um / 0.5 um input device ramps the boost. The main switch sees at most 1.27 V at tt.

Gate kick at hold start
   The rising gate of the boost PMOS coupled through the ctop-to-gate PMOS and lifted the switch gate about 0.12 V as it sampled. Halving that PMOS to 4 um reduced the kick.

Operating point with floating top plates
   With the top plates floating, the operating point fell back to the transient method and gate leakage pulled a top plate to 1.1 V. The sampler testbench sets a 1e12 Ohm shunt option, which moves a held plate by under 1 uV a hold.

Local clkb delay stages kicked past the rails
   The two long-channel inverters that delayed clkb for the bottom-plate switch coupled each clkb edge onto their own outputs, which reached 1.35 V at tt and 1.48 V at ff_hot. They were removed. The bottom-plate switch now takes hold, which one PMOS raises straight from clk and a weak long NMOS lowers.

Gate left boosted over a grounded bottom plate
   With hold grounding cbot at hold start, a 2 um ctop-to-gate PMOS let the gate lag ctop by 0.3 V, so the input device and xmfollow saw 1.43 V. With the boost PMOS at 4 um and the ground switch cut from 8 to 6 um, the gate follows the stack down. Its gate pull-up (xmoff) is driven by mid rather than clk for the same reason, because pulled up at the clock edge it turned the PMOS off while cbot was still falling.

Discharge too early for the protection device
   With a weak pull-up on hold, cbot was still at vin when mid fell, and the protection device saw 1.44 V between the boosted gate and mid at ss_cold. A 1 um pull-up raises hold one stage ahead of clkb, so the stack has dropped by vin before the discharge starts.

Floating nodes in series stacks
   A discharge gated by both clkb and hold, and a hold keeper gated by both clk and mid, left the middle node of each stack floating for a phase, and clock edges kicked them to -0.17 V (1.38 V across one device at tt). The discharge is back on clkb alone, and the keeper is one small NMOS gated by mid.

Device voltages above 1.32 V at a 1.32 V supply (open)
   Every sampler device should keep |Vgs|, |Vgd| and |Vds| within 1.32 V. The present design does so at every corner with a 1.08 V or 1.2 V supply, and misses at the two with 1.32 V. The largest of the three figures from the sampler testbench, at the sign-off corners and the crossings:

   ========== ====== ========
   corner     vdd    largest
   ========== ====== ========
   tt         1.2 V  1.267 V
   ss_cold    1.08 V 1.240 V
   ff_hot     1.32 V 1.394 V
   ss_hot     1.08 V 1.176 V
   ff_cold    1.32 V 1.392 V
   ff_hot_low 1.08 V 1.142 V
   sf         1.2 V  1.276 V
   fs         1.2 V  1.268 V
   tt_wcs     1.2 V  1.291 V
   tt_bcs     1.2 V  1.267 V
   ========== ====== ========

   The sampler testbench takes track and trackb from umbra_control itself. Those clock buffers overshoot the rails at the start of each edge, trackb by 17 mV and track by 9 mV at ff_hot, and both by about 25 mV at ff_cold. With the supply at 1.32 V, the discharge device (clkb on its gate, source on vss) and the mid pull-up see about 1.34 V from the clock alone, so no sampler design can meet the row at 1.32 V until those edges stop overshooting. Inside the cell, hold and mid are kicked 40 to 60 mV past the rails by the same edges. Three recorded attempts:

   1. First cut, tuned device by device: 1.36 V at ff_hot on the devices it checked.
   2. Four discharge schemes (a cross-coupled latch floating on the boost capacitor, the same with the bottom plate grounded at once, and two kick-capacitor variants): each either moved the floating latch as a whole (1.46 to 1.62 V) or pushed the turn-off past 220 ps at ss_cold (up to 790 ps).
   3. The present design, with no local delay stages and the sequencing described above: 1.39 V at ff_hot, against 1.48 to 1.51 V for the first cut.

Layout
------

Devices half a micron off their straps
   The first umbra_bit_slice build had 15 floating gate contacts (M1.d, Metal1 area under 0.09 um2), nine NWell notches (NW.b) and every port shorted to pin in LVS. The script set a device's origin from its finger width as `$w / $nf / 2`, which Tcl evaluates in integers when w is written as 1 or 3, so those devices sat 0.5 um below the row. The width is now taken as a double.

Extracted latch twice as slow as its schematic
   With one channel track for each of the 47 nets, the channel was 21 um high and every terminal reached it through a long strap. ctlp carried 24 fF and bitp 35 fF of wiring, and the slice_resolve time at ss_cold was 1.16 ns against 0.45 ns on the schematic. Nets that lie side by side now share a track (seven tracks in all), and each group of devices starts level in both rows, which brought the wiring on ctlp to 12 fF, the area from 2080 to 829 um2 and the resolve time to 0.60 ns.

Temporizer twice as slow once drawn
   The first umbra_reset_loop layout put the five tap pass gates together at the end of the line, so each even stage node ran the length of the line with 14 to 18 fF of wiring. The default tap took 1.88 ns from cmp_en falling to the pull-up's gate falling at tt, against 0.73 ns on the schematic, and did not fire within the bench at ss_cold. Each pass gate now sits beside its stage, and the trim, select, run and stop nets run on tracks over the PMOS row, which brought a stage node to 4 to 9 fF and s to 35 fF, but the default tap still took 1.53 ns at tt and 2.29 ns at ss_cold, because the stages drove about 2 fF each on the schematic and the wiring set their delay. The line was then resized for its wiring: channels of 0.13 um in place of 0.25 um, 4 um series PMOS in the NOR stages, 1.6 um series NMOS in the NAND stages and 1 um tap pass gates, with a wider b NOR and enb inverter. The drawn default tap now takes 0.62, 1.07 and 0.43 ns at tt, ss_cold and ff_hot.

Comparator input pair into the well tap
   The 10 um input devices were first drawn as two fingers of 2.5 um per unit, which reached the NWell tap at the top of the 2 um row and broke pSD, Cont and nBuLay rules in 46 places. The comparator's PMOS row is 0.5 um taller.

Comparator offset from its wiring
   The first comparator layout drew every latch pair as A B A B B A B A, kept one track per net in a plain order and put the kick track beside xn. The extracted comparator decided the wrong way with 1 LSB at cm 0.5 at tt and ff_hot, and a sweep at tt put its offset at about 4.5 mV, with 30.4 fF of wiring on cmpn against 27.1 fF on cmpp and 4.5 fF from kick to xn. The right half is now the mirror image of the left with each latch pair's devices swapped, so cmpn, xn and the input resets are drawn as the mirror images of cmpp, xp and their partners, the kick track runs only beside the capacitor, and the channel order was chosen among the nested orders by the extracted offset, which is now -0.6 mV at cm 0.5 and 0.3 mV at cm 0.07 (tt). On today's offset testbench, with the extracted comparator in place of its schematic, the same layout gives 0.8 mV at cm 0.5 and 2.0 mV at cm 0.057 (tt, no mismatch). The input pair stays A B B A, so dp and dn still differ by about 0.7 fF.

Comparator slow at ss_cold once wired
   With 1 LSB at cm 0.5 the extracted comparator took 1.33 ns from release to decision at ss_cold on the cmp_release testbench of that time (1.41 ns in the sign-off run of the layout in use), against 0.51 ns on the schematic and a limit of 0.75 ns, while tt and ff_hot stay within it (0.49 and 0.37 ns, schematic 0.28 and 0.24 ns). The bench resets for 1 ns between decisions; with a 2 ns reset the same case takes 1.02 ns, because the weak pull-up restores the tail more fully. The preamp outputs dp and dn carry 14 to 15 fF of wiring. On the schematic at ss_cold, with the earlier bench's 1.2 ns reset, every 3 fF added to dp and dn added about 0.17 ns at cm 0.5 (0.77 ns with 3 fF, 1.35 ns with 15 fF), and removing the wiring on dp and dn alone from an earlier extracted netlist brought that case from no decision within 1.3 ns back to 0.65 ns. The preamp has to be sized for about 15 fF on each output.

   Scaling only the dp and dn wiring in the extracted netlist gives 0.70 ns at ss_cold with 30% of it (about 4.4 fF each) and 0.79 ns with 40%, so the layout must bring each of them to about 4 fF. Moving the resets beside the latch inputs, taking tail, inp and inn onto tracks over the PMOS row and leaving an empty track on each side of dp and dn brought them to 8.2 to 8.7 fF each and the cm 0.5 case to 0.87 ns at ss_cold. That channel gave dn 0.4 to 0.7 fF more coupling to cmp_en than dp and left cmpn alone beside enb, so the cm 0.07 case decided the wrong way at every corner, and the script was not changed. The rest of dp's load sits next to the devices (about 1.4 fF to dn from crossings, 1.3 fF to xp at the latch input's gate column, 1.3 fF to vss and 0.9 fF to tail), so 4 fF also needs dp and dn taken off the channel.

   A preamp resized for the wiring was tried next. At cm 0.5 and ss_cold the pair has almost no overdrive once the tail sits at vdd, so dp and dn pass the latch inputs' threshold on the kick charge alone, and the charge that counts is what the pull-up restores during the 1 ns reset. On the extracted netlist a 3 um tail switch gave 1.18 ns, a 7 um kick capacitor 1.19 ns and a 2.5 um pull-up 0.81 ns. A 4 um / 0.5 um pull-up with a 6 um kick capacitor met the release row (0.45, 0.70 and 0.39 ns), but the macro's cmpdelay testbench still took 0.88 ns at ss_cold, the offset at cm 0.057 rose to 8.28 mV at tt (30 samples), because the stronger kick turns the 0.8 fF by which dn outweighs dp into millivolts (nominal 1.4 mV at cm 0.5 and 3.0 mV at cm 0.057, against -0.6 and 0.3 mV before), and the larger pull-up draws several times the static current. That sizing was not kept.

   Two more layouts were drawn and extracted. Their figures come from cmp_release, and from the offset and cmpdelay testbenches with the extracted comparator in place of its schematic, the offset at tt without mismatch. In the first, dp and dn left the channel for two tracks of their own over the PMOS row, an empty track apart, and every strap of either net ran up to the higher track. They carried 9.9 and 9.5 fF, 2.3 fF of it between the two, and the release row gave 0.47, 1.06 and 0.39 ns at tt, ss_cold and ff_hot (627 um2). The offset moved to 2.5 mV at cm 0.5 and 4.5 mV at cm 0.057, against 0.8 and 2.0 mV for the committed layout on the same testbenches, because dn ran nearer the channel than dp and took 0.5 fF more from enb.

   In the second, the input pair was drawn A B A B with the right half mirrored like the latch pairs, dp and dn changed levels at a crossover on the axis, so each was drawn as the mirror image of the other, and each reset drain joined its latch input's gate column on Metal2, which left two straps across the channel for each net instead of three. dp and dn carried 8.4 and 8.3 fF (690 um2). Empty tracks kept cmpn off xp and cmpp off xn, but the latch tracks no longer lay symmetrically in the channel, and the latch nets ended up as much as 1 fF apart (xp 16.5 fF against 15.6 fF on xn, 0.94 fF from enb to cmpn against 0.26 fF to cmpp). The offset went to -6.0 mV at cm 0.5 and -14.7 mV at cm 0.057, and the cm 0.07 case of the release row decided the wrong way at every corner (the cm 0.5 case took 0.37, 0.87 and 0.30 ns). Neither layout was kept.

   Edits to those two netlists show what the row needs. With the first layout's netlist at ss_cold, removing the 2.3 fF between dp and dn saves 0.01 ns, because the two rise together. Scaling the rest of dp and dn to 40% (about 4 fF each) gives 0.79 ns, and also cutting the 6 fF couplings from cmpn to xp and from cmpp to xn, on neighbouring tracks, to a fifth gives 0.76 ns. Cutting the couplings of ltail and between tail and release as well gives 0.72 ns. In the second layout's netlist, averaging every latch net's couplings with those of its partner brings the offset to -0.1 mV and gives 0.40 ns at tt and 0.90 ns at ss_cold. The row therefore needs about 4 fF on dp and dn, cmpn and cmpp each kept a track away from xp and xn, and the latch tracks placed so that each has the same crossings as its partner. With 13 to 16 channel tracks, a strap across the channel costs dp and dn about 1 fF, which is why 4 fF needs the latch inputs to reach dp and dn without crossing the channel.
   The rebuilt comparator was drawn with these needs met (see Drawing of the rebuilt comparator).

Comparator offset from the input units' stripe order
   Drawing each input unit with tail on its two outer stripes and dp or dn on the middle one took 2 fF of wiring off dp and dn, but moved the extracted offset at tt from -0.6 mV to -6 mV, with dp 0.6 fF heavier than dn. The dynamic preamp integrates its tail current onto dp and dn, so a fraction of a femtofarad between them is worth millivolts at the input. The units keep dp and dn on their outer stripes.

Release node kicked by enb
   In the extracted comparator, release runs on the track beside enb with 8.1 fF between them, and enb swings the other way. The weak release inverter cannot hold its output, which goes about 0.35 V past both rails, so the extracted comparator reaches 1.43 V on xmrel_n at ss_cold and 1.61 V at ff_hot, where the schematic gives 1.29 and 1.40 V. The channel order has to keep release away from enb before the drawn comparator goes into the macro.

   On cmpdelay with the extracted comparator, the committed layout reaches 1.53 V on xmrel_n at tt and 1.43 V at ss_cold, with release 330 mV past both rails. In the first of the two layouts recorded under the slow comparator, release lay between tail and an empty track, with cmp_en beyond the empty track and enb beyond cmp_en (1.7 fF to enb, 1.8 fF to cmp_en and 5.2 fF to tail). tail and cmp_en move with release and cancel most of the kick from enb, so release went only 72 mV past vdd at tt. enb itself lay beside cmp_en, however, and went 130 mV past vdd, so xmi_n reached 1.33 V at tt (1.24 V at ss_cold on xmk_n). In the second, release had an empty track on either side, with cmp_en and enb a track further out (1.8 and 3.7 fF), and went 150 mV above vdd and 190 mV below vss, so xmrel_p reached 1.39 V at tt and 1.29 V at ss_cold. release needs neighbours that move with it (tail, kick or cmp_en) with enb at least two tracks away, and enb needs a track of its own between it and cmp_en.

Drawing of the rebuilt comparator
   The rebuilt comparator has no release node, and it is drawn so that the latch inputs reach dp and dn without crossing the channel. The input devices are four fingers with tail on the outer stripes and dn or dp on the inner two, their stripes are joined on Metal2 along the via row, and one Metal2 strap drops from there straight onto the latch input's gate column, which sits under the last inner stripe. The channel holds only kick, cmp_en, enb and the two outputs, which change tracks at the axis so that each is the mirror image of the other. The shared devices are drawn as two mirrored halves. Extracted, dp and dn carry 2.7 fF each, matched to every aggressor, xp and xn 1.7 fF, cmpp and cmpn 8.6 and 8.5 fF, and no latch pair differs by more than 0.06 fF to any net. With the reset devices of the entry below, the release row gives 0.40, 0.67 and 0.44 ns at tt, ss_cold and ff_hot on the extracted cell (the schematic is about 0.05 ns slower at ss_cold, because its junction areas are larger than the shared stripes of the drawing), and the offset with no mismatch is within 0.6 mV at both common modes. The cell is 488 um2. Two steps did not work. Adjacent cmpn and cmpp tracks put 6.2 fF between the outputs and gave 0.73 ns at ss_cold, so an empty track now separates them (2.9 fF, 0.72 ns). With the middle devices 0.5 um from the axis, where the outputs cross, cmpp took 0.19 fF more from enb than cmpn, and 1.5 um of clearance brought that to 0.06 fF. Five fingers of 2.8 um for the 14 um input devices raised dp and dn to 3.0 fF through the extra tail stripe, so four fingers of 3.5 um were kept.

Trim step lost to a slow comparator reset
   With the latch inputs straight on vss, the winning output was pulled up by its reset device while the latch inputs still conducted, until enb had reset dp and dn through 0.5 um devices. The outputs took 0.41 ns to reset at tt (cmpdelay), valid fell that much later, and the slice's shift output then released node A after the trim0 tap, so trim0 and trim1 gave nearly the same window and the trim step fell to 22 ps at tt and 26 ps at ss_cold on the extracted core, against 30 ps. A 4 um enable inverter and 1 um dp and dn resets bring the reset to 0.28 ns at tt and the least step to 59 ps (at ff_hot), with the first decision at ss_cold 0.70 ns on the extracted comparator. Putting the latch tail back gave 0.25 ns but 0.77 ns at ss_cold on the schematic, and 1.5 um resets alone 0.29 ns but 0.80 ns.

Mid-code input of code 191 with the rebuilt comparator
   The rebuilt input pair is off in reset, and its 14 um / 0.4 um gates added about 0.2 units to the top-plate parasitic (1.88 units at ff_hot with the 4 um unit). The MSB step was then short by 0.44 LSB, the residue of the mid-code input of code 191 sat 0.09 LSB above bit 2's threshold, and the msb bench returned 192 at ff_hot with the extracted slices (a copy of the msb deck with the top plates saved). A 4.4 um unit brought the parasitic to 1.53 units and the code back, but the MSB step then settled 5 ps after the shortest reset at ff_hot. The unit is now 4.2 um (27.1 fF), which gives 1.67 units at ff_hot, code 191 and a settling margin of 62 ps there.

Behavioural model
-----------------

Offset interpolated at the input's common mode
   The first model took every decision's offset at cm 0.5 V, because its offset procedure unpacked the parameters, whose input common mode cm overwrote the argument of the same name. A model test with an offset at cm 0.057 V alone caught it. The argument is now called common.

No .noise under KLU
   ngspice refuses .noise with the KLU solver, which the sign-off configuration sets for every run. The comparator noise testbench has a `.option sparse` line after the header, so its whole run uses Sparse.

DNL from the offset's walk along the common mode (open)
   The model's DNL reaches 1.00, 1.06 and 1.30 LSB at tt, ss_cold and ff_hot in the worst of 5 samples, against the 0.5 LSB stretch limit. In those samples the comparator's offset differs by about a LSB between cm 0.5 V, where the MSB is decided, and cm 0.057 V, near which the last decisions sit (sample 4 at tt has 7.8 and 14.9 mV). The MSB's threshold then lies a LSB away from where the lower bits expect it, and codes are lost or doubled there. This is the cause of the offset row's miss at cm 0.057 V, whose four attempts are recorded under Comparator, and it stays open with that row.

Sign-off run
------------

Sign-off run over its half hour (open)
   The first full sign-off run with bit_slice and reset_loop simulated extracted took 42.7 minutes of wall time and 300 CPU minutes on 8 cores, against the half hour that CI is given. Magic extracts each finger as a device of its own, so the extracted slice had 138 devices against 76 on its schematic and reset_loop had 157 against 104, and every device costs a PSP evaluation at each Newton iteration. Merging the parallel fingers in a copy of an extracted msb deck, as a test only, cut its analysis time from 111 to 68 s at tt. The rows of both cells are now 4 um tall, so that no device needs more than two fingers (98 and 108 devices), which brought msb at tt from 120 to 101 CPU seconds and bitcycle at ss_cold from 251 to 175 s with the slice alone, and the run of the offset testbench at cm 0.057 now searches its own common mode alone, which halves its CPU time. A larger maximum step in the whole-macro decks (100 and 200 ps), trapezoidal integration, trtol 10, looser abstol and vntol, and device bypass each saved at most 8% on msb at tt and were not used.

   The sign-off run at commit f2a60b6, with both changes, took 34.6 minutes of wall time and 218 CPU minutes of simulation (mc2 60, ramp 47, meta 44, trim 20, offset 17 and bitcycle 16 minutes). The simulations alone would fill 8 cores for 27 minutes, but the 40 MS/s ramp is the last long run that the rows' order starts, 22 minutes in, and it runs alone for its last 2.5 minutes. The rest of the time goes to the faults, the drawn cells' configurations, the tests and the layout. Further cuts would need fewer devices in the slice or fewer runs of the rows, so the half hour is listed as missed in signoff/pending.

   With the behavioural model in place, the sign-off run at commit 2c0ed55 took 48.9 minutes. The rows took 32.7 minutes and 227 CPU minutes, of which the model bench's 15 runs took 27 and the model blocks of the four ramps 8. The planted faults then took 15 minutes, because signoff runs each of the three faults with -j 2 for the whole of its run, and the model fault reruns the sndr row's 15 samples of about 100 s two at a time after the two msb faults have ended. A model run spends 54 s in the bit-cycle testbench and 26 s in the sampler testbench, so stopping the first at eoc and running only the sine of the second would shorten the fault by about a third; neither was tried.
