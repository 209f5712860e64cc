* Ramp and steering

.subckt vfc_ramp ICH ISK VCAP CHG CHG_B DIS DIS_B VDD VSS

* discharge sink
* Keep the sink without a cascode, because at ss_cold VCAP leaves it only 0.3 V at the
* bottom of the ramp, less the switch. Its current rises a few percent from VCAP = 0.3
* to 0.7 V, which moves the gain at first order only.
* Each side is 16 units of W/L = 10/16, every unit its own instance. The area holds the
* sink's mismatch near 0.15% sigma, and W/L = 10 for each side keeps the first sink's
* headroom at VCAP = 0.3 V.
XNSR1 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode side, takes bank B's K I
XNSR2 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR3 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR4 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR5 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR6 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR7 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR8 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR9 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR10 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR11 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR12 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR13 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR14 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR15 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSR16 ISK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK1 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output side, 1:1 with the diode side
XNSK2 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK3 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK4 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK5 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK6 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK7 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK8 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK9 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK10 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK11 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK12 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK13 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK14 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK15 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSK16 SINK ISK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* discharge steering
XSDC VCAP DIS SINK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while discharging
XSDD DUMPN DIS_B SINK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while charging

* sink dump
* A diode from VDD keeps the sink saturated while it is steered away.
XPDN DUMPN DUMPN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the sink's drain at 0.93 to 1.06 V at tt while it is steered away

* charge steering
* The switches work as followers, not as closed switches. With its gate at 0 V the on
* switch holds ICH one Vsg above ground, 0.51 to 0.67 V at tt with VCAP at 0.3 V, and
* ICH rides up with VCAP only near the top of the ramp. ICH steps by up to 150 mV at
* each edge at tt and injects charge into VCAP.
XSCC VCAP CHG_B ICH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on while charging
XSCD DUMPP CHG ICH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on while discharging

* source dump
* A diode near mid-ramp keeps the source's cascode saturated while it is steered away.
XNDP DUMPP DUMPP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the source's dump at 0.60 to 0.75 V at tt

* timing capacitor
* 16 units of cap_mim_m3_1, about 1.5 pF each, for a common-centroid array
* 23.8 pF in all centres the untrimmed spread of the kit's corners, loop delay and extracted core included, on the trim
XC0 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC1 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC2 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC3 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC4 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC5 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC6 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC7 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC8 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC9 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC10 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC11 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC12 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC13 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC14 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF
XC15 VCAP VSS sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1 $ 1.49 pF

.ends vfc_ramp
