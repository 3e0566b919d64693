UMBRA comparator input offset by bisection, at both ends of the common-mode walk

.param cm=0.5
.param level=0.5
.param diff=0

* supply, reference and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 10
* clkb high holds the comparator in reset; one compare phase from 0.3 ns
vclk clkb_src 0 pulse({vdd} 0 0.3n 100p 100p 2.5n 5n)
rclk clkb_src clkb 50

* enable buffer
xbufn cmp_en clkb 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufp cmp_en clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cmp_en route to the comparator
cwire_en cmp_en 0 3f

* floating top plates, set by the bias network at the operating point
vbiasp biasp 0 {level+diff/2}
vbiasn biasn 0 {level-diff/2}
rbiasp biasp topp 100k
rbiasn biasn topn 100k
xdacp topp vref vref vref vref vref vref vref umbra_dac
xdacn topn vref vref vref vref vref vref vref umbra_dac

* The first decision, at the input common mode, is made with the boost on, and
* the late ones near cm 0.057 without it, as slice 1 drives it in the macro.
.param boosted={level > 0.3 ? 1 : 0}
vboost boost 0 {boosted*vdd}

xdut topp topn cmp_en boost cmpp cmpn vdd 0 umbra_comparator

* decision-latch gates, pass-gate drains and wire
cloadp cmpp 0 15f
cloadn cmpn 0 15f
* valid NAND2
xnan1 valid cmpp nmid 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnan2 nmid cmpn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap1 valid cmpp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap2 valid cmpn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cloadv valid 0 5f

* the row's common mode, for the search
.csparam cm_row={cm}

.control
save cmpp cmpn

* Each trial is one decision from the reset state, judged 2.05 ns after release;
* a positive outcome means inp was seen above inn. The run at cm 0.5 searches both
* common modes on the same mismatch draw, so their difference is the offset's shift
* along the walk; the run at cm 0.057 searches its own common mode alone. Search
* state stays in the const plot, because every tran opens a new plot.

let bad = 999
let skipped = 998
let offset_high = bad
let offset_low = bad
let offset_row = bad

* 64 mV halved 10 times resolves 0.06 mV
foreach k 1 2 3
  let found = bad
  if $k = 1
    let wanted = 0.5
    if abs(cm_row - 0.057) < 1e-6
      let found = skipped
    end
  end
  if $k = 2
    let wanted = 0.057
  end
  if $k = 3
    let wanted = cm_row
    if abs(cm_row - 0.5) < 1e-6
      let found = offset_high
    end
    if abs(cm_row - 0.057) < 1e-6
      let found = offset_low
    end
  end

  if found = bad
    alterparam level = $&wanted
    let low = -0.032
    let high = 0.032
    let steps = 0
    while steps < 10
      let middle = (low + high) / 2
      alterparam diff = $&middle
      reset
      tran 5p 2.4n 0 10p
      let split = v(cmpp) - v(cmpn)
      let outcome = 0
      meas tran outcome find split at=2.35n
      set outcome_text = $&outcome
      destroy all
      if abs($outcome_text) < 1e-6
        let steps = 99
      end
      if $outcome_text > 0
        let high = middle
      else
        let low = middle
      end
      let steps = steps + 1
    end
    if steps = 10 and low > -0.0319 and high < 0.0319
      let found = (low + high) / 2 * 1000
    else
      echo no flip within 32 mV at cm $&wanted, or an undecided trial
    end
  end

  if $k = 1
    let offset_high = found
  end
  if $k = 2
    let offset_low = found
  end
  if $k = 3
    let offset_row = found
  end
end

if offset_high < skipped
  let offset_shift = bad
  if offset_high < bad and offset_low < bad
    let offset_shift = offset_low - offset_high
  end
  echo offset_high_mv = $&offset_high
  echo offset_shift_mv = $&offset_shift
end
echo offset_low_mv = $&offset_low
echo offset_mv = $&offset_row

source benches/cpu_time.cmd
.endc
.end
