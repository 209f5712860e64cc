* Input divider

.subckt vfc_divider TOP OUT VSS

* four equal res_high_po units, three over one, a = 0.25
* 0.5 um by 460 um is about 300 kohm, 1.2 Mohm in all
XR1 TOP N1 VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit
XR3 N2 OUT VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit
XR4 OUT VSS VSS sky130_fd_pr__res_high_po w=0.5 l=460 $ one unit, the output leg

.ends vfc_divider
