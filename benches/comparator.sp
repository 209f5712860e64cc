* Comparator and ladder bench

* ramp plan
.param ramp_low=0.25 ramp_high=0.75 hold=500n settle=1u
.param ramp_span={ramp_high-ramp_low}
.param slow_ramp={ramp_span/0.05e6} nominal_ramp={ramp_span/0.58e6} fast_ramp={ramp_span/0.77e6}
.param slow_start={settle}
.param nominal_start={slow_start+2*slow_ramp+2*hold}
.param fast_start={nominal_start+2*nominal_ramp+2*hold}
.param stop_time={fast_start+2*fast_ramp+2*hold}

* values for the control section
.csparam supply={vdd}
.csparam span={ramp_span}
.csparam hold_time={hold}
.csparam first_start={slow_start}
.csparam end_time={stop_time}

* supplies
VSUPPLY vdd 0 {vdd}
VHIGHSUPPLY vddh 0 {vdd}
VLOWSUPPLY vddl 0 {vdd}

* bias reference current
IBIAS vdd nb 10u
RBIAS vdd nb 1g

* 1.2 V reference
VREF ref 0 1.2
RREF ref vref12 100

* ramp source
VRAMP ramp 0 PWL(0 {ramp_low} {slow_start} {ramp_low}
+ {slow_start+slow_ramp} {ramp_high} {slow_start+slow_ramp+hold} {ramp_high}
+ {slow_start+2*slow_ramp+hold} {ramp_low} {nominal_start} {ramp_low}
+ {nominal_start+nominal_ramp} {ramp_high} {nominal_start+nominal_ramp+hold} {ramp_high}
+ {nominal_start+2*nominal_ramp+hold} {ramp_low} {fast_start} {ramp_low}
+ {fast_start+fast_ramp} {ramp_high} {fast_start+fast_ramp+hold} {ramp_high}
+ {fast_start+2*fast_ramp+hold} {ramp_low} {stop_time} {ramp_low})
RSOURCE ramp inp 1k

* cells
XBIAS nb pb ncas pcas vdd 0 vfc_bias
XLADDER vref12 vh vl vdd 0 vfc_ladder
XHIGH inp vh outh pb vddh 0 vfc_comp
XLOW inp vl outl pb vddl 0 vfc_comp

* latch input and wire
CHIGHLOAD outh 0 10f
CLOWLOAD outl 0 10f

* Bound the step at 1 ns, because the solver's error control refines it at each crossing. The worst delay
* then reads within 0.01 ns, every delay within 0.03 ns and every threshold within 15 uV of those with a
* 0.2 ns bound, at a fifth of the time points.
.options klu

.control
set num_threads=1
set failed = 0
let worst_delay = 0
compose rates values 0.05e6 0.58e6 0.77e6
let half = supply/2
save v(inp) v(vh) v(vl) v(outh) v(outl) i(vhighsupply) i(vlowsupply)

foreach temperature -20 27 105
  option temp=$temperature
  echo "progress: transient at $temperature C"
  tran 1n $&end_time 0 1n

  * Name the results by temperature
  let magnitude = abs($temperature)
  set suffix = "{$&magnitude}c"
  if $temperature < 0
    set suffix = m{$&magnitude}c
  end

  * ladder taps
  let vh_level = -1
  let vl_level = -1
  meas tran vh_level find v(vh) at=$&first_start > /dev/null
  meas tran vl_level find v(vl) at=$&first_start > /dev/null
  if (vh_level < 0) or (vl_level < 0)
    echo "error: ladder taps not measured at $temperature C"
    set failed = 1
  else
    let tap_span = vh_level - vl_level
    echo "vh_$suffix = $&vh_level"
    echo "vl_$suffix = $&vl_level"
    echo "span_$suffix = $&tap_span"
  end

  * supply current, both comparators on
  let top_from = first_start + span/rates[0]
  let top_to = top_from + hold_time
  let high_current = 1
  let low_current = 1
  meas tran high_current avg i(vhighsupply) from=$&top_from to=$&top_to > /dev/null
  meas tran low_current avg i(vlowsupply) from=$&top_from to=$&top_to > /dev/null
  if (high_current > 0) or (low_current > 0)
    echo "error: comparator supply current not measured at $temperature C"
    set failed = 1
  else
    let high_current_ua = -1e6*high_current
    let low_current_ua = -1e6*low_current
    echo "high_current_ua_$suffix = $&high_current_ua"
    echo "low_current_ua_$suffix = $&low_current_ua"
  end

  * crossings, one ramp pair per slope
  let start = first_start
  let index = 0
  foreach slope slow nominal fast
    let ramp_time = span/rates[index]
    let up_end = start + ramp_time + hold_time
    let down_end = up_end + ramp_time + hold_time

    * Measure the high comparator on the rising ramp
    let cross_time = -1
    let out_time = -1
    let threshold = -1
    meas tran cross_time when v(inp)=v(vh) rise=1 from=$&start to=$&up_end > /dev/null
    meas tran out_time when v(outh)=$&half rise=1 from=$&start to=$&up_end > /dev/null
    meas tran threshold find v(inp) when v(outh)=$&half rise=1 from=$&start to=$&up_end > /dev/null
    if (cross_time < 0) or (out_time < 0) or (threshold < 0)
      echo "error: high comparator crossing not measured on the $slope ramp at $temperature C"
      set failed = 1
    else
      let delay_ns = 1e9*(out_time - cross_time)
      echo "high_threshold_{$slope}_$suffix = $&threshold"
      echo "high_delay_ns_{$slope}_$suffix = $&delay_ns"
      if (index > 0) and (delay_ns > worst_delay)
        let worst_delay = delay_ns
      end
    end

    * Measure the low comparator on the falling ramp
    let cross_time = -1
    let out_time = -1
    let threshold = -1
    meas tran cross_time when v(inp)=v(vl) fall=1 from=$&up_end to=$&down_end > /dev/null
    meas tran out_time when v(outl)=$&half fall=1 from=$&up_end to=$&down_end > /dev/null
    meas tran threshold find v(inp) when v(outl)=$&half fall=1 from=$&up_end to=$&down_end > /dev/null
    if (cross_time < 0) or (out_time < 0) or (threshold < 0)
      echo "error: low comparator crossing not measured on the $slope ramp at $temperature C"
      set failed = 1
    else
      let delay_ns = 1e9*(out_time - cross_time)
      echo "low_threshold_{$slope}_$suffix = $&threshold"
      echo "low_delay_ns_{$slope}_$suffix = $&delay_ns"
      if (index > 0) and (delay_ns > worst_delay)
        let worst_delay = delay_ns
      end
    end

    let start = down_end
    let index = index + 1
  end
end

if $failed = 1
  echo "error: a measurement failed, see above"
  quit 1
end

* worst delay on the converter's own ramps
echo "delay_ns = $&worst_delay"
echo "progress: done"
quit 0
.endc

.end
