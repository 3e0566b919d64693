UMBRA datasheet
===============

UMBRA is an 8-bit asynchronous successive-approximation ADC macro for IHP SG13G2, built from sg13_lv devices only. It converts a differential input at up to 25 MS/s from a single clock, and delivers each code on d7..d0 with a rising eoc within the sample period that took it.

The input is tracked while clk is high and sampled on the falling edge. A bootstrapped NMOS switch on each side samples onto the top plates of a binary cap_cmim array, and the eight decisions follow without a clock. The comparator's decision is stored directly into the one enable-gated decision latch that is enabled, whose drivers switch one bottom plate of the higher side from vref to ground (monotonic switching). The comparator is then held in reset for a trimmed delay while the array settles, and released again. When the eighth latch has resolved, the output flip-flops take the code and eoc rises.

Where the figures come from
---------------------------

The comparator was rebuilt and drawn again after the sign-off run of commit 2c0ed55 on 2026-12-23. The Results table, Drawn core, the input common-mode window, the comparator figures, and the clocks run and the first five rows of the output timing in Timing come from the sign-off run of commit 554131a on the same day, which ran `.ci/run` in a clean clone (the run in the README). The other sections and figures (pins, the rest of Timing, trim, power split and power against sample rate, power-up, the behavioural model and the plots other than the layout) still give figures from the runs they name, made with the earlier comparator, its 4 um DAC unit and the earlier bitcycle and trim testbenches, and have not been measured again. The scripts in doc/plots that compute or draw figures take a run folder (build/signoff/umbra/spec of a clone) as their argument. Each figure names its view:

.. list-table::
   :header-rows: 1

   * - View
     - What was simulated
   * - core extracted
     - the whole macro or the bitcycle and trim testbenches, with umbra_comparator, umbra_bit_slice and umbra_reset_loop from their extracted layouts (capacitance only) and the DAC, samplers and control from their schematics. In the runs before commit 554131a the comparator was simulated from its schematic. signoff's own tables call every such figure schematic, because some cells are
   * - schematic
     - one block from its schematic, with junction areas and estimated wire loads (the comparator's testbenches use its extracted layout since commit 554131a)
   * - extracted cell
     - one drawn cell alone, from its extracted layout
   * - model
     - the Tcl behavioural model, with its parameters from block testbenches at the same corner

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 125 C, bcs passives). Transients use ngspice with reltol 1e-3, and mismatch rows use fixed seeds.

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
     - sample clock, high to track, sampled on the falling edge
   * - trim0..trim4
     - input
     - one-hot reset-delay trim, static, trim2 for normal use
   * - d7..d0
     - output
     - offset binary code, d7 the MSB, 255 for the most positive input
   * - eoc
     - output
     - rises when d7..d0 hold the new code, falls early in the next track

The whole-macro testbenches drive the pins through the source impedances below and load the outputs with 20 fF each. No testbench has a decoupling capacitor on vdd or vref: the only supply network is the series resistance of each source, so every whole-macro figure here includes the drop across it. The reference current peaks at 4.4 mA in the tt ramp as the MSB step switches, which is 44 mV across the 10 Ohm source, and the DAC's settling in the reset window was measured with that source (bitcycle testbench).

.. list-table::
   :header-rows: 1

   * - Pin
     - Source or load in the whole-macro testbenches
     - tt
     - ss_cold
     - ff_hot
   * - vdd
     - 0.5 Ohm source
     - see Power
     -
     -
   * - vref
     - 10 Ohm source; mean current over the ramp's conversions (uA)
     - 74.8
     - 87.0
     - 67.3
   * - vinp, vinn
     - 50 Ohm each side; sampling capacitance of each side in track (pF)
     - 3.17
     - 3.47
     - 2.86
   * - clk
     - 50 Ohm source, 100 ps edges
     - not measured
     -
     -
   * - trim0..trim4
     - 1 kOhm to vdd or to ground
     - static
     -
     -
   * - d7..d0, eoc
     - 20 fF each
     -
     -
     -

The reference current is the mean from the first clk fall to the last window's end of the 25 MS/s ramp (power.tcl, core extracted). The sampling capacitance is 127 units plus the top-plate parasitic from the dac testbench (comparator extracted, run at commit 554131a): a unit is 27.1, 29.8 and 24.5 fF, and the parasitic, with the off sampler and the comparator attached, is 1.64, 1.49 and 1.67 units at tt, ss_cold and ff_hot (44.4 fF at tt). The comparator's own input, part of that parasitic, is 18.9 to 19.4 fF in reset and 61 to 64 fF while it compares (cmpdelay testbench, same run). The on-state switch's own capacitance is not in these figures. No testbench measures the input capacitance in hold or at clk.

