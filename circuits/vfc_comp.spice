* Threshold comparator

.subckt vfc_comp INP INN OUT PB VDD VSS

* tail current, 16 uA
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L = 8 against the 10 uA reference at W/L = 5

* input pair
* Tie the pair's body to VDD, not to TAIL. The body effect lifts TAIL at the 0.3 V tap, so the
* output still rises 0.2 V above the mirror's VGS at ff and 105 C, and it costs the 0.7 V tap
* only a little tail headroom.
XINP D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for gm and noise, leaves the tail 0.24 V at ss and -20 C
XINN X INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XINP

* mirror load, 8 uA each at balance
XDIODE D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VGS keeps the trip point under the pair's output top
XMIRROR X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XDIODE, short to keep node X small

* gain stage, 6 uA
XGAIN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3/4 of XMIRROR at 3/4 of its current, so it trips at the mirror's VGS
XLOAD Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L = 3 gives 6 uA from PB

* output inverter
XOUTN OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives about 10 fF
XOUTP OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XOUTN for a mid-supply trip

.ends vfc_comp
