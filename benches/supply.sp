* Supply rejection of the converter current

.include $ROOT/circuits/vfc_vic_core.spice

* supply with its disturbance, bench current and references
VDD vdd 0 dc {vdd} ac 1
IB 0 nb 10u
RB nb 0 20Meg
VR12 r12s 0 1.2
RR12 r12s vref12 100
VR03 r03s 0 0.3
RR03 r03s vref03 100
VIN vins 0 1.2
RIN vins vin 1k

* select the input, code 16
* The select and trim levels come from logic on the same supply, so they carry its disturbance.
RSIN vdd sel_in 1k
RS12 sel_12 0 1k
RS03 sel_03 0 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 vdd t4 1k

* converter front end with its wire loads
XBIAS nb pb ncas pcas vdd 0 vfc_bias
XMUX vin vref12 vref03 sel_in sel_12 sel_03 muxout vdd 0 vfc_mux
XDIV muxout va 0 vdd 0 vfc_divider
XCORE va vs vs ichm isk t0 t1 t2 t3 t4 nb pb ncas pcas vdd 0 vfc_vic_core
VSENSE ichm ich 0
CWMUX muxout 0 20f
CWVA va 0 15f
CWVS vs 0 30f

* ramp node held at mid-swing, both paths to their dumps
* The high steering levels carry the supply's disturbance, as the latch's drivers would.
XRAMP ich isk vcap chg chg_b dis dis_b vdd 0 vfc_ramp
VCHG chg 0 dc 0
VCHGB chg_b 0 dc {vdd} ac 1
VDIS dis 0 dc 0
VDISB dis_b 0 dc {vdd} ac 1
VHOLD vcap 0 0.5

* thresholds on their own inputs
XLAD vref12 vh vl vdd 0 vfc_ladder
VCH inh 0 0.7
VCL inl 0 0.3
XCMPH inh vh outh pb vdd 0 vfc_comp
XCMPL inl vl outl pb vdd 0 vfc_comp

.control
set num_threads=1
save all

* Take the rejection from VDD to the current through Rs, written as the voltage that the current
* puts across Rs, so 0 dB means the current follows the supply one for one at 20 kohm.
* Read it at VS, the top of Rs, because Rs sits inside the core. Take the charge current's
* rejection too, through the mirror, from the ammeter on ICH.
echo "progress: supply to current at 1.2 V input"
ac dec 20 1k 100Meg
let rejection = -db(v(vs))
let charge_rejection = -db(i(vsense)*20e3)
meas ac psrr_charge_db find charge_rejection at=1e6 > /dev/null
echo "psrr_charge_db = $&psrr_charge_db"
meas ac psrr_db find rejection at=1e6 > /dev/null
meas ac psrr_100k_db find rejection at=1e5 > /dev/null
meas ac psrr_10k_db find rejection at=1e4 > /dev/null
echo "psrr_db = $&psrr_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_10k_db = $&psrr_10k_db"

* static estimate of the frequency against the supply
* f = 1/(C (VH - VL) (1/Icharge + 1/Idischarge)) from operating points at each supply end, with the
* capacitor's value dropping out of the ratio. The loop delay's change is left out.
foreach level 1.71 1.89
  echo "progress: operating points at $level V"
  alter VDD dc = $level

  * charging current, then discharging current
  alter VCHG dc = $level
  alter VCHGB dc = 0
  alter VDIS dc = 0
  alter VDISB dc = $level
  op
  let charge_current = abs(i(vhold))
  set charge = "$&charge_current"
  alter VCHG dc = 0
  alter VCHGB dc = $level
  alter VDIS dc = $level
  alter VDISB dc = 0
  op
  let discharge_current = abs(i(vhold))
  set discharge = "$&discharge_current"

  * thresholds at each comparator's trip
  * Bisect with operating points, because a dc sweep runs hundreds of times slower under the sign-off's settings.
  * Bisect both comparators in the same operating points, because each has its own input and neither loads the other.
  let half = $level/2
  set half = "$&half"
  set low_h = 0.68
  set high_h = 0.72
  set low_l = 0.28
  set high_l = 0.32
  repeat 12
    let middle_h = ($low_h + $high_h)/2
    set candidate_h = "$&middle_h"
    let middle_l = ($low_l + $high_l)/2
    set candidate_l = "$&middle_l"
    alter VCH dc = $candidate_h
    alter VCL dc = $candidate_l
    op
    if v(outh) > $half
      set high_h = $candidate_h
    else
      set low_h = $candidate_h
    end
    if v(outl) > $half
      set high_l = $candidate_l
    else
      set low_l = $candidate_l
    end
  end
  set trip_high = $candidate_h
  set trip_low = $candidate_l
  echo "progress: trip points $trip_high V and $trip_low V"
  let estimate = 1/(($trip_high - $trip_low)*(1/$charge + 1/$discharge))
  set estimate_$level = "$&estimate"
end

let f_change = 100*($estimate_1.89/$estimate_1.71 - 1)
echo "f_supply_pct = $&f_change"
echo "progress: done"
.endc
.end
