* Voltage-to-current loop stability

.include $ROOT/circuits/vfc_vic_core.spice

* supply, bench current and references
VDD vdd 0 {vdd}
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vins 0 {vin}
RIN vins vin 1k

* select the input, code 16
VSIN sel_in 0 {vdd}
VS12 sel_12 0 0
VS03 sel_03 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}

* converter front end with its wire loads
XBIAS nb pb ncas pcas vdd 0 vfc_bias
XMUX vin vref12 vref03 sel_in sel_12 sel_03 muxout vdd 0 vfc_mux
XDIV muxout va 0 vdd 0 vfc_divider
XCORE va x vs ich isk t0 t1 t2 t3 t4 nb pb ncas pcas vdd 0 vfc_vic_core
CWMUX muxout 0 20f
CWVA va 0 15f
CWVS vs 0 30f

* ramp load, both paths steered to their dumps
XRAMP ich isk vcap chg chg_b dis dis_b vdd 0 vfc_ramp
VCHG chg 0 0
VCHGB chg_b 0 {vdd}
VDIS dis 0 0
VDISB dis_b 0 {vdd}
RCAP vcap 0 1G

* loop broken at the amplifier's feedback input
* A zero-volt source and a current source at the break give both halves of the loop gain, so the result
* does not depend on the impedances on either side of the break.
.param inject=0
VBRK x vs dc 0 ac {1-inject}
IBRK 0 x dc 0 ac {inject}

.control
set num_threads=1
save v(x) i(vbrk)

* voltage injection
alterparam inject=0
reset
ac dec 40 100 1G
let v_voltage = v(x)
let i_voltage = i(vbrk)

* current injection
alterparam inject=1
reset
ac dec 40 100 1G
let v_current = v(x)
let i_current = i(vbrk)

* combine into the loop gain
let loop_gain = -1/(1-1/(2*(ac1.i_voltage*v_current-ac1.v_voltage*i_current)+ac1.v_voltage+i_current))
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_phase at=crossover_hz
let pm = 180 + phase_at_crossover
let dc_gain_db = loop_db[0]
echo "crossover_hz = $&crossover_hz"
echo "dc_loop_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm"
.endc
.end
