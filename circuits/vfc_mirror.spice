* Trimmed current mirror

.subckt vfc_mirror MIN GATE ICH ISK T0 T1 T2 T3 T4 VDD VSS

* input units
* The unit is W/L = 3.5/17.5, from the mismatch budget of the charge and discharge ratios.
* The input takes 60 units in all, 54 here and the 6 that feed the gate.
XUI01 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI02 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI03 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI04 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI05 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI06 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI07 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI08 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI09 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI10 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI11 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI12 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI13 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI14 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI15 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI16 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI17 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI18 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI19 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI20 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI21 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI22 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI23 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI24 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI25 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI26 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI27 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI28 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI29 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI30 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI31 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI32 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI33 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI34 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI35 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI36 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI37 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI38 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI39 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI40 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI41 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI42 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI43 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI44 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI45 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI46 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI47 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI48 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI49 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI50 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI51 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI52 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI53 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUI54 SIN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* input cascode
* Every cascode has W/L = 8 for each unit it carries and its gate on G, so the units'
* drains sit Vsg(unit) - Vsg(cascode) below VDD in the input and in every leg alike.
XCI MIN G SIN VDD sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ MIN sits far below G, so only its own Vdsat matters

* gate feed
* Six diode-connected units feed G with a tenth of the input current.
XUG1 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUG2 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUG3 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUG4 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUG5 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUG6 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* gate driver
* XGD takes the feed current from G into MIN in common gate, with its gate on the
* amplifier's output. MIN then sits one Vgs of XGD below the follower's gate, and any
* error between the units and the follower goes straight onto G, as in a diode-connected
* mirror, while the units' drains keep their cascode.
XGD G GATE MIN VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ deep in weak inversion, so MIN stays 60 mV past the follower's Vdsat at ss_cold

* release diode
* Pass the units' excess into G when the input current falls and MIN rises above G,
* because the feed alone would lift G too slowly. It is off in operation, where MIN
* sits several hundred mV below G.
XRD G G MIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L = 0.5 keeps its leakage at ff_hot under the feed current

* bank A, base leg
XUAB01 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB02 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB03 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB04 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB05 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB06 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB07 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB08 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB09 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB10 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB11 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB12 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB13 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB14 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB15 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB16 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB17 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB18 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB19 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB20 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB21 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB22 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB23 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB24 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB25 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB26 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB27 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB28 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB29 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB30 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB31 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB32 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB33 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB34 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB35 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB36 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB37 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB38 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB39 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB40 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB41 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB42 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB43 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB44 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUAB45 SAB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCAB ICH G SAB VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 45 units of cascode, always on

* bank A, trim leg 0
XUA0_01 SA0 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCA0 YA0 G SA0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 units of cascode
XSA0 ICH T0 YA0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank A, trim leg 1
XUA1_01 SA1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA1_02 SA1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCA1 YA1 G SA1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units of cascode
XSA1 ICH T1 YA1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank A, trim leg 2
XUA2_01 SA2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA2_02 SA2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA2_03 SA2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA2_04 SA2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCA2 YA2 G SA2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units of cascode
XSA2 ICH T2 YA2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank A, trim leg 3
XUA3_01 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_02 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_03 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_04 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_05 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_06 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_07 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA3_08 SA3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCA3 YA3 G SA3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 units of cascode
XSA3 ICH T3 YA3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank A, trim leg 4
XUA4_01 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_02 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_03 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_04 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_05 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_06 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_07 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_08 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_09 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_10 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_11 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_12 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_13 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_14 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_15 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUA4_16 SA4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCA4 YA4 G SA4 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 16 units of cascode
XSA4 ICH T4 YA4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank B, base leg
XUBB01 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB02 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB03 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB04 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB05 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB06 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB07 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB08 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB09 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB10 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB11 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB12 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB13 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB14 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB15 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB16 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB17 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB18 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB19 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB20 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB21 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB22 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB23 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB24 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB25 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB26 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB27 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB28 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB29 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB30 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB31 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB32 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB33 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB34 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB35 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB36 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB37 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB38 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB39 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB40 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB41 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB42 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB43 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB44 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUBB45 SBB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCBB ISK G SBB VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 45 units of cascode, always on

* bank B, trim leg 0
XUB0_01 SB0 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCB0 YB0 G SB0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 units of cascode
XSB0 ISK T0 YB0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank B, trim leg 1
XUB1_01 SB1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB1_02 SB1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCB1 YB1 G SB1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units of cascode
XSB1 ISK T1 YB1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank B, trim leg 2
XUB2_01 SB2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB2_02 SB2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB2_03 SB2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB2_04 SB2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCB2 YB2 G SB2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units of cascode
XSB2 ISK T2 YB2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank B, trim leg 3
XUB3_01 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_02 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_03 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_04 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_05 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_06 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_07 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB3_08 SB3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCB3 YB3 G SB3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 units of cascode
XSB3 ISK T3 YB3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

* bank B, trim leg 4
XUB4_01 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_02 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_03 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_04 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_05 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_06 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_07 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_08 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_09 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_10 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_11 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_12 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_13 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_14 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_15 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XUB4_16 SB4 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=17.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCB4 YB4 G SB4 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 16 units of cascode
XSB4 ISK T4 YB4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 um a unit, on with VCAP at 0.9 V at ss_cold

.ends vfc_mirror
