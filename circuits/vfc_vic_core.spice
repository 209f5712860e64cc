* Voltage-to-current core

.subckt vfc_vic_core VA FB VS ICH ISK T0 T1 T2 T3 T4 NB PB NCAS PCAS VDD VSS

* amplifier, follower and Rs
* The level above joins FB to VS, so a bench can break the loop at FB.
XOTA VA FB GATE NB PB NCAS PCAS VDD VSS vfc_ota
XFOL GATE MIN VS VSS vfc_follower
XRS VS VSS vfc_rs

* trimmed mirror
XMIR MIN GATE ICH ISK T0 T1 T2 T3 T4 VDD VSS vfc_mirror

.ends vfc_vic_core