Timing
------

A conversion starts at the falling edge of clk and must end before the next rising edge, because that edge resets every latch. The code is taken by the output flip-flops two gate delays after the eighth latch has resolved, and eoc rises after six more slow stages, so d7..d0 have settled at the pins before eoc rises. The code is then held until the pins move late in the next conversion, so the previous code stays on the pins through the whole track. eoc falls once the latches have been reset (clk rise to eoc fall in the output timing table).

.. figure:: plots/timing_tt.png

   clk, eoc, d7 and d0 over conversions 8 and 9 of the 25 MS/s ramp at tt (codes 119 and 136), drawn by plots.tcl from the ramp record of the sign-off run of commit f2a60b6 (core extracted, with the comparator before its rebuild).

Every whole-macro testbench runs clk 25% high and uses the default trim (trim2). The table gives the clocks that the sign-off run of commit 554131a ran on the whole macro. No other clock was run there, so this datasheet gives no clk limits beyond these two clocks. A control whose conversion window does not depend on the duty cycle, and the range of clocks it accepts, are not built yet (duty_cycle in signoff/pending).

.. list-table:: clocks run on the whole macro (ns)
   :header-rows: 1

   * - Sample rate
     - clk high
     - clk low
     - Corners
     - Rows
   * - 25 MS/s
     - 10
     - 30
     - tt, ss_cold, ff_hot
     - every other whole-macro row
   * - 40 MS/s
     - 6.25
     - 18.75
     - tt
     - speed_40 and speed_40_linearity (stretch)

clk must stay low for longer than the longest clk fall to eoc rise in the output timing table, or the next rising edge ends the conversion before eoc. At ss_cold a low time of 25.5 ns fails for an input near a threshold (the second row of that table).

The least clk high time run on the whole macro is thus 6.25 ns at tt, in the 40 MS/s ramp, and 10 ns at ss_cold and ff_hot. In the sampler testbench the switch alone tracks in 6.25 ns, and its held near-Nyquist sine is within 0.014 LSB of its fit at every corner (schematic), but at ss_cold the whole macro does not convert right with 6.25 ns high: a whole-macro run there with 6.25 ns high and 33.75 ns low, outside CI, returned wrong codes, where the same inputs with 10 ns high gave the right ones.

.. list-table:: output timing (ns)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - clk fall to eoc rise, longest over the ramp
     - 15.96
     - 25.28
     - 11.92
   * - clk fall to eoc rise, input 50 uV from a threshold
     - 16.14
     - 26.06
     - 11.95
   * - clk fall to eoc rise, longest over every trim word
     - 17.49
     - 27.64
     - 12.97
   * - eoc rise to the next clk rise, least over the ramp
     - 14.04
     - 4.72
     - 18.08
   * - data setup to eoc rise, least over the ramp
     - 0.1931
     - 0.1645
     - 0.2102
   * - clk rise to eoc fall
     - 2.47 to 2.54
     - 4.10 to 4.28
     - 1.76 to 1.80
   * - clk fall to the first data pin move, least (hold of the previous code)
     - 13.99
     - 22.55
     - 10.18

The first five rows come from the sign-off run of commit 554131a (core extracted). The first is 30 ns less the ramp_eoc row, the second 30 ns less the meta_eoc row, the third is the trim_eoc row (1 LSB at the comparator), the fourth the ramp_eoc row and the fifth the eoc_setup row. The last two rows come from `tclsh doc/plots/timing.tcl RUN_DIR` on the 25 MS/s ramp records of the sign-off run of commit f2a60b6 (core extracted, with the comparator before its rebuild), which also found no data pin moving during any track, and have not been measured again. At 40 MS/s and tt, eoc rose 15.96 ns after clk fell, which is the 18.75 ns window less the 2.795 ns of the speed_40 row (sign-off run of commit 554131a).

Trim
----

The trim pins select the tap of the reset temporizer, which holds the comparator in reset while the DAC settles. The table gives the shortest reset window and the longest bit cycle with 1 LSB at the comparator for each trim word (trim testbench, core extracted). Each step adds 0.06 to 0.18 ns to the window. The MSB step settles to 0.5 LSB in 0.52, 0.78 and 0.35 ns at tt, ss_cold and ff_hot (bitcycle testbench at -40 C, core extracted), so every word leaves the DAC its settling time, and every word keeps the bit cycle within 3.4 ns.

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

A word with no bit set turns on the default tap, so it acts as trim2 (within 1 ps in every figure above). With two bits set, both taps drive the tap node, and trim0 with trim4 gives a window 0.03 to 0.07 ns longer than trim0 alone. That is the only word with more than one bit set that was run. Every word run ended its conversion within the 30 ns window (trim_eoc row).

