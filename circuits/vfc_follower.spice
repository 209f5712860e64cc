* Current follower

.subckt vfc_follower GATE DRAIN SOURCE VSS

* low threshold leaves the amplifier output room at 0.4 V on Rs and 1.71 V
* W/L = 10 keeps Vgs near 0.65 V at 20 uA
XMF DRAIN GATE SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vfc_follower
