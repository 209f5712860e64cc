* Converter resistor Rs

.subckt vfc_rs TOP VSS

* res_high_po and res_generic_po in series, 20 kohm
* The share of res_generic_po sets the resistor's temperature coefficient against the ladder's.
* The res_high_po part is 1.41 um wide, one of the widths that the kit draws, and its length
* keeps the coefficient of the earlier 2 um bar within 0.002e-3/K.
XRH TOP MID VSS sky130_fd_pr__res_high_po w=1.41 l=76.5 $ 17.9 kohm, 90% of Rs
XRG MID VSS sky130_fd_pr__res_generic_po w=2 l=83 $ 2.06 kohm, 10.3% of Rs, never less than 5% of it

.ends vfc_rs