Power
-----

Power is the mean of each source's current times its voltage from the first clk fall of the ramp to the end of its last window, which is the method of the ramp testbench's power figure. `tclsh doc/plots/power.tcl RUN_DIR` splits it into vdd and vref for every ramp folder of a run, and its totals agree with the testbench's power_mw. Every row is core extracted.

.. list-table:: power at 25 MS/s
   :header-rows: 1

   * - Corner
     - vdd (mW)
     - vref (mW)
     - total (mW)
     - energy per conversion (pJ)
   * - tt
     - 0.471
     - 0.067
     - 0.538
     - 21.5
   * - ss_cold
     - 0.364
     - 0.078
     - 0.442
     - 17.7
   * - ff_hot
     - 0.627
     - 0.061
     - 0.688
     - 27.5

The specification's power limit of 0.6 mW holds at 1.2 V and 27 C, which is tt. At ff_hot the macro draws 0.688 mW. The vdd figure includes the current between eoc and the next rising clk edge, which is 33.7, 26.7 and 46.6 uA at tt, ss_cold and ff_hot (idle_ua of the ramp).

.. list-table:: power against sample rate at tt
   :header-rows: 1

   * - Sample rate
     - vdd (mW)
     - vref (mW)
     - total (mW)
     - vref current (uA)
     - energy per conversion (pJ)
   * - 10 MS/s
     - 0.211
     - 0.027
     - 0.238
     - 29.9
     - 23.8
   * - 25 MS/s
     - 0.471
     - 0.067
     - 0.538
     - 74.8
     - 21.5
   * - 40 MS/s
     - 0.732
     - 0.108
     - 0.839
     - 119.6
     - 21.0

The 25 and 40 MS/s rows come from the sign-off run. The 10 MS/s row comes from one ramp run of our own on 2026-12-23 at commit 7a6908a, whose cells and testbenches are those of the sign-off run (`signoff sim signoff/umbra.toml ramp --corner tt --at fsample=10e6`, core extracted). Its codes were exact, eoc came 60.35 ns before clk rose, and the run took 923 s of ngspice CPU time. The clock stays 25% high at every rate, and the energy per conversion rises at 10 MS/s because the current between conversions flows for longer.

The Walden figure of merit, P / (2^ENOB x fs) with the 0.538 mW at 25 MS/s and tt and the ENOB of the model's near-Nyquist SNDR at tt (7.73 bits, the worst of 5 samples), is 102 fJ per conversion step.

Input range and overrange
-------------------------

The converter's full scale is +/-vref differential about a 0.5 V common mode, so each input moves between 0.05 and 0.95 V. Switching every bottom plate moves a top plate by vref times 127 units over the plate's whole capacitance (127 units plus the parasitic), which is 0.889, 0.890 and 0.888 V at tt, ss_cold and ff_hot (range_v of the dac testbench, run at commit 554131a), slightly less than vref.

The input common mode may lie anywhere from 0.45 to 0.55 V. The first decision is made at the input common mode, and monotonic switching walks the top plates' common mode down by 0.443 V over the conversion, so the last decision is made between 0.007 and 0.107 V. The comparator_delay row runs the first decision at 0.45, 0.5 and 0.55 V with the last one 0.443 V lower. It is met over the whole window at tt and ff_hot, and at ss_cold up to 0.5 V. At ss_cold with the first decision at 0.55 V it takes 1.03 ns against 0.75 ns (extracted comparator), because at 1.08 V and -40 C the input pair has only 63 mV of overdrive there. The row is listed as missed, and no whole-macro testbench has been run at that common mode. The offset at both ends of the window, run once outside CI with `signoff sim signoff/umbra.toml offset --samples 30 --at cm=CM` at commit 554131a (comparator extracted), is 1.81, 1.39 and 3.10 mV at tt, ss_cold and ff_hot with the first decision at 0.45 V, 1.60, 1.31 and 2.60 mV at 0.55 V, 2.10, 1.83 and 3.03 mV with the last decision at 0.007 V, and 1.67, 1.46 and 2.35 mV at 0.107 V. Over 200 samples at cm 0.057 V (`make offset-mc`, same commit) the sigma is 3.05 mV at ff_hot and 2.21 mV at tt.

