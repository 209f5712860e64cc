* Converter resistor Rs

.subckt vfc_rs TOP VSS

* res_high_po and res_generic_po in series, 20 kohm
* The share of res_generic_po sets the resistor's temperature coefficient against the ladder's.
* Each part is four equal units in series, which the layout interdigitates.
* res_high_po is 1.41 um wide, a width that the kit's layout generator draws.
* Four units of 18.22 um give the 17.9 kohm of one 2 um by 109 um bar within 0.1% at tt.
XRH1 TOP RH1 VSS sky130_fd_pr__res_high_po w=1.41 l=18.22 $ 4.47 kohm, a quarter of the res_high_po part
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po w=1.41 l=18.22 $ as XRH1
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po w=1.41 l=18.22 $ as XRH1
XRH4 RH3 MID VSS sky130_fd_pr__res_high_po w=1.41 l=18.22 $ as XRH1
XRG1 MID RG1 sky130_fd_pr__res_generic_po w=2 l=20.75 $ 0.51 kohm, a quarter of the 2 kohm res_generic_po part, 10% of Rs
XRG2 RG1 RG2 sky130_fd_pr__res_generic_po w=2 l=20.75 $ as XRG1
XRG3 RG2 RG3 sky130_fd_pr__res_generic_po w=2 l=20.75 $ as XRG1
XRG4 RG3 VSS sky130_fd_pr__res_generic_po w=2 l=20.75 $ as XRG1

.ends vfc_rs
