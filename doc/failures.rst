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

Comparator
----------

Slow release at ss_cold
   The first sizing (pair 5 um / 0.4 um with its wells on vdd, 3 um tail, 1 um enable device) took 1.11 ns from release to decision at ss_cold and cm 0.5, because the pair had about 0.2 V of overdrive. A 10 um / 0.3 um pair with its wells on the tail, a 6 um tail and 0.5 um inner-node resets brought it to 0.71 ns.

Slow reset
   The outputs took 0.215 ns to reset at tt with 1 um reset devices. 2 um devices give 0.139 ns.

Offset at low common mode (open)
   The offset sigma is 13.5 mV at cm 0.07 at tt (30 samples), against the specification's 5 mV. The PMOS pair stays saturated only while its drains are below cm + |Vthp|, about 0.31 V at tt, but the NMOS latch inputs conduct only above their threshold, so at cm 0.07 the pair is in triode when the latch acts and the latch's own mismatch sets the offset. At ff_hot the pair's large overdrive gives the same result at cm 0.5 (9.1 mV). Two recorded attempts did not fix it:

   1. First cut, and narrower or current-limited preamp tails, smaller cross-coupled devices and no inner-node resets: the latch input's share of the offset stayed at 0.6 to 0.8 of its own mismatch at cm 0.07, and the slower variants missed the 0.75 ns release-to-decision target at ss_cold.
   2. A PMOS-input StrongArm latch enabled a few gates after the preamp: the latch's tail kick threw dp and dn up by 0.35 V, a stronger preamp drove them to vdd before the latch acted, cancelling capacitors gave the wrong sign at cm 0.5, and the variant that decided correctly took 0.65 ns at tt (limit 0.45 ns) and found no flip in half of its offset samples.

   3. A kicked preamp tail: during reset a weak pull-up holds the tail one pair Vsg above the input common mode, and at release a 38 fF cap_cmim lifts it by a fixed step, so the pair starts with a similar small overdrive at both common modes. The pair's wells moved to vdd, which keeps it saturated up to about 0.55 V at cm 0.07, and the latch inputs grew to 6 um / 0.3 um, which were the largest remaining term. This brought the offset at cm 0.07 to 5.03 mV at tt (30 samples with reltol 1e-4, and 5.003 mV in the sign-off run with reltol 1e-3), 5.48 mV at ff_hot and 4.47 mV at ss_cold (10 samples each), and to 2.1 to 3.8 mV at cm 0.5, within the speed targets (0.65 ns at ss_cold). Along the way a 38 fF kick with the wells on the tail drove dp and dn into triode, a kick without a tail switch ran out of charge once the larger latch inputs loaded dp and dn (0.53 to 0.71 ns), and the larger input junctions slowed the reset to 0.25 ns at ss_cold until the inner resets were widened to 1 um.

   The third design is used. It still misses 5 mV at cm 0.07 at tt and ff_hot, and its pull-up raises the reset-state input capacitance from 11.8 to 18.7 fF, which is why the top-plate parasitic grew past two units.

Loser output dip (open)
   The losing comparator output dips to about 0.6 vdd before the reset. The NAND valid and the slices read it correctly in every run so far, but it leaves little margin.

Sampler
-------

Bottom plate below ground at track start
   Releasing the bottom-plate ground switch with clkb let the boost capacitor dump charge into the gate, and the bottom plate fell to -0.39 V. The switch is now driven by a delayed clkb and is 10 um wide.

Middle node of the discharge path short of vdd
   Left to the protection device, the node between the protection and discharge devices stopped a threshold below vdd during track, so the protection device saw 1.49 V. A PMOS now holds the node at vdd during track.

A longer switch leaked more
   Lengthening the main switch to 0.18 um to cut leakage at ff_hot raised the feedthrough from 0.14 to 0.49 LSB, because sg13_lv_nmos has a reverse short-channel effect. The switch stays at minimum length and both switch and dummy were halved to 8 um, which gives 0.05 LSB.

Overstress from a fast bottom-plate rise
   The boosted gate rose faster than the top plate could follow a full-scale step (1.395 V gate to drain on the main switch). A 1 um input device in place of 4 um brought it to 1.364 V.

Gate kick at hold start
   The rising gate of the boost PMOS coupled through the ctop-to-gate PMOS and lifted the switch gate about 0.12 V as it sampled. Halving that PMOS to 4 um reduced the kick.

Operating point with floating top plates
   With the top plates floating, the operating point fell back to the transient method and gate leakage pulled a top plate to 1.1 V. The sampler bench sets a 1e12 Ohm shunt option, which moves a held plate by under 1 uV a hold.

