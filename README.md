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

## Setting up a machine

`.ci/run` is the whole set-up that CI does. When tclsh is missing or cannot load tcltest, math::statistics, math::fourier and csv, or make or python3 is missing, it installs Debian's tcl, tcllib, make and python3 with apt-get. It then checks that signoff, ngspice, magic, klayout, tclsh, make and python3 are on PATH and that the IHP SG13G2 kit lies under $PDK_ROOT/ihp-sg13g2, stops with a message if not, and runs `make test`. Everything else must already be on the machine, and on this one it comes from these places:

| tool | on this machine |
|---|---|
| signoff | /usr/local/bin/signoff, the installed sign-off command (`signoff help`) |
| ngspice | ngspice-45 in /usr/local/bin, compiled with KLU (`ngspice -v` says so) and with OSDI, which its banner does not list but its `osdi` command loads the kit's models |
| IHP SG13G2 kit | /opt/pdk/ihp-sg13g2, with PDK_ROOT=/opt/pdk set in the environment, and the PSP, R3 and MOSVAR models compiled for ngspice in libs.tech/ngspice/osdi |
| Magic | 8.3.629 in /usr/local/bin, run by `make layout` with the kit's libs.tech/magic/ihp-sg13g2.magicrc |
| KLayout | 0.30.8 in /usr/local/bin, ahead of Debian's klayout package of the same version in /usr/bin; doc/plots/layout_core.py takes the klayout Python module of $PYTHON_EXE (/opt/eda/bin/python3) |
| tclsh and tcllib | Tcl 8.6.16 and tcllib 2.0 from Debian's tcl and tcllib packages |
| gnuplot | 6.0 from Debian's gnuplot-nox, needed only to redraw the plots in doc/plots |

The specification names tcllib's math::fourier for the model's FFT. tcllib 2.0 here serves it (math::fourier 1.0.3), so nothing stands in for it.

The OSDI models are not loaded by ngspice itself. Under `signoff`, every run gets a start-up file that signoff writes into build/signoff/umbra/spice/.spiceinit, with an `osdi` line for each file in the kit's libs.tech/ngspice/osdi and SPICE_USERINIT_DIR and PDK set to match, so no set-up is needed for the make targets. To run a deck from build/ by hand, copy the kit's own start-up file, $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit, beside it and set PDK=ihp-sg13g2. That file loads psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi through $PDK_ROOT/$PDK, and this machine sets PDK=sky130A by default, so without the change ngspice finds no sg13_lv model.

On a new machine, `make ramp` is the first check and `make test` the whole one (see Use). At tt, `make ramp` runs the 25 MS/s and the 40 MS/s ramp, which took 430 s and 404 s of ngspice CPU time in the sign-off run named under Results (cpu_s of each ramp), and `make ramp FSAMPLE=25e6` runs the first alone. Each ramp then runs the model's block testbenches at its corner for the model_agreement row, which took another 87 and 90 s there (model_cpu_s). Each ramp runs on one core, so its wall time is close to its CPU time. `.ci/run`, which ends in `make test`, took 38.5 minutes of wall time and 208 CPU minutes on 8 cores in that run, measured in a clean clone.

## Results