An input beyond the top of the range finds the positive side higher at every decision, because the DAC can lower it by at most its full range, so the code is 255. An input below the bottom of the range gives 0 in the same way. By design the code clips there rather than wrapping. The ramp's end levels, the mid-codes of 0 and 255 at -0.8965 V and +0.8965 V, returned 0 and 255 at every corner. In the run at commit 2c0ed55, before the comparator was rebuilt, the upper half of the ramp read one code high at ff_hot (code error plot below) and code 255 lay 0.97 LSB below the best-fit line. In the run at commit 554131a the fit error at ff_hot is 0.77 LSB. No input beyond +/-0.9 V was simulated, so the device voltages of the sampler for such an input are not known.

Power-up
--------

The bootstrap capacitors charge only while clk is low. With vdd and vref rising in 1 ns and clk high straight away, the first conversion after power-up returned 181 at tt and no valid code at ss_cold (its conversion did not end in its window) for an input of code 200, and 201 at ff_hot. The second and later conversions returned 200 at tt and ss_cold and 201 at ff_hot (power-up testbench, core extracted). The first conversion after power-up must be discarded.

Behavioural model
-----------------

The records that are too long for transistors, a near-Nyquist spectrum and the DNL over all 256 codes, come from a Tcl model of the converter (model/umbra.tcl). A conversion in the model follows the circuit step by step. The input is sampled onto the two top plates with kT/C noise and with the sampler's error, which we take as a third harmonic whose peak is the sampler testbench's largest error on a held near-Nyquist tone. Each of the eight decisions then compares the top plates with the comparator offset at that decision's common mode, interpolated between the offsets measured at 0.5 V and 0.057 V on the same mismatch sample, plus a Gaussian comparator noise. The higher plate is stepped down by vref times its measured weight. Each decision takes tau ln(vref / abs(v)) on top of the loop delay of its bit cycle, and a decision that would come after the end of the window is lost, with every later one.

The model bench (benches/model.tcl) simulates the blocks it needs at its own corner and mismatch sample before it runs the model, through the same netlist as every other row:

.. list-table:: model parameters, nominal sample
   :header-rows: 1

   * - Parameter
     - Testbench
     - tt
     - ss_cold
     - ff_hot
   * - MSB weight (units of 1/128 of the step)
     - dac
     - 63.60
     - 63.70
     - 63.50
   * - top-plate capacitance a side (pF)
     - dac
     - 3.174
     - 3.477
     - 2.870
   * - kT/C noise a side (uV)
     - from the above
     - 36.1
     - 30.4
     - 43.8
   * - comparator noise, input referred (uV rms)
     - cmpnoise (.noise estimate)
     - 712
     - 522
     - 954
   * - sampler error near Nyquist (LSB)
     - sampler
     - 0.014
     - 0.011
     - 0.008
   * - longest bit cycle at 1 LSB (ns)
     - bitcycle, 1 LSB run
     - 1.82
     - 2.99
     - 1.33
   * - regeneration time constant tau (ps)
     - bitcycle, 1 LSB run
     - 64.4
     - 130.2
     - 40.2

The comparator offsets at the two common modes come from the offset testbench (schematic) and are zero within 0.6 mV on the nominal sample. The bit-cycle and tau figures are core extracted, the rest schematic. These figures come from `signoff sim signoff/umbra.toml model --corner CORNER --samples 0` at commit b6b18a8 on 2026-12-23, and each run took about 95 s of ngspice CPU time.

The comparator noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The cmpnoise testbench measures the preamplifier's integration window T and its bias at mid-window in a transient, then runs .noise on a copy of the comparator held at that bias, and takes sqrt(S / 2T) for the input-referred white density S. It leaves out the latch's own noise after the window, the reset noise on the preamp outputs and flicker noise. The run uses Sparse in place of KLU, because ngspice refuses .noise under KLU.

The SNDR comes from 4096 conversions of a coherent tone of 2039 cycles (12.445 MHz at 25 MS/s) at -1 dBFS, with every noise source drawn from a seed that follows the mismatch sample, and the FFT of tcllib's math::fourier. The DNL and INL come from the transition levels of a noise-free ramp of 64 points per LSB, against the line through the first and last transitions. The bench writes the spectrum and the linearity into model_spectrum.txt and model_linearity.txt of its run folder.

.. list-table:: model figures, worst of 5 fixed-seed samples
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR near Nyquist (dB), at least 46
     - 48.28
     - 48.37
     - 47.48
   * - ENOB (bits)
     - 7.73
     - 7.74
     - 7.60
   * - largest DNL (LSB), at most 0.5 (stretch)
     - 1.00
     - 1.06
     - 1.30
   * - largest INL (LSB)
     - 1.01
     - 1.07
     - 1.31

