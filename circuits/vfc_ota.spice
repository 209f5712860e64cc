* Voltage-to-current amplifier

.subckt vfc_ota INP INN OUT NB PB NCAS PCAS VDD VSS

* tail, 10 uA
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L = 5 from PB, 10 uA

* input pair
* PMOS input works down to 25 mV common mode, 20 um2 each for about 2.4 mV of offset
XM1 FOLD1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 FOLD2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fold sinks, 7.5 uA each
XS1 FOLD1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L = 1.5 from NB, 7.5 uA
XS2 FOLD2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XS1

* NMOS cascodes, 2.5 uA each
XC1 X1 NCAS FOLD1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L = 4 keeps the fold nodes near 0.25 V
XC2 STAGE1 NCAS FOLD2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XC1

* wide-swing PMOS load
XL1 LS1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
XL2 LS2 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL1
XL3 X1 PCAS LS1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short cascode, small gate load
XL4 STAGE1 PCAS LS2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL3

* second stage, 7.5 uA
* three times the load device, so the stage balances with no systematic offset
XP2 OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L = 1.5 from NB, 7.5 uA

* Miller compensation
* 2 pF and a 26 kohm zero resistor, which puts the zero into the left half-plane
* ahead of the follower pole at 20 uA and 105 C
XRZ STAGE1 ZC VSS sky130_fd_pr__res_high_po w=0.69 l=54.865 $ about 26 kohm, 0.69 um is a width that the layout generator draws
* Two units of 21.9 um square hold the 2 pF of one 31 um square, because the kit draws MIM units only up to 30 um.
XCC1 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 $ about 1 pF
XCC2 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 $ as XCC1

.ends vfc_ota