Every figure below comes from `.ci/run` in a clean clone of this repository with an empty HOME, made on 2026-12-23 at commit 554131a (38.5 minutes and 208 CPU minutes on 8 cores, which misses the half hour CI aims at and is listed in signoff/pending). In it `signoff run signoff/umbra.toml` simulated the comparator, bit_slice and reset_loop from their extracted layouts (capacitance only) and the DAC, samplers and control from their schematics, with junction areas and estimated wire loads, so every whole-macro and core row is judged on the extracted core. signoff's own tables call these figures schematic, because some cells of each testbench are. Transients use ngspice with KLU and reltol 1e-3, and mismatch rows use fixed seeds. A limit is the specification's unless the row is marked as our own, and those rows guard the design review's findings.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp fit error, 17 conversions over +/-0.9 V | at most 1 LSB | 0 | 0 | 0.77 |
| ramp eoc slack to the window's end | at least 0 ns | 14.0 | 4.72 | 18.1 |
| eoc slack 50 uV above the MSB and 128/129 thresholds | at least 0 ns | 13.9 | 3.94 | 18.1 |
| bit cycle at 1 LSB, -40 C / 125 C | at most 3.4 ns | 1.89 / 2.06 | 3.22 / 3.19 | 1.28 / 1.46 |
| bits resolved, 20 samples at -40 C and at 125 C | at least 8 | | 8 | |
| comparator offset sigma, cm 0.5 / cm 0.057, 30 samples | at most 5 mV | 1.70 / 1.83 | 1.35 / 1.58 | 2.83 / 2.63 |
| power from vdd and vref at 25 MS/s | at most 0.6 mW | 0.526 | | |
| SNDR near Nyquist, worst of 5 samples (model) | at least 46 dB | 48.50 | 48.75 | 48.16 |
| model against transistor codes on the ramp | at most 1 LSB | 1 | 0 | 1 |
| DNL over 256 codes, worst of 5 samples (model, stretch) | at most 0.5 LSB | 0.12 | 0.07 | 0.24 |
| offset shift from cm 0.5 to 0.057: mean, sigma (our own) | within 0.7 mV, at most 2 mV | -0.08, 0.51 | 0.21, 0.50 | -0.20, 1.22 |
| width of code 128 from meta's thresholds (our own) | 0.75 to 1.25 LSB | 0.93 | 0.97 | 1.01 |
| idle vdd current, eoc to the next conversion (our own) | at most 5 uA | 1.55 | 3.95 | 6.40 (missed) |
| comparator delay, first decision at 0.45 / 0.5 / 0.55 V (our own) | at most 0.75 ns | 0.47 / 0.46 / 0.46 | 0.63 / 0.70 / 1.04 (missed) | 0.42 / 0.41 / 0.40 |
| comparator largest device voltage (our own) | at most 1.32 V | 1.28 | 1.22 | 1.36 (missed) |
| reset window less MSB settling, -40 C / 125 C (our own) | at least 0 ns | 0.17 / 0.16 | 0.44 / 0.39 | 0.054 / 0.036 |
| growth of the reset window per trim step (our own) | at least 0.03 ns | 0.083 | 0.140 | 0.059 |
| clk fall to eoc over every trim word (our own) | at most 30 ns | 17.5 | 27.6 | 13.0 |
| top-plate parasitic (our own) | at most 2 units | 1.64 | 1.49 | 1.67 |

The 40 MS/s stretch rows, the sampler rows and every other row are in the datasheet's Results table (doc/datasheet.rst), written from the run's values.csv by doc/results.tcl. Rows that are not met yet, and parts that are not built yet, are listed in signoff/pending with their figures and reasons.

The drawn cells pass their own configurations (zero DRC errors, an LVS match, one row on the extracted cell at each corner):

| cell | area | row on the extracted cell | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| umbra_bit_slice | 1113 um2 | decision latch resolve, at most 1.0 ns | 0.29 | 0.49 | 0.20 |
| umbra_reset_loop | 1318 um2 | temporizer at trim2, at most 1.2 ns | 0.56 | 0.94 | 0.40 |
| umbra_comparator | 488 um2 | release to decision, at most 0.75 ns | 0.40 | 0.67 | 0.44 |

Outside CI, `make offset-mc` gave an offset sigma of 3.05 mV at ff_hot and 2.21 mV at tt over 200 samples at cm 0.057 V (comparator extracted), on 2026-12-23 at commit 554131a.

## Use

    make ramp            # 16-level full-scale ramp, prints the codes and figures (CORNER=ss_cold, FSAMPLE=40e6)
    make test            # measurement tests, the drawn cells, signoff run on every configuration, the pending list
    make meta            # inputs 50 uV from the MSB and the 128/129 thresholds (CORNER as above)
    make trim            # reset window and bit cycle of every trim word (CORNER as above)
    make powerup         # the first four conversions after vdd and vref rise
    make model           # the behavioural model's SNDR, DNL and INL, 5 samples (CORNER as above)
    make mc              # outside CI: the model over 200 samples at ff_hot, summarised by model/mc.tcl
    make offset-mc       # outside CI: comparator offset at cm 0.057 over 200 samples at ff_hot and at tt
    make layout          # the drawn cells into build/layout
    make crossings       # once, outside CI: each block's shortest bench at the crossings, into doc/crossings.rst

`make ramp` without FSAMPLE runs the ramp at every sample rate its rows ask for (25 MS/s for the binding rows and 40 MS/s for the stretch rows at tt). `make test` is what CI runs (.ci/run). Only a verdict of SIGNOFF PASS from `signoff` is signed off, and SIGNOFF OPEN means the rows in signoff/pending are still open.

## Layout of the repository

| path | holds |
|---|---|
| cells/ | one subcircuit a file; umbra_dac_loop and umbra only place other cells |
| layout/ | Magic Tcl scripts of the drawn cells (umbra_comparator, umbra_reset_loop, umbra_bit_slice) and their shared drawing procedures |
| benches/ | ngspice decks and the Tcl command benches of the whole macro |
| signoff/ | umbra.toml with the locked umbra.limits.toml, an analog configuration for each drawn cell, pending, and the crossings configuration |
| tests/ | tcltest tests of the measurement code, with cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review, crossings, the record of design failures, and plots/ with the scripts that draw them |