These come from `signoff sim signoff/umbra.toml model --corner CORNER` (the sndr and dnl rows' 5 samples) at commit b6b18a8 on 2026-12-23. An ideal 8-bit converter gives 48.9 dB at -1 dBFS, so the circuit loses 0.4 to 1.4 dB, mostly to comparator noise, which is largest at ff_hot. The DNL misses its stretch limit in 5 of the 15 samples. In each of them the comparator offset moves with the common mode by about a LSB (sample 4 at tt has 7.8 mV at cm 0.5 V and 14.9 mV at cm 0.057 V), so the late decisions, which all sit near 0.06 V, see a different threshold from the MSB, and codes are lost or doubled at the MSB's transitions. An offset that stays put along the common-mode walk would remove this.

`make mc` runs the model bench over 200 fixed-seed samples at ff_hot, the corner with the lowest SNDR in the sndr row, and summarises them with model/mc.tcl. The run below was made on 2026-12-23 at commit b6b18a8 (`make mc MC_JOBS=6`), and took 64 minutes on 6 cores, about 100 s of ngspice CPU time a sample.

.. list-table:: model at ff_hot, 200 samples
   :header-rows: 1

   * - Figure
     - mean
     - sigma
     - worst
     - samples past the limit
   * - SNDR near Nyquist (dB), at least 46
     - 48.07
     - 0.11
     - 47.45
     - 0
   * - ENOB (bits)
     - 7.69
     - 0.018
     - 7.59
     -
   * - largest DNL (LSB), at most 0.5 (stretch)
     - 0.33
     - 0.25
     - 1.61
     - 40
   * - largest INL (LSB)
     - 0.31
     - 0.25
     - 1.63
     -

.. figure:: plots/mc_histogram.png

   SNDR and largest DNL of the 200 samples (model, ff_hot), drawn by `tclsh doc/plots/mc_plots.tcl build/mc` from the mc_samples.txt that model/mc.tcl writes.

The model's codes for the 17 ramp levels are compared with the transistors' in the ramp testbench, which simulates the model's blocks itself at the same corner (model_agreement row). The two differ by 1 LSB at every corner, the row's limit, and by no more. At tt they differ at three levels (codes 17, 68 and 238) and at ss_cold at one (17), where the model's codes sit one further from mid-scale than the transistors'. At ff_hot they differ at code 17 and 68 in the same way, and at codes 136, 153 and 170, where the transistors read one above their ideal codes and the model does not (Input range and overrange). These come from `signoff sim signoff/umbra.toml ramp --corner CORNER` at commit b6b18a8 on 2026-12-23 (with `--at fsample=25e6` at ss_cold and ff_hot), whose model blocks took 92, 107 and 93 s of CPU time at tt, ss_cold and ff_hot. The model's MSB weight of 63.60 units of 128 puts its transitions 0.6% closer to mid-scale than ideal, while the transistors gave the ideal codes at those levels. The weights are measured by AC with the comparator in reset, and we have not found which part of the circuit's own conversion makes up the difference.

Results
-------

The table holds every row of the sign-off configuration at every corner, from the sign-off run at commit 554131a, with the margin of the worst figure in each cell in parentheses. A negative margin is a miss, and an empty cell is a corner at which the row is not set. Rows marked stretch gate nothing, and rows marked own are the project's own, which guard the design review's findings. A cell with several figures gives them in the run's order (for example -40 C / 125 C, cm 0.5 V / 0.057 V, or the first decision at 0.45, 0.5 and 0.55 V), and sample rows give every sample. The Netlist column is signoff's, which says schematic whenever any cell of the testbench is a schematic, so the whole-macro and core rows read schematic although the comparator, bit_slice and reset_loop are simulated extracted in them. The table is written by `tclsh doc/results.tcl build/signoff/umbra/spec/values.csv`.

.. Generated by doc/results.tcl from values_554131a.csv of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - ramp_typical (LSB)
     - at most 1.0
     - 0 (1)
     -
     -
     - schematic
   * - ramp_eoc (ns)
     - at least 0.0
     - 14.04 (14)
     - 4.723 (4.72)
     - 18.08 (18.1)
     - schematic
   * - ramp_linearity (LSB)
     - at most 1.0
     - 0 (1)
     - 0 (1)
     - 0.7732 (0.227)
     - schematic
   * - meta_eoc (ns)
     - at least 0.0
     - 13.86 (13.9)
     - 3.938 (3.94)
     - 18.05 (18.1)
     - schematic
   * - bit_cycle (ns)
     - at most 3.4
     - 1.894 / 2.058 (1.34)
     - 3.22 / 3.185 (0.18)
     - 1.28 / 1.458 (1.94)
     - schematic
   * - mc_resolve (bits)
     - at least 8
     -
     - 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 / 8 (0)
     -
     - schematic
   * - offset (mV)
     - at most 5.0
     - 1.698 / 1.834 (3.17)
     - 1.352 / 1.577 (3.42)
     - 2.828 / 2.625 (2.17)
     - schematic
   * - power (mW)
     - at most 0.6
     - 0.526 (0.074)
     -
     -
     - schematic
   * - sndr (dB)
     - at least 46.0
     - 48.71 / 48.5 / 48.77 / 48.69 / 48.7 (2.5)
     - 48.89 / 48.75 / 48.88 / 48.87 / 48.91 (2.75)
     - 48.2 / 48.16 / 48.21 / 48.37 / 48.33 (2.16)
     - schematic
   * - model_agreement (LSB)
     - at most 1.0
     - 1 (0)
     - 0 (1)
     - 1 (0)
     - schematic
   * - speed_40 (stretch) (ns)
     - at least 0.0
     - 2.795 (2.79)
     -
     -
     - schematic
   * - speed_40_linearity (stretch) (LSB)
     - at most 1.0
     - 0 (1)
     -
     -
     - schematic
   * - dnl (stretch) (LSB)
     - at most 0.5
     - 0.0733 / 0.0262 / 0.0262 / 0.1151 / 0.0994 (0.385)
     - 0.0744 / 0.0354 / 0.0587 / 0.0511 / 0.0197 (0.426)
     - 0.0376 / 0.1004 / 0.0882 / 0.2262 / 0.2419 (0.258)
     - schematic
   * - msb_settled (own) (LSB)
     - at most 0
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - schematic
   * - code128_width (own) (LSB)
     - at least 0.75, at most 1.25
     - 0.9329 (0.183)
     - 0.9729 (0.223)
     - 1.009 (0.241)
     - schematic
   * - eoc_setup (own) (ns)
     - at least 0.1
     - 0.1931 (0.0931)
     - 0.1645 (0.0645)
     - 0.2102 (0.11)
     - schematic
   * - idle_current (own) (uA)
     - at most 5.0
     - 1.552 (3.45)
     - 3.949 (1.05)
     - 6.397 (-1.4, missed)
     - schematic
   * - trim_step (own) (ns)
     - at least 0.03
     - 0.083 (0.053)
     - 0.1395 (0.11)
     - 0.0592 (0.0292)
     - schematic
   * - trim_eoc (own) (ns)
     - at most 30
     - 17.49 (12.5)
     - 27.64 (2.36)
     - 12.97 (17)
     - schematic
   * - powerup_valid (own) (conversion)
     - at most 2
     - 2 (0)
     - 2 (0)
     - 1 (1)
     - schematic
   * - comparator_delay (own) (ns)
     - at most 0.75
     - 0.4668 / 0.456 / 0.4506 (0.283)
     - 0.6167 / 0.6985 / 1.038 (-0.288, missed)
     - 0.419 / 0.4086 / 0.4015 (0.331)
     - schematic
   * - comparator_voltage (own) (V)
     - at most 1.32
     - 1.277 (0.0431)
     - 1.222 (0.098)
     - 1.358 (-0.0379, missed)
     - schematic
   * - offset_shift_mean (own) (mV)
     - at least -0.7, at most 0.7
     - -0.07708 (0.623)
     - 0.2104 (0.49)
     - -0.1958 (0.504)
     - schematic
   * - offset_shift_sigma (own) (mV)
     - at most 2.0
     - 0.5122 (1.49)
     - 0.5031 (1.5)
     - 1.218 (0.782)
     - schematic
   * - reset_window (own) (ns)
     - at least 0
     - 0.1679 / 0.1625 (0.163)
     - 0.4368 / 0.3881 (0.388)
     - 0.054 / 0.0359 (0.0359)
     - schematic
   * - sampler_vgs (own) (V)
     - at most 1.32
     - 1.254 (0.0661)
     - 1.167 (0.153)
     - 1.383 (-0.0629, missed)
     - schematic
   * - sampler_vgd (own) (V)
     - at most 1.32
     - 1.32 (-0.0003, missed)
     - 1.278 (0.0421)
     - 1.391 (-0.0715, missed)
     - schematic
   * - sampler_vds (own) (V)
     - at most 1.32
     - 1.268 (0.0518)
     - 1.24 (0.0801)
     - 1.394 (-0.0738, missed)
     - schematic
   * - sampler_tracking (own) (LSB)
     - at most 0.25
     - 0.013 (0.237)
     - 0.0127 (0.237)
     - 0.0082 (0.242)
     - schematic
   * - sampler_feedthrough (own) (LSB)
     - at most 0.1
     - 0.0005 (0.0995)
     - 0.0002 (0.0998)
     - 0.0397 (0.0603)
     - schematic
   * - top_parasitic (own) (units)
     - at most 2.0
     - 1.638 (0.362)
     - 1.491 (0.509)
     - 1.674 (0.326)
     - schematic

The misses, each listed in signoff/pending:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Reason
   * - comparator_delay
     - At ss_cold with the first decision at cm 0.55 V, the top of the input common-mode window, the input pair has 63 mV of overdrive and takes 1.04 ns (Design failures, Comparator). It is met over the whole window at tt and ff_hot and up to 0.5 V at ss_cold.
   * - comparator_voltage
     - dp and dn dip below ground at release from the channel charge of their reset devices, and the enable edges and the outputs overshoot vdd, which at a 1.32 V supply leaves no room (1.36 V at ff_hot).
   * - idle_current
     - 6.40 uA at ff_hot against 5 uA. The comparator has no static path any more, and the rest has not been traced yet.
   * - sampler_vgs, sampler_vgd, sampler_vds
     - The clock buffers' track and trackb edges overshoot the 1.32 V rail, and the hold node is kicked past it, so no sampler design meets the row at a 1.32 V supply until those edges stop overshooting. Three attempts are recorded in Design failures, Sampler.

signoff/pending also holds the time of the sign-off run, the crossings, which were not run again for the rebuilt comparator, and the findings of the design review that are not built yet (a clock of any duty cycle, a trusted first code and a row on the sampler's boosted devices). The whole `.ci/run` took 38.5 minutes and 208 CPU minutes on 8 cores in the run at commit 554131a, against the half hour CI aims at.

Drawn core
----------

The comparator, the reset loop and one bit slice are drawn with Magic Tcl scripts from the kit's device generators, as umbra_comparator (488 um2), umbra_reset_loop (1318 um2) and umbra_bit_slice (1113 um2). The rows of the reset loop and the bit slice are 4 um tall, so that no device there needs more than two fingers. Each cell has zero DRC errors and an LVS match in its own sign-off configuration, and the macro simulates all three from their extracted layouts (capacitance only), so every whole-macro row is judged on the extracted core. The comparator is drawn as two mirrored halves, each pair's devices swapped between them, with dp and dn on short local straps from the input devices' inner stripes to the latch inputs' gates. Extracted, dp and dn carry 2.7 fF of wiring each and the outputs 8.6 and 8.5 fF, and no latch net differs from its partner by more than 0.06 fF to any other net. Its release row gives 0.44, 0.68 and 0.40 ns at tt, ss_cold and ff_hot on the extracted cell, against 0.75 ns.

.. figure:: plots/layout_core.png

   umbra_bit_slice, umbra_reset_loop and umbra_comparator, top to bottom, drawn by `$PYTHON_EXE doc/plots/layout_core.py` from `make layout` on 2026-12-23.

Design notes
------------

The conversion logic follows I. Pedrero de la Puente, "Design of a high-speed asynchronous digital logic for 11-bit 375-Msps SAR A-to-D converter" (master's thesis, Politecnico di Milano, 2021-22), Chapter 3, carried from the thesis's 28 nm CMOS at 0.9 V (its Section 1.3) to sg13_lv devices at 1.2 V.

From its Section 3.1 we take the DAC control loop. The decision latches are StrongArm latches without a tail device, triggered by the inverted comparator outputs, and a low-edge C2MOS shift register clocked by valid moves a 0 down the slices. The enable of each latch is the XNOR of its own and the previous slice's propagation signal, so a latch is enabled only once the comparator is back in reset and stays enabled until its decision is stored. The first slice takes startb in place of a previous propagation signal. We gate the latch inputs with full transmission gates, because a lone PMOS would leave the latch gates a PMOS threshold above ground and let an enabled latch creep before its decision. We also hold each undecided latch in reset until the 0 reaches its slice, which answers the leakage of floating latch outputs that Section 3.1.2 describes, and which matters at ff_hot.

From its Section 3.2 we take the comparator reset loop: node A (cmp_en) with a ratioed PMOS pull-up through a NAND, NMOS pull-downs that must win at every corner, and a delay-inverter temporizer whose taps are selected by transmission gates. Our temporizer is preset by cmp_en (its stages alternate NOR2 and NAND2 with cmp_en as the second input), so a rising cmp_en sets the line within a gate delay and only the reset edge ripples down to the tap. Its five taps sit at stages 2, 4, 6, 8 and 10. The loop differs from the thesis in one point: node A is pulled low by the enabled slice once its latch has resolved, not by valid directly, so a metastable decision always leaves the DAC its whole settling window. That pull-down is gated by the slice's shift flip-flop output, which falls as soon as the comparator is back in reset, so node A is let go before the shortest temporizer tap and the trim sets the window.

From its Section 3.3.2 we take the NAND valid in place of an XOR. A metastable decision lets both comparator outputs fall, which still fires valid and moves the loop on, and as the section notes, the code is then off by at most 1 LSB. The metastability detectors that the section weighs are left out. Our latches carry long, narrow keepers that finish a metastable decision after the comparator has reset, and eoc and the node A pull-down wait for the latch to resolve. With the input 50 uV from a threshold, eoc still came 3.94 ns before the window's end at ss_cold (meta_eoc row).

Two features of the thesis are dropped. Its converter resolves 11 bits in 13 steps, whose redundant first steps tolerate decision errors, and its comparator noise control (Section 3.3.1) switches capacitors onto the preamp outputs after a chosen step, fast and noisy for the redundant steps, slow and quiet for the last ones. At 8 bits we use eight binary steps with no redundancy, because the MSB step settles to 0.5 LSB with 0.18 ns or more to spare in the shortest reset window (reset_window row). A single comparator setting is used throughout, because the comparator's noise, 0.52 to 0.95 mV rms by the .noise estimate, is well below the 2.03 mV rms of quantization noise. The sndr row checks that at every corner with the model. The next version, at 10 bits, brings redundant steps back.

Every device was resized for 130 nm and 1.2 V. The thesis's steps take about 142 ps at 28 nm (its Section 3.4), and ours take 1.2 to 3.0 ns, so every delay and window was scaled to the DAC's settling and the kit's devices rather than copied. The temporizer stages have minimum channels and wide series devices (4 um PMOS in the NOR stages and 1.6 um NMOS in the NAND stages), because each drawn stage drives 4 to 9 fF of wiring, and take about 60 ps a stage at tt once drawn. The DAC drivers are 24 um wide for the 64-unit step (1.58 pF), which settles it to 0.5 LSB in about 0.5 ns at tt. The comparator's PMOS input pair is 14 um / 0.4 um with its wells on vdd, and its preamplifier tail is a long 1.5 um / 0.3 um switch that limits the pair's current, so that at the low common mode of the late decisions the pair keeps a small overdrive and its gain in front of the latch. The first decision, at the input common mode, has too little Vsg for that current at ss_cold, so a stack of two 10 um devices beside the switch is enabled for it alone, by slice 1's shift output p1, which is high from the track until the MSB is stored. The tail floats in reset and is pulled down by a small kick capacitor, so the pair is off and nothing conducts between conversions. The latch inputs (4 um / 0.3 um) and the cross-coupled NMOS (3 um / 0.2 um) are sized for mismatch, and xn and xp have no reset of their own. The DAC unit is a 4.2 um square cap_cmim (27.1 fF at tt), large enough that the top-plate parasitic, with the pair's gates in it, stays near 1.7 units at ff_hot and leaves the mid-code inputs of codes 64 and 191 their margin.

Plots
-----

.. figure:: plots/ramp_tt.png

   Codes of the 17-conversion ramp at tt against the ideal mid-code line (25 MS/s ramp, core extracted).

.. figure:: plots/ramp_error.png

   Code minus ideal code at each ramp level, at tt, ss_cold and ff_hot (25 MS/s ramps, core extracted). The points of the three corners are drawn 2 codes apart to stay visible.

.. figure:: plots/offset.png

   Comparator input offset of each of the 30 fixed-seed samples at cm 0.5 V and 0.057 V, at each corner, in 2 mV bins (offset testbench, schematic).

.. figure:: plots/cycle_tt.png

   cmp_en and the top plate of the load array over the eight decisions of one conversion with 1 LSB at the comparator (bitcycle testbench at tt and -40 C, core extracted, comparator schematic). The shortest reset window exceeds the MSB step's settling to 0.5 LSB by 0.27 ns.

.. figure:: plots/model_spectrum.png

   Spectrum of the model's -1 dBFS tone at 12.445 MHz in sample 4 at ff_hot, the sndr row's worst sample (47.48 dB, model).

.. figure:: plots/model_linearity.png

   DNL and INL of the same sample against code (model). The largest errors sit at the MSB's transition and at those of the next two bits, whose decisions are made at a common mode furthest from that of the last decisions.

The first four plots and the timing diagram are drawn by `tclsh doc/plots/plots.tcl RUN_DIR` with gnuplot, from the records of the sign-off run. The two model plots are drawn by `tclsh doc/plots/model_plots.tcl MODEL_DIR` from the model_spectrum.txt and model_linearity.txt of one model run, here build/m_ff/spec/model/ff_hot_sample_4 of `signoff sim signoff/umbra.toml model --corner ff_hot --out build/m_ff` at commit b6b18a8.
