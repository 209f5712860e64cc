* Threshold comparator

.subckt vfc_comp INP INN OUT PB VDD VSS

* tail current, 26 uA
XTAIL1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ thirteen PB units, 26 uA
XTAIL2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL6 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL7 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL8 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL9 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL10 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL11 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL12 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1
XTAIL13 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XTAIL1

* input pair
* Tie the pair's body to VDD, not to TAIL. The body effect lifts TAIL at the 0.3 V tap, so the
* output still rises 0.2 V above the mirror's VGS at ff and 105 C, and it costs the 0.7 V tap
* only a little tail headroom.
XINP D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2, the most area that keeps the delay near 11 ns at this tail current
XINN X INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XINP

* mirror load, 13 uA each at balance
XDIODE D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low VGS keeps the trip point under the pair's output top, small gate for a fast mirror pole
XMIRROR X D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XDIODE

* gain stage
* Keep the gate small, because node X swings from the rail at every crossing and its capacitance
* sets most of the delay. Its threshold error reaches the input divided by the first stage's gain.
XGAIN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XMIRROR's W/L
XLOAD Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, small drain on Y

* output inverter
XOUTN OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives about 10 fF
XOUTP OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XOUTN for a mid-supply trip

.ends vfc_comp
