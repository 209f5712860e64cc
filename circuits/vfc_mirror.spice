* Trimmed current mirror

.subckt vfc_mirror MIN ICH ISK T0 T1 T2 T3 T4 PCASM VDD VSS

* input side
* The unit is W = 1 um, L = 4 um. The input holds 60 units, so one code step is 1/60.
XMIN MS MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 60 units, the input diode
XCIN MIN PCASM MS VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ cascode, same density as the legs

* decouple the cascode bias
* 1 pF holds PCASM while a leg's cascode gate switches
XCPC PCASM VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* bank A, base leg
* 44.75 units, so K runs from 0.746 at code 0 to 1.2625 at code 31, which
* reaches 1% past 1.25 because the kit's corners spread the untrimmed frequency 1.66 to 1
XMAB SAB MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=44.75 l=4 ad=12.98 as=12.98 pd=90.08 ps=90.08 $ base leg, 44.75 units
XCAB ICH PCASM SAB VDD sky130_fd_pr__pfet_01v8_lvt w=44.75 l=1 ad=12.98 as=12.98 pd=90.08 ps=90.08 $ cascode on PCASM, always on

* bank A, trim legs
XMA0 SA0 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 units for bit 0
XCA0 ICH PC0 SA0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode switched by bit 0
XMA1 SA1 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units for bit 1
XCA1 ICH PC1 SA1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode switched by bit 1
XMA2 SA2 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units for bit 2
XCA2 ICH PC2 SA2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode switched by bit 2
XMA3 SA3 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units for bit 3
XCA3 ICH PC3 SA3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode switched by bit 3
XMA4 SA4 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 units for bit 4
XCA4 ICH PC4 SA4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode switched by bit 4

* bank B, base leg
* 44.75 units, so K runs from 0.746 at code 0 to 1.2625 at code 31, which
* reaches 1% past 1.25 because the kit's corners spread the untrimmed frequency 1.66 to 1
XMBB SBB MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=44.75 l=4 ad=12.98 as=12.98 pd=90.08 ps=90.08 $ base leg, 44.75 units
XCBB ISK PCASM SBB VDD sky130_fd_pr__pfet_01v8_lvt w=44.75 l=1 ad=12.98 as=12.98 pd=90.08 ps=90.08 $ cascode on PCASM, always on

* bank B, trim legs
XMB0 SB0 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 units for bit 0
XCB0 ISK PC0 SB0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode switched by bit 0
XMB1 SB1 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units for bit 1
XCB1 ISK PC1 SB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode switched by bit 1
XMB2 SB2 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units for bit 2
XCB2 ISK PC2 SB2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode switched by bit 2
XMB3 SB3 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units for bit 3
XCB3 ISK PC3 SB3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode switched by bit 3
XMB4 SB4 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 units for bit 4
XCB4 ISK PC4 SB4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode switched by bit 4

* leg switches
* Switch each leg's cascode gate between PCASM and VDD, so no switch sits in the current path.
XIP0 T0_B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XIN0 T0_B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTN0 PCASM T0 PC0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XTP0 PCASM T0_B PC0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XOFF0 PC0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls the cascode gate to VDD
XIP1 T1_B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XIN1 T1_B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTN1 PCASM T1 PC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XTP1 PCASM T1_B PC1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XOFF1 PC1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls the cascode gate to VDD
XIP2 T2_B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XIN2 T2_B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTN2 PCASM T2 PC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XTP2 PCASM T2_B PC2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XOFF2 PC2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls the cascode gate to VDD
XIP3 T3_B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XIN3 T3_B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTN3 PCASM T3 PC3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XTP3 PCASM T3_B PC3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XOFF3 PC3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls the cascode gate to VDD
XIP4 T4_B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XIN4 T4_B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTN4 PCASM T4 PC4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XTP4 PCASM T4_B PC4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no DC current
XOFF4 PC4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls the cascode gate to VDD

.ends vfc_mirror
