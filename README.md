# UMBRA

UMBRA is an 8-bit asynchronous SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices only. It converts at 25 MS/s from 1.08 to 1.32 V and from -40 to 125 C, with a 0.9 V reference from the bench, so the differential full scale is 1.8 Vpp and one LSB is 7.03 mV. It samples the error of a multiphase buck controller, whose digital loop needs each code within one sample period, so every code appears on d7..d0 when eoc rises, well before the next sampling edge.

The input is tracked while clk is high and sampled on its falling edge. Eight decisions then follow one another without a clock: each comparator decision is stored straight into the one decision latch that is enabled, and a reset loop holds the comparator in reset for a trimmed delay while the DAC settles, then releases it again.

```
            clk high: track          clk low: convert
 vinp ---[ sampler ]---+ topp ------------+
                       |                  +--[ comparator ]--- cmpp, cmpn ---+---------------+
                  [ dac p ] <- botp1..7   |        ^ cmp_en                  |               |
                  [ dac n ] <- botn1..7   |        |                         v               v
 vinn ---[ sampler ]---+ topn ------------+   [ reset_loop ] <- trim0..4   valid ---> [ dac_loop ]
                                                   ^  node A, temporizer            8 x bit_slice
 clk ----[ control ]-- start, startb --------------+--------------------------> control --> d7..d0, eoc
 vref -------------------------------------------------------------------------> slice drivers
```

## Results

Every figure below comes from one `signoff run signoff/umbra.toml` on the schematic, with junction areas and estimated wire loads, made on 2026-12-22 by .ci/run in a clean clone of this repository (23.5 minutes on 8 cores, 141 CPU minutes; an earlier full run gave the same figures). Transients use ngspice with KLU and reltol 1e-3, and mismatch rows use fixed seeds. A limit is the specification's unless the row is marked as our own, and those rows guard the design review's findings.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp fit error, 17 conversions over +/-0.9 V | at most 1 LSB | 0 | 0 | 0 |
| ramp eoc slack to the window's end | at least 0 ns | 17.4 | 11.1 | 20.2 |
| eoc slack 50 uV above the MSB and 128/129 thresholds | at least 0 ns | 17.3 | 10.4 | 20.2 |
| bit cycle at 1 LSB, -40 C / 125 C (schematic, not yet extracted) | at most 3.4 ns | 1.58 / 1.76 | 2.65 / 2.67 | 1.10 / 1.28 |
| bits resolved, 20 samples at -40 C and at 125 C | at least 8 | | 8 | |
| comparator offset sigma, cm 0.5 / cm 0.07, 30 samples | at most 5 mV | 3.39 / 5.003 (missed) | | |
| power from vdd and vref at 25 MS/s | at most 0.6 mW | 0.318 | | |
| 40 MS/s ramp: eoc slack, fit error (stretch) | at least 0 ns, at most 1 LSB | 6.19, 0 | | |
| codes 64 and 191 exact (our own) | 0 LSB | 0 | 0 | 0 |
| reset window less MSB settling, -40 C / 125 C (our own) | at least 0 ns | 0.21 / 0.30 | 0.29 / 0.40 | 0.16 / 0.27 |
| comparator release to decision at 1 LSB (our own) | at most 0.75 ns | 0.29 | 0.65 | 0.24 |
| top-plate parasitic (our own) | at most 2 units | 2.01 (missed) | 1.87 | 2.20 (missed) |
| sampler near-Nyquist error (our own) | at most 0.25 LSB | 0.015 | 0.019 | 0.003 |
| sampler hold feedthrough (our own) | at most 0.1 LSB | 0.001 | under 0.001 | 0.053 |
| sampler largest device voltage (our own) | at most 1.32 V | 1.38 (missed) | 1.41 (missed) | 1.51 (missed) |

The ramp's power includes 39 uA of vdd current between eoc and the next rising clk edge at tt. The SNDR and model-agreement rows wait for the behavioural model. Rows that are not met yet, and parts that are not built yet, are listed in signoff/pending with their figures.

## Use

    make ramp            # 16-level full-scale ramp, prints the codes and figures (CORNER=ss_cold, FSAMPLE=40e6)
    make test            # measurement tests, the drawn cells, signoff run on every configuration, the pending list
    make meta            # inputs 50 uV from the MSB and the 128/129 thresholds (CORNER as above)
    make trim            # reset window and bit cycle of every trim word (CORNER as above)
    make powerup         # the first four conversions after vdd and vref rise
    make layout          # the drawn cells into build/layout
    make crossings       # once, outside CI: each block's shortest bench at the crossings, into doc/crossings.rst

`make ramp` without FSAMPLE runs the ramp at every sample rate its rows ask for (25 MS/s for the binding rows and 40 MS/s for the stretch rows at tt). `make test` is what CI runs (.ci/run). It needs the installed `signoff` command, which is the project's sign-off: only a verdict of SIGNOFF PASS is signed off, and SIGNOFF OPEN means the rows in signoff/pending are still open. It also needs ngspice with the IHP SG13G2 kit under PDK_ROOT, Magic and KLayout for the drawn cells, python3, and tclsh 8.6 with tcllib.

## Layout of the repository

| path | holds |
|---|---|
| cells/ | one subcircuit a file; umbra_dac_loop and umbra only place other cells |
| layout/ | Magic Tcl scripts of the drawn cells (umbra_comparator, umbra_reset_loop, umbra_bit_slice) and their shared drawing procedures |
| benches/ | ngspice decks and the Tcl command benches of the whole macro |
| signoff/ | umbra.toml with the locked umbra.limits.toml, an analog configuration for each drawn cell, pending, and the crossings configuration |
| tests/ | tcltest tests of the measurement code, with cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review, crossings, the record of design failures, and plots/ with the scripts that draw them |
