* Start-up from either latch state

.include $ROOT/circuits/vfc_top.spice

* supply ramp, bench current and references
VDD vdd 0 pwl(0 0 2u {vdd})
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vins 0 0.1
RIN vins vin 1k

* logic reset state, 1.2 V selected, code 16
RSIN sel_in 0 1k
RS12 vdd sel_12 1k
RS03 sel_03 0 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 vdd t4 1k

* converter and output load
XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 t0 t1 t2 t3 t4 fout vdd 0 vfc_top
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
compose vcap_values values 0.5 0.5 0.9 0.1
compose q_pushes values 5u 0 0 5u
compose qb_pushes values 0 5u 5u 0
while case < 4
  let vcap_now = vcap_values[case]
  let q_now = q_pushes[case]
  let qb_now = qb_pushes[case]
  alterparam vcap_start = $&vcap_now
  alterparam q_push = $&q_now
  alterparam qb_push = $&qb_now
  reset
  tran 5n 20u uic
  let target = 0.9*v(vdd)[length(v(vdd))-1]
  let half = v(vdd)[length(v(vdd))-1]/2
  let ready = 1
  let edge = 1e3
  meas tran ready when v(vdd)=$&target rise=1
  meas tran edge when v(fout)=$&half rise=1 from=ready
  let first = (edge - ready)*1e6
  let q_mid = -1
  meas tran q_mid find v(xdut.xlat.q) at=1u
  let q_ready = -1
  meas tran q_ready find v(xdut.xlat.q) at=$&ready
  echo "case $&case: vcap $&vcap_now, latch Q $&q_mid V at 1 us and $&q_ready V at supply ready, first edge $&first us"
  if first > worst
    let worst = first
  end
  let case = case + 1
end
echo "first_edge_us = $&worst"
.endc
.end
