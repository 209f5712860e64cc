* Input divider

.subckt vfc_divider TOP OUT RANGE VDD VSS

* four equal res_high_po units, a = 0.25 at QUARTER and 0.5 at HALF
* 0.5 um by 460 um is about 300 kohm, 1.2 Mohm in all
XR1 TOP N1 VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit
XR2 N1 HALF VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit
XR3 HALF QUARTER VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit
XR4 QUARTER VSS VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit, the output leg

* range complement
XPR RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, twice the NMOS width for a mid-supply trip
XNR RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* tap switches
* The amplifier's gate takes no DC current, so the switches carry none and their
* on-resistance does not enter the ratio. Both taps stay below 0.4 V in their
* range, so NMOS switches alone are fully on.
XTQ QUARTER RANGE_B OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and regular threshold to keep the off switch's leakage at 105 C far below the divider current
XTH HALF RANGE OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTQ

.ends vfc_divider
