* Bias distribution

.subckt vfc_bias NB PB NCAS PCAS PCASM VDD VSS

* reference diode, fed by the bench current at NB
* Every bias mirrors the bench current, so no start-up circuit is needed.
* NB sinks 10 uA in an nfet_01v8 of W/L = 2, PB sources 10 uA in a pfet_01v8_lvt of W/L = 5.
XNREF NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel for matching, Vov near 0.1 V

* PMOS reference, 10 uA
XNP PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference 1:1
XPREF PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L = 5 at 10 uA, Vsg 0.75 V at tt

* amplifier NMOS cascode bias, 5 uA into a weak diode
* puts the fold nodes about 0.25 V above VSS
XPNC NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of PB's W/L, 5 uA
XNNC NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L = 1/3 puts NCAS at 0.94 V

* amplifier PMOS cascode bias, 5 uA out of a weak diode
XNPC PCAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the reference, 5 uA
XPPC PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L = 2/3 puts PCAS 0.98 V below VDD

* trimmed mirror cascode bias, 5 uA out of a weak diode
* sets the mirror devices' Vsd near 0.3 V over 1 to 25 uA per input
XNPM PCASM NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the reference, 5 uA
XPPM PCASM PCASM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPPC, kept apart so the mirror's switching stays off the amplifier

.ends vfc_bias
