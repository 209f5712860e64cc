* Bunvic converter

.subckt vfc_top VIN VREF12 VREF03 NB SEL_IN SEL_12 SEL_03 RANGE T0 T1 T2 T3 T4 FOUT VDD VSS

* bias
XBIAS NB PB NCAS PCAS VDD VSS vfc_bias

* input selection and scaling
XMUX VIN VREF12 VREF03 SEL_IN SEL_12 SEL_03 MUXOUT VDD VSS vfc_mux
XDIV MUXOUT VA RANGE VDD VSS vfc_divider

* voltage-to-current core, its feedback input joined to Rs here
XCORE VA VS VS ICH ISK T0 T1 T2 T3 T4 NB PB NCAS PCAS VDD VSS vfc_vic_core

* ramp
XRAMP ICH ISK VCAP CHG CHG_B DIS DIS_B VDD VSS vfc_ramp

* thresholds and comparators
XLAD VREF12 VH VL VDD VSS vfc_ladder
XCMPH VCAP VH ABOVE_H PB VDD VSS vfc_comp
XCMPL VCAP VL ABOVE_L PB VDD VSS vfc_comp
XLAT ABOVE_H ABOVE_L CHG CHG_B DIS DIS_B FOUT VDD VSS vfc_latch

* estimated wire loads
* 0.1 fF/um of metal 1 or 2 over the block's routing lengths
CWMUX MUXOUT VSS 20f
CWVA VA VSS 15f
CWVS VS VSS 30f
CWICH ICH VSS 30f
CWISK ISK VSS 30f
CWCAP VCAP VSS 60f
CWVH VH VSS 20f
CWVL VL VSS 20f
CWAH ABOVE_H VSS 5f
CWAL ABOVE_L VSS 5f
CWCHG CHG VSS 10f
CWCHGB CHG_B VSS 10f
CWDIS DIS VSS 10f
CWDISB DIS_B VSS 10f

.ends vfc_top
