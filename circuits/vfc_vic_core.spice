* Voltage-to-current core

.subckt vfc_vic_core VA FB VS ICH ISK T0 T1 T2 T3 T4 NB PB NCAS PCAS VDD VSS

* amplifier, follower and Rs
* The level above joins FB to VS, so a bench can break the loop at FB.
XOTA VA FB GATE NB PB NCAS PCAS VDD VSS vfc_ota
XFOL GATE MIN VS VSS vfc_follower
XRS VS VSS vfc_rs

* trimmed mirror
XMIR MIN ICH ISK T0 T1 T2 T3 T4 PCASM VDD VSS vfc_mirror

* mirror cascode bias
* The mirror makes its own cascode bias inside the core, so PCASM is no port.
* These two devices copy vfc_bias's PCASM branch until the mirror holds its own.
XNPM PCASM NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the reference, 5 uA
XPPM PCASM PCASM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L = 2/3, as vfc_bias's XPPM

.ends vfc_vic_core
