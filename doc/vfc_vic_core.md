# Drawn core vfc_vic_core

The drawn core holds the voltage-to-current amplifier vfc_ota, the follower vfc_follower, the resistor vfc_rs and the trimmed mirror vfc_mirror, as circuits/vfc_vic_core.spice connects them. One Magic Tcl script, layout/vfc_vic_core.tcl, places the kit's device generators and wires them. The picture doc/vfc_vic_core.png is made from the GDS that this script writes, by layout/vfc_vic_core_png.py in KLayout.

![Layout of vfc_vic_core](vfc_vic_core.png)

## Design

The core is a stack of guarded groups of device rows, from the bottom up.

| Group | Contents | Guard |
|---|---|---|
| resistors | Rs as four res_high_po and four res_generic_po units, interdigitated between two dummies, and the Miller zero resistor | p-tap ring on VSS |
| capacitors | the Miller capacitor as two MIM units | none |
| amplifier NMOS | fold sinks in common-centroid form with dummies, cascodes, second-stage sink, the shift's sink mirror, the follower and the leg switches | p-tap ring on VSS, taps at each row's ends |
| amplifier PMOS | input pair as two rows of 5 um units in common-centroid form with dummies, tail, loads and second stage | n-tap ring on VDD, taps at each row's ends |
| start-up clamp | XCL | n-tap ring on VDD |
| level shift | XPF and XPD, whose bodies sit on SHIFT | n-well and n-tap ring on SHIFT |
| mirror cascodes | each leg's cascode split into units of 9 um by 0.75 um, leg after leg, with a dummy ring | n-tap ring on VDD, taps every eight units |
| mirror units | the 215 unit devices of W/L = 4/20 in a common-centroid array with a dummy ring | n-tap ring on VDD, a tap beside every unit |

In the mirror array the two units of each pair sit point-symmetric about the array's centre, so every leg shares the array's centroid. The pairs are dealt out from the centre outwards, each leg's pairs spread evenly over the distance from the centre, and the odd units of the legs with odd counts are paired with each other nearest the centre.

Every row has a channel of horizontal metal 3 tracks below it for sources and drains and one above it for gates. Each terminal climbs to its net's track on a short vertical metal 2 stub. A net that reaches more than one channel, and every port, gets a vertical metal 4 spine that joins its tracks. Nets that stay within the amplifier groups get their spines just right of the amplifier, and the others right of the mirror. Each port is labelled on metal 4 at its spine's top end.

## Ports

| Port | Connects |
|---|---|
| VA | divider output, the amplifier's non-inverting input |
| FB | the amplifier's feedback input, joined to VS above the core |
| VS | follower source on Rs |
| ICH, ISK | trimmed charge and discharge outputs |
| T0 to T4 | trim bits |
| NB, PB, NCAS, PCAS | bias nets from vfc_bias |
| VDD, VSS | supplies |

## Sizes

Every size sits in a variable at the head of the script: the unit devices, the array shapes and leg counts, the cascode legs, the amplifier's patterns and single devices, the resistors, the capacitors and the wiring pitches. The layout follows the schematic only through these variables, so a change of size in a circuit needs the same change at the head of the script.

## Building and signing off

You build the layout and its picture with `make core`, which writes build/layout/vfc_vic_core.gds and doc/vfc_vic_core.png in about 5 s. `signoff extract signoff/vfc_vic_core.toml vfc_vic_core` matches the layout against the schematic in about 15 s, and `signoff run signoff/vfc_vic_core.toml` runs DRC, LVS, extraction, the loop bench at every corner and the planted fault in about 45 s on eight cores.

The loop bench benches/core_loop.sp simulates the extracted core alone with the schematic's bias, multiplexer, divider and ramp around it, and breaks the loop at the FB port.

## Results

The figures come from `signoff run signoff/vfc_vic_core.toml` on this revision, with the mirror of 215 unit devices.

| Figure | Value |
|---|---|
| size | 437.6 um by 586.5 um, 254,750 um2 |
| devices drawn | 674, of which 199 are dummies |
| DRC errors, KLayout deck and Magic | 0 |
| LVS | match |

| Phase margin, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.1 V input | 83.4 deg | 91.8 deg | 77.2 deg |
| 0.85 V input | 79.0 deg | 94.4 deg | 63.6 deg |
| 1.6 V input | 79.7 deg | 97.1 deg | 62.8 deg |
| crossover at 1.6 V | 3.71 MHz | 4.01 MHz | 3.51 MHz |

The same bench on the schematic of the core gives 93.9, 104.1 and 79.2 degrees at the worst input of each corner, so the drawn core's wiring costs up to 17 degrees at ff_hot.

## Planted fault

tests/faults/fault-layout.patch changes one letter in the cascode table, so the cascodes of bank A's 16-unit trim leg drain into bank B's switch node. LVS refuses the layout, and the [[fault]] entry in signoff/vfc_vic_core.toml holds the sign-off to that.
