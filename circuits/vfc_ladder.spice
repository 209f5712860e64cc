* Threshold ladder

.subckt vfc_ladder VREF12 VH VL VDD VSS

* The outer segments are res_generic_pd in an n-well tied to VDD. Model them with rpdiff,
* the body resistor inside sky130_fd_pr__res_generic_pd, because that subcircuit's n-well
* diodes carry a series resistance of 0.9 nohm um2 over their area and ngspice then loses
* the tap voltages by tens of millivolts in rounding. The diodes left out leak under 1 nA
* at 105 C and add about 0.7 pF from VH and 0.4 pF from VL to VDD.

* upper segment, 0.7 to 1.2 V
RTOP VREF12 VH rpdiff w=5 l=1267.5 $ 49.9 kohm, 5 um wide so the width shift stays under 1%

* middle segment, 0.3 to 0.7 V
XMID VH VL VSS sky130_fd_pr__res_high_po w=2 l=245.15 $ 40 kohm with its head, 2 um wide for a 0.6% width shift

* lower segment, 0 to 0.3 V
RBOT VL VSS rpdiff w=5 l=762 $ 30 kohm, same width as RTOP

* tap decoupling
XCAPH VH VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 45 uV rms of kT/C noise
XCAPL VL VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ matches XCAPH

.ends vfc_ladder
