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
* A small imbalance on the latch picks its state as the supply rises.
.param vcap_start=0.5 q_start=0.3 qb_start=0
.ic v(xdut.vcap)={vcap_start} v(xdut.xlat.q)={q_start} v(xdut.xlat.qb)={qb_start}

.control
set num_threads=1
save v(fout) v(vdd) v(xdut.vcap)
let worst = 0
let first = 0
let case = 0
compose vcap_values values 0.5 0.5 0.9 0.1
compose q_values values 0.3 0 0 0.3
compose qb_values values 0 0.3 0.3 0
while case < 4
  let vcap_now = vcap_values[case]
  let q_now = q_values[case]
  let qb_now = qb_values[case]
  alterparam vcap_start = $&vcap_now
  alterparam q_start = $&q_now
  alterparam qb_start = $&qb_now
  reset
  tran 5n 20u uic
  let target = 0.9*v(vdd)[length(v(vdd))-1]
  let half = target/1.8
  let ready = 1
  let edge = 1e3
  meas tran ready when v(vdd)=$&target rise=1
  meas tran edge when v(fout)=$&half rise=1 from=ready
  let first = (edge - ready)*1e6
  echo "case $&case: vcap $&vcap_now, first edge $&first us"
  if first > worst
    let worst = first
  end
  let case = case + 1
end
echo "first_edge_us = $&worst"
.endc
.end
