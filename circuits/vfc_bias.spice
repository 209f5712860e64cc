* Bias distribution

.subckt vfc_bias NB PB NCAS PCAS VDD VSS

* Build every mirror of NB from one NMOS unit of 2.5 uA (W = 4 um, L = 10 um) and every mirror of PB
* from one PMOS unit of 2 uA (W = 12 um, L = 4 um), repeated as separate instances. Units of one size
* share their narrow-width and short-channel threshold shifts, so the ratios hold at every corner, and
* the long channels keep a copy within about 1% (NMOS) and 2% (PMOS) of its reference over 0.5 V of
* drain difference.

* reference, fed by the bench current at NB
* Every bias mirrors the bench current, so no start-up circuit is needed.
XNREF1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 10 uA, Vgs near 0.76 V at tt
XNREF2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNREF1
XNREF3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNREF1
XNREF4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNREF1

* PMOS reference, 10 uA
XNP1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference 1:1
XNP2 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNP1
XNP3 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNP1
XNP4 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNP1
XPREF1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ five units, 10 uA, Vsg near 0.63 V at tt
XPREF2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XPREF1
XPREF3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XPREF1
XPREF4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XPREF1
XPREF5 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XPREF1

* amplifier tail cascode bias, 5 uA out of a diode
XNPC1 PCAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 5 uA
XNPC2 PCAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNPC1
XPPC PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.4 of a PB unit at 2.5 times its current, so the tail units keep about 80 mV past Vdsat at tt

* amplifier NMOS cascode bias, 6 uA into a weak diode
XPNC1 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units, 6 uA
XPNC2 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XPNC1
XPNC3 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XPNC1
XNNC NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L = 1/4 puts the fold nodes near 0.3 V at tt

.ends vfc_bias