Device voltages above 1.32 V (open)
   Every sampler device should keep |Vgs|, |Vgd| and |Vds| within 1.32 V. The worst seen with reltol 1e-4 is 1.49 V at ss_cold (|Vds| of the protection device during discharge) and 1.52 V at ff_hot (the local clkb delay stages, kicked through the bottom-plate switch). The sign-off run, at reltol 1e-3, gives 1.41 V and 1.51 V. The clock inputs also overshoot the rails by about 30 mV at ff_hot. Two recorded attempts did not fix it:

   1. First cut, tuned device by device: 1.36 V at ff_hot on the devices it checked.
   2. Four discharge schemes (a cross-coupled latch floating on the boost capacitor, the same with the bottom plate grounded at once, and two kick-capacitor variants): each either moved the floating latch as a whole (1.46 to 1.62 V) or pushed the turn-off past 220 ps at ss_cold (up to 790 ps).

   The first cut is kept because it meets tracking, turn-off and feedthrough.

Layout
------

Devices half a micron off their straps
   The first umbra_bit_slice build had 15 floating gate contacts (M1.d, Metal1 area under 0.09 um2), nine NWell notches (NW.b) and every port shorted to pin in LVS. The script set a device's origin from its finger width as `$w / $nf / 2`, which Tcl evaluates in integers when w is written as 1 or 3, so those devices sat 0.5 um below the row. The width is now taken as a double.

Extracted latch twice as slow as its schematic
   With one channel track for each of the 47 nets, the channel was 21 um high and every terminal reached it through a long strap. ctlp carried 24 fF and bitp 35 fF of wiring, and the slice_resolve time at ss_cold was 1.16 ns against 0.45 ns on the schematic. Nets that lie side by side now share a track (seven tracks in all), and each group of devices starts level in both rows, which brought the wiring on ctlp to 12 fF, the area from 2080 to 829 um2 and the resolve time to 0.60 ns.

Temporizer twice as slow once drawn (open)
   The first umbra_reset_loop layout put the five tap pass gates together at the end of the line, so each even stage node ran the length of the line with 14 to 18 fF of wiring. The default tap took 1.88 ns from cmp_en falling to the pull-up's gate falling at tt, against 0.73 ns on the schematic, and did not fire within the bench at ss_cold. Each pass gate now sits beside its stage, and the trim, select, run and stop nets run on tracks over the PMOS row, which halves the channel to seven tracks. A stage node now carries 4 to 9 fF and s 35 fF, and the default tap takes 1.53 ns at tt, 2.29 ns at ss_cold and 1.22 ns at ff_hot (limit 1.2 ns, schematic 0.73, 1.02 and 0.61 ns). The stages drive about 2 fF each on the schematic, so the wiring sets their delay. Halving every extracted capacitance of the earlier layout still gave 1.15 ns at tt, and its trim1 tap gave 1.29 ns at tt and 1.95 ns at ss_cold, so the line has to be resized for its wiring (shorter channels or fewer stages to the default tap) rather than redrawn.

Comparator input pair into the well tap
   The 10 um input devices were first drawn as two fingers of 2.5 um per unit, which reached the NWell tap at the top of the 2 um row and broke pSD, Cont and nBuLay rules in 46 places. The comparator's PMOS row is 0.5 um taller.

Comparator offset from its wiring
   The first comparator layout drew every latch pair as A B A B B A B A, kept one track per net in a plain order and put the kick track beside xn. The extracted comparator decided the wrong way with 1 LSB at cm 0.5 at ff_hot, and a sweep at tt put its offset at about 4.5 mV, with 30.4 fF of wiring on cmpn against 27.1 fF on cmpp and 4.5 fF from kick to xn. The right half is now the mirror image of the left with each latch pair's devices swapped, so cmpn, xn and the input resets are drawn as the mirror images of cmpp, xp and their partners, the kick track runs only beside the capacitor, and the channel order was chosen among the nested orders by the extracted offset, which is now -0.6 mV at cm 0.5 and 0.3 mV at cm 0.07 (tt). The input pair stays A B B A, so dp and dn still differ by about 0.7 fF.

Comparator stalls at ss_cold once wired (open)
   With 1 LSB at cm 0.5 at ss_cold the extracted comparator does not decide within the 1.3 ns compare phase of cmp_release, while at tt it takes 0.50 ns and at ff_hot 0.37 ns (schematic 0.28, 0.60 and 0.24 ns). The preamp outputs dp and dn carry 14 to 15 fF of wiring. On the schematic at ss_cold, every 3 fF added to dp and dn adds about 0.17 ns at cm 0.5 (0.77 ns with 3 fF, 1.35 ns with 15 fF), while removing the wiring on dp and dn alone from the extracted netlist brings that case back to 0.65 ns. The preamp has to be sized for 15 fF on each output.
