* Start-up from either latch state

.include $ROOT/circuits/vfc_vic_core.spice
.include $ROOT/circuits/vfc_top.spice

* supply ramp, bench current and references
VDD vdd 0 pwl(0 0 2u {vdd})
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
.param use_input=0
VIN vins 0 pwl(0 0 2u 0 3u 0.1)
RIN vins vin 1k

* logic reset state, 1.2 V selected, code 16, or the input selected for the zero-current case
ESIN sel_in_drive 0 vdd 0 {use_input}
RSIN sel_in_drive sel_in 1k
ES12 sel_12_drive 0 vdd 0 {1-use_input}
RS12 sel_12_drive sel_12 1k
RS03 sel_03 0 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 vdd t4 1k

* converter and output load
XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 0 t0 t1 t2 t3 t4 fout vdd 0 vfc_top
CFOUT fout 0 200f

* initial state
* Hold the latch in the chosen state with 5 uA while the supply rises, because an
* initial imbalance alone is lost as the supply ramps from zero.
.param vcap_start=0.5 q_push=0 qb_push=0
.ic v(xdut.vcap)={vcap_start}
IPUSHQ 0 xdut.xlat.q pwl(0 {q_push} 2u {q_push} 2.1u 0)
IPUSHQB 0 xdut.xlat.qb pwl(0 {qb_push} 2u {qb_push} 2.1u 0)

.control
set num_threads=1
save v(fout) v(vdd) v(xdut.vcap) v(xdut.xlat.q)
let worst = 0
let first = 0
let case = 0
let run_end = 20e-6
let ramp_end = 2e-6

* Run the last case on the input, which rises from 0 to 0.1 V after the supply, so the mirror starts from zero current
compose vcap_values values 0.5 0.5 0.9 0.1 0.5
compose q_pushes values 5u 0 0 5u 5u
compose qb_pushes values 0 5u 5u 0 0
compose input_uses values 0 0 0 0 1
while case < 5
  let vcap_now = vcap_values[case]
  let q_now = q_pushes[case]
  let qb_now = qb_pushes[case]
  let input_now = input_uses[case]
  alterparam vcap_start = $&vcap_now
  alterparam q_push = $&q_now
  alterparam qb_push = $&qb_now
  alterparam use_input = $&input_now
  reset

  * Pause at the end of the ramp
  delete all
  stop when time > $&ramp_end
  tran 5n $&run_end uic
  let level = v(vdd)[length(v(vdd))-1]
  let half = level/2

  * Run on to the first rising output edge, and no further
  * Resume only a paused run, because resuming a finished run starts it again.
  if v(fout)[length(v(fout))-1] > half
    delete all
    stop when v(fout) < $&half
    let now = time[length(time)-1]
    if now < run_end
      resume
    end
  end
  delete all
  stop when v(fout) > $&half
  let now = time[length(time)-1]
  if now < run_end
    resume
  end
  delete all

  let target = 0.9*level
  let ready = 1
  let edge = 1e3
  meas tran ready when v(vdd)=$&target rise=1
  meas tran edge when v(fout)=$&half rise=1 from=ready
  let first = (edge - ready)*1e6
  let q_mid = -1
  meas tran q_mid find v(xdut.xlat.q) at=1u
  let q_ready = -1
  meas tran q_ready find v(xdut.xlat.q) at=$&ready
  echo "case $&case: input selected $&input_now, vcap $&vcap_now, latch Q $&q_mid V at 1 us and $&q_ready V at supply ready, first edge $&first us"
  if first > worst
    let worst = first
  end
  let case = case + 1
end
echo "first_edge_us = $&worst"
.endc
.end
