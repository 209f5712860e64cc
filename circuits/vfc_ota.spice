* Voltage-to-current amplifier

.subckt vfc_ota INP INN OUT NB PB NCAS PCAS VDD VSS

* tail, 10 uA, cascoded
* Cascode the tail to hold its current against the supply and against the input's common mode.
XTAIL1 TAILC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ five PB units, 10 uA
XTAIL2 TAILC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL3 TAILC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL4 TAILC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL5 TAILC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTC TAIL PCAS TAILC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L = 20, Vdsat near 0.13 V at tt

* input pair
* 800 um2 each for 0.39 mV of threshold sigma, so the pair takes 0.55 mV of the 0.8 mV offset budget.
* W/L = 50 keeps it near weak inversion, where its gm outweighs the fold sinks' and loads'.
XM1 FOLD1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
XM2 FOLD2 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58

* fold sinks, 7.5 uA each
* Three NB units each, 120 um2 at 0.23 V of overdrive, so each refers about three quarters of its threshold error to the input.
XSA1 FOLD1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three NB units, 7.5 uA
XSA2 FOLD1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSA1
XSA3 FOLD1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSA1
XSB1 FOLD2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSA1 to XSA3
XSB2 FOLD2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSB1
XSB3 FOLD2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSB1

* NMOS cascodes, 2.5 uA each
XC1 X1 NCAS FOLD1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W = 2 puts the fold nodes low enough to leave the pair 50 mV at ff, 1.71 V and 105 C
XC2 STAGE1 NCAS FOLD2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XC1

* PMOS mirror load
* Use long devices alone, without cascodes. Their output resistance already gives the first stage
* about 60 dB.
XL1 X1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.35 V of overdrive keeps its offset share near 0.25 mV, and its small gate keeps the mirror pole near 6 MHz
XL2 STAGE1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XL1

* second stage, 7.5 uA
XP2 OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short for gm, so the second pole stays past 10 MHz, and its Vsg leaves XL2 0.39 V past Vdsat at tt
XN21 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three NB units, 7.5 uA
XN22 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XN21
XN23 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XN21

* Miller compensation
* 2 pF and a 26 kohm zero resistor, which puts the zero into the left half-plane
* ahead of the follower pole at 20 uA and 105 C
XRZ STAGE1 ZC VSS sky130_fd_pr__res_high_po w=0.69 l=54.865 $ about 26 kohm, 0.69 um is a width that the layout generator draws
* Two units of 21.9 um square hold the 2 pF of one 31 um square, because the kit draws MIM units only up to 30 um.
XCC1 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 $ about 1 pF
XCC2 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9 $ as XCC1

.ends vfc_ota
