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

Every figure below is from the schematic, with junction areas and estimated wire loads, simulated by `signoff sim signoff/umbra.toml BENCH --corner CORNER` on 2026-12-22. The specification's limit is given where it sets one.

RESULTS_TABLE

Rows that are not met yet, and parts that are not built yet, are listed in signoff/pending with their figures.

## Use

    make ramp            # 16-level full-scale ramp at tt, prints the codes and figures (CORNER=ss_cold for another)
    make test            # measurement tests, then signoff run on every configuration, then the pending list

`make test` is what CI runs (.ci/run). It needs the installed `signoff` command, which is the project's sign-off: only a verdict of SIGNOFF PASS is signed off, and SIGNOFF OPEN means the rows in signoff/pending are still open. It also needs ngspice with the IHP SG13G2 kit under PDK_ROOT, and tclsh 8.6 with tcllib.

## Layout of the repository

| path | holds |
|---|---|
| cells/ | one subcircuit a file; dac_loop and umbra only place other cells |
| benches/ | ngspice decks and the Tcl command benches of the whole macro |
| signoff/ | umbra.toml, the locked umbra.limits.toml and pending |
| tests/ | tcltest tests of the measurement code, with cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review and the record of design failures |
