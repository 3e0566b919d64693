UMBRA comparator input offset by bisection

.param cm=0.5
.param diff=0

* supply, reference and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 10
* clkb high holds the comparator in reset; two compare phases of 1.4 ns
vclk clkb_src 0 pulse({vdd} 0 1n 100p 100p 1.4n 2.5n)
rclk clkb_src clkb 50

* enable buffer
xbufn cmp_en clkb 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufp cmp_en clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cmp_en route to the comparator
cwire_en cmp_en 0 3f

* floating top plates, set by the bias network at the operating point
vbiasp biasp 0 {cm+diff/2}
vbiasn biasn 0 {cm-diff/2}
rbiasp biasp topp 100k
rbiasn biasn topn 100k
xdacp topp vref vref vref vref vref vref vref umbra_dac
xdacn topn vref vref vref vref vref vref vref umbra_dac

xdut topp topn cmp_en cmpp cmpn vdd 0 umbra_comparator

* decision-latch gates, pass-gate drains and wire
cloadp cmpp 0 15f
cloadn cmpn 0 15f
* valid NAND2
xnan1 valid cmpp nmid 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnan2 nmid cmpn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap1 valid cmpp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnap2 valid cmpn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cloadv valid 0 5f

.control
set noinit
save cmpp cmpn

* Each trial judges the second decision near the end of its compare phase; a
* positive outcome means inp was seen above inn. Search state stays in the const
* plot, because every tran opens a new plot.
let low = -0.064
let high = 0.064
let steps = 0

alterparam diff = $&low
reset
tran 5p 4.9n 0 10p
let split = v(cmpp) - v(cmpn)
let outcome = -99
meas tran outcome find split at=4.85n
set outcome_low = $&outcome
destroy all

alterparam diff = $&high
reset
tran 5p 4.9n 0 10p
let split = v(cmpp) - v(cmpn)
let outcome = -99
meas tran outcome find split at=4.85n
set outcome_high = $&outcome
destroy all

* 128 mV halved 11 times resolves 0.06 mV
if $outcome_low < 0 and $outcome_low > -98 and $outcome_high > 0
  while steps < 11
    let middle = (low + high) / 2
    alterparam diff = $&middle
    reset
    tran 5p 4.9n 0 10p
    let split = v(cmpp) - v(cmpn)
    let outcome = -99
    meas tran outcome find split at=4.85n
    set outcome_middle = $&outcome
    destroy all
    if $outcome_middle < -98
      let steps = 99
    end
    if $outcome_middle > 0
      let high = middle
    else
      let low = middle
    end
    let steps = steps + 1
  end
end

if steps = 11
  let offset_mv = (low + high) / 2 * 1000
else
  echo no flip seen between -64 mV and 64 mV, or a measure failed
  let offset_mv = 999
end
echo offset_mv = $&offset_mv

source benches/cpu_time.cmd
.endc
.end
