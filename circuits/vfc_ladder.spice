* Threshold ladder

.subckt vfc_ladder VREF12 VH VL VDD VSS

* The outer segments are res_generic_pd in an n-well tied to VREF12, so supply noise does not
* reach the taps through the well. Model them with rpdiff, the body resistor inside
* sky130_fd_pr__res_generic_pd, because that subcircuit's n-well diodes, and the kit's
* diode_pd2nw_05v5 alike, carry a series resistance so small over these areas that ngspice
* loses the tap voltages by hundreds of millivolts in rounding. Their junctions appear as
* capacitors instead, half of each segment's area and perimeter at either end, sized from
* diode_pd2nw_05v5 at each end's reverse bias at tt. The end at VREF12 of the upper segment
* sits at zero bias and adds nothing.

* upper segment, 0.7 to 1.2 V
RTOP VREF12 VH rpdiff w=5 l=1267.5 $ 49.9 kohm, 5 um wide so the width shift stays under 1%

* middle segment, 0.3 to 0.7 V
XMID VH VL VSS sky130_fd_pr__res_high_po w=2 l=245.15 $ 40 kohm with its head, 2 um wide for a 0.6% width shift

* lower segment, 0 to 0.3 V
RBOT VL VSS rpdiff w=5 l=762 $ 30 kohm, same width as RTOP

* well junctions
CJH VH VREF12 2.04p $ half of RTOP, 3169 um2 and 1273 um at 0.5 V reverse
CJL VL VREF12 1.11p $ half of RBOT, 1905 um2 and 767 um at 0.9 V reverse
CJB VSS VREF12 1.04p $ half of RBOT, 1905 um2 and 767 um at 1.2 V reverse

* tap decoupling
XCAPH VH VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 45 uV rms of kT/C noise
XCAPL VL VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ matches XCAPH

.ends vfc_ladder
