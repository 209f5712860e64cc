* Converter resistor Rs

.subckt vfc_rs TOP VSS

* res_high_po and res_generic_po in series, 20 kohm
* The share of res_generic_po sets the resistor's temperature coefficient against the ladder's.
* 2 um wide for matching and a small width-shift error
XRH TOP MID VSS sky130_fd_pr__res_high_po w=2 l=109 $ 18 kohm, 90% of Rs
XRG MID VSS sky130_fd_pr__res_generic_po w=2 l=83 $ 2 kohm, 10% of Rs, never less than 5% of it

.ends vfc_rs
