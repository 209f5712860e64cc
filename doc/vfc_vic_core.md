# Drawn core vfc_vic_core

The drawn core holds the voltage-to-current amplifier vfc_ota, the follower vfc_follower, the resistor vfc_rs and the trimmed mirror vfc_mirror, as circuits/vfc_vic_core.spice connects them. One Magic Tcl script, layout/vfc_vic_core.tcl, places the kit's device generators and wires them. The picture doc/vfc_vic_core.png is made from the GDS that this script writes, by layout/vfc_vic_core_png.py in KLayout.

![Layout of vfc_vic_core](vfc_vic_core.png)

## Design

The core is laid out in two columns of guarded groups. The amplifier column on the left holds Rs, the Miller network, the amplifier, the follower and the mirror's gate driver. The mirror column on the right holds the leg switches, the cascodes and the unit array. The groups of each column are stacked from the bottom up.

| Column | Group | Contents | Guard |
|---|---|---|---|
| amplifier | resistors | Rs as four res_high_po and four res_generic_po units, interdigitated between two dummies, and the Miller zero resistor | p-tap ring on VSS |
| amplifier | capacitors | the Miller capacitor as two MIM units | none |
| amplifier | amplifier NMOS | fold sinks and second-stage sink as a Latin square of three rows with dummies, the NMOS cascodes, the follower and the mirror's gate driver XGD as sixteen devices of W/L = 10/0.5 | p-tap ring on VSS, taps between the sink units |
| amplifier | amplifier PMOS | five tail units, tail cascode, mirror load, second stage and the mirror's release diode XRD | n-tap ring on VDD, a tap every three devices |
| amplifier | input pair | ten units of W/L = 20/4 a side in two rows in common-centroid form, with dummies | n-tap ring on its own well, a tap every four units |
| mirror | leg switches | the ten trim switches | p-tap ring on VSS |
| mirror | mirror cascodes | each leg's cascode split into units of 4 um by 0.5 um, leg after leg in two rows, with a dummy at each row's ends | n-tap ring on VDD, taps every eight units |
| mirror | mirror units | the 212 unit devices of W/L = 3.5/17.5, the six gate-feed units among them, in a common-centroid array of 12 columns and 18 rows with a dummy ring | n-tap ring on VDD, a tap beside every unit |

In the input pair each row is the mirror image of the other, so both sides share the pair's centre. In the sink square each of the three legs takes one unit in every row and every column, so all three share the square's centre. In the mirror array the two units of each pair sit point-symmetric about the array's centre, so every leg shares the array's centroid. The pairs are dealt out from the centre outwards, each leg's pairs spread evenly over the distance from the centre, and the odd units of the legs with odd counts are paired with each other nearest the centre.

Every row has a channel of horizontal metal 3 tracks below it for sources and drains and one above it for gates. Each terminal climbs to its net's track on a short vertical metal 2 stub. A net gets a vertical metal 4 spine right of a column where it has more than one track, where it is a port, or where it also appears in the other column. The space right of the amplifier column holds a spine for each of its nets, so its tracks stay short. Nets that appear in both columns (VDD, VSS, MIN, G and GATE) get a metal 3 bus track above both columns, which joins their spines. Each port is labelled on metal 4 at the top end of its rightmost spine.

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

Every size sits in a variable at the head of the script: the unit devices, the array shapes and leg counts, the cascode legs, the amplifier's patterns, its input pair's well net and its single devices, the resistors, the capacitors and the wiring pitches. The layout follows the schematic only through these variables, so a change of size in a circuit needs the same change at the head of the script.

## Building and signing off

You build the layout and its picture with `make core`, which writes build/layout/vfc_vic_core.gds and doc/vfc_vic_core.png in about 10 s. `signoff extract signoff/vfc_vic_core.toml vfc_vic_core` matches the layout against the schematic in about 15 s, and `signoff run signoff/vfc_vic_core.toml -j 2` runs DRC, LVS, extraction, the loop bench at every corner and the planted fault in about 1 min 50 s on two cores.

The loop bench benches/core_loop.sp simulates the extracted core alone with the schematic's bias, multiplexer, divider and ramp around it, and breaks the loop at the FB port.

## Results

The figures come from `signoff run signoff/vfc_vic_core.toml` on this revision, with the mirror's gate driven in common gate by XGD and the amplifier's NMOS cascodes of W/L = 2/0.5.

| Figure | Value |
|---|---|
| size | 411.5 um by 345.1 um, 142,008 um2 |
| devices drawn | 581, of which 84 are dummies |
| DRC errors, KLayout deck and Magic | 0 |
| LVS | match |

| Phase margin, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.1 V input | 72.9 deg | 82.7 deg | 66.8 deg |
| 0.85 V input | 70.3 deg | 82.4 deg | 54.7 deg |
| 1.6 V input | 72.3 deg | 82.9 deg | 55.7 deg |
| crossover at 1.6 V | 3.93 MHz | 5.76 MHz | 3.16 MHz |

The gate driver's 80 um2 of gate hangs on the amplifier's output, which costs about 11 degrees at ff_hot against the core with the level-shift mirror (65.9 degrees at 0.85 V). Narrowing the amplifier's NMOS cascodes to W = 2 cost another 0.5 degrees.

## Planted faults

tests/faults/fault-layout.patch changes one letter in the cascode table, so the cascodes of bank A's 16-unit trim leg drain into bank B's switch node. LVS refuses the layout, and the [[fault]] entry in signoff/vfc_vic_core.toml holds the sign-off to that.

The planted circuit fault tests/faults/fault-circuit-miller.patch draws the Miller capacitor at a tenth of its area in both circuits/vfc_ota.spice and the layout script, because signoff/bunvic.toml simulates the extracted core. Its [[fault]] entry there rebuilds the layout with `make core` before the loop bench runs.
