* Supply power at full-scale input

.include $ROOT/circuits/vfc_vic_core.spice
.include $ROOT/circuits/vfc_top.spice

* supply, bench current and references
VDD vdd 0 {vdd}
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vins 0 1.6
RIN vins vin 1k

* select the input, code 16
RSIN vdd sel_in 1k
RS12 sel_12 0 1k
RS03 sel_03 0 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 vdd t4 1k

* converter and output load
XDUT vin vref12 vref03 nb sel_in sel_12 sel_03 0 t0 t1 t2 t3 t4 fout vdd 0 vfc_top
CFOUT fout 0 200f
.ic v(xdut.vcap)=0.32 v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

.control
set num_threads=1
save v(fout) v(vdd) i(vdd)
tran 2n 10u
let supply_volts = v(vdd)[0]
let half = supply_volts/2

* average over six whole periods
meas tran start when v(fout)=$&half rise=2
meas tran stop when v(fout)=$&half rise=8
meas tran charge integ i(vdd) from=start to=stop
let vdd_current = -1e6*charge/(stop-start)
let analog_uw = supply_volts*vdd_current
let bias_uw = 1e6*supply_volts*10e-6
let supply = analog_uw + bias_uw
let frequency = 6e-3/(stop-start)
echo "frequency_khz = $&frequency"
echo "vdd_current_ua = $&vdd_current"
echo "bias_current_uw = $&bias_uw"
echo "supply_uw = $&supply"
.endc
.end
