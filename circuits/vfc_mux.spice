* Input multiplexer

.subckt vfc_mux VIN VREF12 VREF03 SEL_IN SEL_12 SEL_03 OUT VDD VSS

* select complements
* minimum inverters, each drives only one gate
XPI SEL_IN_B SEL_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, twice the NMOS width for a mid-supply trip
XNI SEL_IN_B SEL_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XP12 SEL_12_B SEL_12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XPI
XN12 SEL_12_B SEL_12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XNI
XP03 SEL_03_B SEL_03 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XPI
XN03 SEL_03_B SEL_03 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XNI

* transmission gates
* Low-threshold devices keep both halves on near mid-rail at 1.71 V and -20 C.
* L = 0.5 um cuts the off gates' leakage at 105 C, because at 0.1 V input the
* divider carries only 81 nA, against 1.25 uA in Rs.
XTNI VIN SEL_IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 3 kohm with the PMOS at 0.85 V, 1.71 V and -20 C
XTPI VIN SEL_IN_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width for similar on-resistance
XTN12 VREF12 SEL_12 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTNI
XTP12 VREF12 SEL_12_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTPI
XTN03 VREF03 SEL_03 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTNI
XTP03 VREF03 SEL_03_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTPI

.ends vfc_mux
