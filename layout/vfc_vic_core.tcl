# Voltage-to-current core layout

# Mirror unit array
# Each leg is named by its drain net, with its count of identical units. Leg G holds the
# six diode-connected units that feed the gate.
set mirror_unit {w 3.5 l 17.5}
set mirror_rows 18
set mirror_columns 12
set mirror_tap_every 1
set mirror_legs {
    SIN 54 G 6 SAB 45 SBB 45 SA0 1 SB0 1 SA1 2 SB1 2 SA2 4 SB2 4 SA3 8 SB3 8 SA4 16 SB4 16
}

# Mirror cascodes
# Each leg's cascode is split into units of the same width per mirror unit,
# named by the leg that it sits on, with its gate and drain.
set cascode_unit {w 4 l 0.5}
set cascode_rows 2
set cascode_columns 103
set cascode_tap_every 8
set cascode_legs {
    SIN {G MIN} SAB {G ICH} SBB {G ISK}
    SA0 {G YA0} SA1 {G YA1} SA2 {G YA2} SA3 {G YA3} SA4 {G YA4}
    SB0 {G YB0} SB1 {G YB1} SB2 {G YB2} SB3 {G YB3} SB4 {G YB4}
}

# Amplifier input pair
# Ten units a side in two rows, each row the other's mirror image, so both sides share one centroid.
set pair_unit {w 20 l 4}
set pair_body VDD
set pair_pattern {{M1 M2 M2 M1 M1 M2 M2 M1 M1 M2} {M2 M1 M1 M2 M2 M1 M1 M2 M2 M1}}
set pair_nets {M1 {FB FOLD1} M2 {VA FOLD2}}
set pair_tap_every 4

# Amplifier sinks
# The fold sinks and the second stage's sink, three units each, in a Latin square around one centroid.
set sink_unit {w 4 l 10}
set sink_pattern {{S1 S2 S3} {S3 S1 S2} {S2 S3 S1}}
set sink_nets {S1 FOLD1 S2 FOLD2 S3 GATE}
set sink_tap_every 1

# Single devices
# Each entry is w, l, gate, source and drain.
set amplifier_pmos {
    {12 4 PB VDD TAILC} {12 4 PB VDD TAILC} {12 4 PB VDD TAILC} {12 4 PB VDD TAILC} {12 4 PB VDD TAILC}
    {20 1 PCAS TAILC TAIL} {5 5 X1 VDD X1} {5 5 X1 VDD STAGE1} {6 1 STAGE1 VDD GATE}
    {16 0.5 G MIN G}
}
set amplifier_nmos {
    {2 0.5 NCAS FOLD1 X1} {2 0.5 NCAS FOLD2 STAGE1}
}
# The follower, then the gate driver XGD as sixteen devices of W = 10
set follower [concat {{10 1 GATE VS MIN}} [lrepeat 16 {10 0.5 GATE MIN G}]]
set leg_switches {
    {1 0.15 T0 YA0 ICH} {2 0.15 T1 YA1 ICH} {4 0.15 T2 YA2 ICH} {8 0.15 T3 YA3 ICH} {16 0.15 T4 YA4 ICH}
    {1 0.15 T0 YB0 ISK} {2 0.15 T1 YB1 ISK} {4 0.15 T2 YB2 ISK} {8 0.15 T3 YB3 ISK} {16 0.15 T4 YB4 ISK}
}

# Resistors
# Each entry is the kit's device, w, l and the two ends. Rs's units alternate with dummies at both ends.
set resistors {
    {res_high_po_1p41 1.41 18.22 VSS VSS} {res_high_po_1p41 1.41 18.22 VS RH1} {res_generic_po 2 20.75 MID RG1}
    {res_high_po_1p41 1.41 18.22 RH1 RH2} {res_generic_po 2 20.75 RG1 RG2} {res_high_po_1p41 1.41 18.22 RH2 RH3}
    {res_generic_po 2 20.75 RG2 RG3} {res_high_po_1p41 1.41 18.22 RH3 MID} {res_generic_po 2 20.75 RG3 VSS}
    {res_high_po_1p41 1.41 18.22 VSS VSS} {res_high_po_0p69 0.69 54.865 STAGE1 ZC}
}

# Capacitors
# Each entry is w, l, top plate and bottom plate.
set capacitors {{21.9 21.9 ZC GATE} {21.9 21.9 ZC GATE}}

set ports {VA FB VS ICH ISK T0 T1 T2 T3 T4 NB PB NCAS PCAS VDD VSS}
set output build/layout/vfc_vic_core.gds

# Wiring pitches in um
set track_pitch 0.7
set spine_pitch 1.0
set device_gap 0.6
set row_gap 0.8

proc on_grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Snap the centre first, so that every via keeps its full size
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    set x [on_grid $x]
    set y [on_grid $y]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Land vias with the wider enclosure in one direction
# The kit asks for 0.085 um of metal around a via on two opposite sides, so each
# landing is longer along its wire than across it.
proc via1 {x y along} {
    lassign [expr {$along eq "x" ? {0.36 0.26} : {0.26 0.36}}] width height
    foreach layer {metal1 metal2} {
        paint_box $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
    square via1 $x $y 0.26
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    paint_box metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square metal4 $x $y 0.34
    square via3 $x $y 0.32
}

# Place a kit device with its origin at x y
proc place {name device parameters x y} {
    global definitions
    set key "$device $parameters"
    if {![info exists definitions($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
        select cell $name
        set definitions($key) [instance list celldef $name]
        delete
    }
    getcell $definitions($key) child 0 0 parent [expr {round($x / 0.005)}] [expr {round($y / 0.005)}]
    identify $name
}

# Wire terminals to one channel of tracks
# A terminal is net, x, y, the side of its channel and the via stack that lands it on metal 2.
proc channel {nets bottom terminals side} {
    global track_pitch tracks column
    set index 0
    foreach net $nets {
        set track_y($net) [expr {$bottom + 0.35 + $index * $track_pitch}]
        incr index
    }
    foreach terminal $terminals {
        lassign $terminal net x y terminal_side stack
        if {$terminal_side ne $side} continue
        switch $stack {
            pad {via1 $x $y y}
            gate {via1 $x $y x}
            plate {via2 $x $y}
            top_plate {square metal3 $x $y 0.5; via3 $x $y; via2 $x $y}
            tie {square mcon $x $y 0.17; via1 $x $y y}
        }
        paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track_y($net)
        via2 $x $track_y($net)
        lappend ends($net) $x
    }
    foreach net $nets {
        set xs [lsort -real $ends($net)]
        lappend tracks [list $net $track_y($net) [lindex $xs 0] [lindex $xs end] $column]
    }
    return [expr {$bottom + 0.35 + $index * $track_pitch}]
}

proc channel_nets {terminals side} {
    set nets {}
    foreach terminal $terminals {
        if {[lindex $terminal 3] eq $side} {lappend nets [lindex $terminal 0]}
    }
    lsort -unique $nets
}

# Place one row of items between its two channels
# Each item gives its width, its height, a placing command and its terminals relative to its origin.
proc row {items} {
    global cursor left right row_gap ties track_pitch
    set height 0
    set terminals $ties
    set ties {}
    foreach item $items {
        set height [expr {max($height, [lindex $item 1])}]
    }
    set below [channel_nets [concat $terminals [join [lmap item $items {lindex $item 3}]]] down]
    set centre [expr {$cursor + 0.35 + [llength $below] * $track_pitch + $row_gap + $height / 2.0}]
    set x $left
    foreach item $items {
        lassign $item width item_height command item_terminals
        set origin [expr {$x + $width / 2.0}]
        {*}$command $origin $centre
        foreach terminal $item_terminals {
            lassign $terminal net dx dy side stack
            lappend terminals [list $net [expr {$origin + $dx}] [expr {$centre + $dy}] $side $stack]
        }
        set x [expr {$x + $width}]
    }
    set right [expr {max($right, $x)}]
    channel $below $cursor $terminals down
    set above [channel_nets $terminals up]
    set cursor [channel $above [expr {$centre + $height / 2.0 + $row_gap}] $terminals up]
}

# Describe one transistor as a row item
proc transistor {name device w l gate source drain} {
    global device_gap
    set gate_y [expr {[string match nfet* $device] ? $w / 2.0 + 0.275 : $w / 2.0 + 0.32}]
    set pad [expr {$l / 2.0 + 0.145}]
    list [expr {$l + 0.58 + $device_gap}] [expr {$w + 1.0}] \
        [list transistor_place $name $device "w $w l $l nf 1 guard 0" $gate_y] [list [list $gate 0 $gate_y up gate] \
        [list $source -$pad 0 down pad] [list $drain $pad 0 down pad]]
}

# Widen the unused lower gate contact, which alone is below the kit's least metal 1 area
proc transistor_place {name device parameters gate_y x y} {
    place $name $device $parameters $x $y
    set y [expr {$y - $gate_y}]
    paint_box metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Describe one resistor as a row item
proc resistor {name device w l low high} {
    set end [expr {$l / 2.0 + 1.0}]
    list [expr {$w + 1.6}] [expr {$l + 4.2}] [list place $name $device "w $w l $l guard 0"] \
        [list [list $low 0 -$end down pad] [list $high 0 $end up pad]]
}

# Describe one MIM capacitor as a row item
# Bring the top plate out on a metal 4 tab and the bottom plate on a metal 3 tab,
# because the plates lie over each other. The top plate's via to metal 3 keeps
# 1.34 um from the MIM, as the kit's rules ask.
proc capacitor {name w l top bottom} {
    set plate_x [expr {-0.73}]
    set end [expr {$l / 2.0 + 1.8}]
    list [expr {$w + 4.0}] [expr {$l + 4.2}] [list capacitor_place $name $w $l] \
        [list [list $top $plate_x $end up top_plate] [list $bottom $plate_x -$end down plate]]
}

proc capacitor_place {name w l x y} {
    place $name cap_mim_m3_1 "w $w l $l" $x $y
    set plate_x [expr {$x - 0.73}]
    set end [expr {$l / 2.0}]
    paint_box metal4 [expr {$plate_x - 0.5}] [expr {$y + $end - 1.0}] [expr {$plate_x + 0.5}] [expr {$y + $end + 2.2}]
    paint_box metal3 [expr {$plate_x - 0.5}] [expr {$y - $end - 2.2}] [expr {$plate_x + 0.5}] [expr {$y - $end}]
}

# Describe one well or substrate tap as a row item
proc tap {net kind} {
    list 1.2 1.0 [list tap_place $kind] [list [list $net 0 0 down tie]]
}

proc tap_place {kind x y} {
    paint_box ${kind}sd [expr {$x - 0.205}] [expr {$y - 0.265}] [expr {$x + 0.205}] [expr {$y + 0.265}]
    square ${kind}sc $x $y 0.17
    paint_box li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Put a tap at each end of a row and another after every few items
proc with_taps {net kind items {every 0}} {
    set tapped [list [tap $net $kind]]
    set count 0
    foreach item $items {
        if {$every > 0 && $count > 0 && $count % $every == 0} {
            lappend tapped [tap $net $kind]
        }
        lappend tapped $item
        incr count
    }
    lappend tapped [tap $net $kind]
}

# Open and close a guarded group of rows
proc group_open {net} {
    global cursor left ties group_bottom
    set group_bottom $cursor
    set cursor [expr {$cursor + 0.8}]
    lappend ties [list $net [expr {$left - 1.0}] [expr {$group_bottom + 0.3}] down tie]
}

proc group_close {kind} {
    global cursor left right group_bottom
    set cursor [expr {$cursor + 0.5}]
    box [on_grid [expr {$left - 1.0}]]um [on_grid [expr {$group_bottom + 0.3}]]um [on_grid [expr {$right + 1.0}]]um [on_grid $cursor]um
    if {$kind eq "nwell"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set cursor [expr {$cursor + 2.5}]
}

# Spread each leg's pairs of units from the centre outwards
# Units of a pair sit point-symmetric about the array's centre, so every leg shares its centroid.
proc centroid {rows columns legs} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set partner [expr {($rows - 1 - $r) * $columns + ($columns - 1 - $c)}]
            set index [expr {$r * $columns + $c}]
            if {$index < $partner} {
                set distance [expr {4 * ($r - ($rows - 1) / 2.0) ** 2 + ($c - ($columns - 1) / 2.0) ** 2}]
                lappend pairs [list $distance $index $partner]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # Pair the odd units of all legs among themselves first
    set odd {}
    set tokens {}
    foreach {leg count} $legs {
        if {$count % 2} {lappend odd $leg}
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend tokens [list [expr {($k + 0.5) / $half}] $leg $leg]
        }
    }
    if {[llength $odd] % 2} {lappend odd ""}
    set ordered {}
    foreach {a b} $odd {lappend ordered [list 0 $a $b]}
    set ordered [concat $ordered [lsort -real -index 0 $tokens]]

    set cells [lrepeat [expr {$rows * $columns}] ""]
    foreach token $ordered pair $pairs {
        if {$token eq ""} break
        lset cells [lindex $pair 1] [lindex $token 1]
        lset cells [lindex $pair 2] [lindex $token 2]
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $cells [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $grid
}

# Fill an array leg after leg
proc in_order {rows columns legs} {
    set cells {}
    foreach {leg count} $legs {
        set cells [concat $cells [lrepeat $count $leg]]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set cells_of_row [lrange $cells [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
        lappend grid [concat $cells_of_row [lrepeat [expr {$columns - [llength $cells_of_row]}] ""]]
    }
    return $grid
}

proc cascode_counts {} {
    global mirror_legs cascode_legs
    dict filter $mirror_legs key {*}[dict keys $cascode_legs]
}

# Build an array of unit rows with a dummy at each row's ends, and dummy rows above and below if asked
# Taps every few columns keep each device within 15 um of its well tie.
proc unit_array {name device unit grid body netlist tap_every dummy_rows} {
    set w [dict get $unit w]
    set l [dict get $unit l]
    set columns [llength [lindex $grid 0]]
    if {$dummy_rows} {
        set dummy_row [lrepeat $columns ""]
        set grid [concat [list $dummy_row] $grid [list $dummy_row]]
    }
    set index 0
    foreach cells $grid {
        set items {}
        foreach leg [concat [list ""] $cells [list ""]] {
            if {$leg eq ""} {
                set nets [list $body $body $body]
            } else {
                set nets [{*}$netlist $leg]
            }
            if {[llength $items] % ($tap_every + 1) == $tap_every} {
                lappend items [tap $body n]
            }
            lappend items [transistor ${name}_$index $device $w $l {*}$nets]
            incr index
        }
        row $items
    }
}

proc mirror_nets {leg} {
    list G VDD $leg
}

proc cascode_nets {leg} {
    global cascode_legs
    lassign [dict get $cascode_legs $leg] gate drain
    list $gate $leg $drain
}

proc pair_nets_of {leg} {
    global pair_nets
    lassign [dict get $pair_nets $leg] gate drain
    list $gate TAIL $drain
}

proc sink_nets_of {leg} {
    global sink_nets
    list NB VSS [dict get $sink_nets $leg]
}

# Draw a pattern of units row by row, with a dummy and a tap at each row's ends
# Taps every few units keep each device within 15 um of its tie and leave each row symmetric.
proc pattern_rows {name device unit pattern netlist body kind tap_every} {
    set index 0
    foreach cells $pattern {
        set items {}
        set count 0
        foreach leg [concat [list ""] $cells [list ""]] {
            set nets [expr {$leg eq "" ? [list $body $body $body] : [$netlist $leg]}]
            if {$count > 0 && $count % $tap_every == 0} {
                lappend items [tap $body $kind]
            }
            incr count
            lappend items [transistor ${name}_[incr index] $device [dict get $unit w] [dict get $unit l] {*}$nets]
        }
        row [with_taps $body $kind $items]
    }
}

# Open a column of groups at its left edge
proc column_open {x} {
    global cursor left right
    set cursor 0.0
    set left $x
    set right $x
}

# Close a column and keep its right edge and its height
proc column_close {} {
    global cursor right column column_right column_top
    set column_right($column) $right
    set column_top($column) $cursor
    incr column
}

# Start the cell
drc off
snap internal
load vfc_vic_core
set ties {}
set tracks {}
set column 0

# Amplifier column
column_open 2.0

# Resistors
puts "vfc_vic_core: resistors"
group_open VSS
set items {}
foreach resistor $resistors {
    lassign $resistor device w l low high
    lappend items [resistor resistor_[llength $items] $device $w $l $low $high]
}
row $items
group_close psub

# Capacitors
puts "vfc_vic_core: capacitors"
set items {}
foreach capacitor $capacitors {
    lappend items [capacitor capacitor_[llength $items] {*}$capacitor]
}
row $items
set cursor [expr {$cursor + 2.5}]

# Amplifier and follower NMOS
puts "vfc_vic_core: amplifier nmos"
group_open VSS
pattern_rows sink nfet_01v8 $sink_unit $sink_pattern sink_nets_of VSS p $sink_tap_every
set items {}
foreach device $amplifier_nmos {
    lappend items [transistor nmos_[llength $items] nfet_01v8 {*}$device]
}
foreach device $follower {
    lappend items [transistor follower_[llength $items] nfet_01v8_lvt {*}$device]
}
row [with_taps VSS p $items 3]
group_close psub

# Amplifier PMOS
puts "vfc_vic_core: amplifier pmos"
group_open VDD
set items {}
foreach device $amplifier_pmos {
    lappend items [transistor pmos_[llength $items] pfet_01v8_lvt {*}$device]
}
row [with_taps VDD n $items 3]
group_close nwell

# Amplifier input pair
# The pair has a well of its own, so its body can sit on a net other than VDD.
puts "vfc_vic_core: input pair"
group_open $pair_body
pattern_rows pair pfet_01v8_lvt $pair_unit $pair_pattern pair_nets_of $pair_body n $pair_tap_every
group_close nwell

column_close

# Mirror column
# Leave room right of the amplifier for a spine on each of its nets.
set amplifier_nets [lsort -unique [lmap track $tracks {lindex $track 0}]]
column_open [expr {$column_right(0) + 4.0 + [llength $amplifier_nets] * $spine_pitch}]

# Leg switches
puts "vfc_vic_core: leg switches"
group_open VSS
set items {}
foreach device $leg_switches {
    lappend items [transistor switch_[llength $items] nfet_01v8_lvt {*}$device]
}
row [with_taps VSS p $items 5]
group_close psub

# Mirror cascodes
# Draw no dummy rows here, because a cascode's error barely moves its leg's current.
puts "vfc_vic_core: mirror cascodes"
group_open VDD
unit_array cascode pfet_01v8_lvt $cascode_unit [in_order $cascode_rows $cascode_columns [cascode_counts]] VDD cascode_nets $cascode_tap_every 0
group_close nwell

# Mirror units
puts "vfc_vic_core: mirror units"
group_open VDD
unit_array mirror pfet_01v8_lvt $mirror_unit [centroid $mirror_rows $mirror_columns $mirror_legs] VDD mirror_nets $mirror_tap_every 1
group_close nwell
column_close

# Find each net's tracks in each column
puts "vfc_vic_core: spines"
foreach track $tracks {
    lassign $track net y low high in_column
    incr uses($net,$in_column)
    dict set columns_of $net $in_column 1
}

# Give a net a spine in a column where it has several tracks, is a port, or meets another column
set spines {}
for {set c 0} {$c < $column} {incr c} {
    set count($c) 0
}
dict for {net in_columns} $columns_of {
    set shared [expr {[dict size $in_columns] > 1}]
    foreach c [dict keys $in_columns] {
        if {$shared || $net in $ports || $uses($net,$c) > 1} {
            set spine_x($net,$c) [expr {$column_right($c) + 2.0 + [incr count($c)] * $spine_pitch}]
            set spine_low($net,$c) Inf
            set spine_high($net,$c) -Inf
            lappend spines [list $net $c]
        }
    }
}
foreach track $tracks {
    lassign $track net y low high in_column
    if {[info exists spine_x($net,$in_column)]} {
        set spine_low($net,$in_column) [expr {min($spine_low($net,$in_column), $y)}]
        set spine_high($net,$in_column) [expr {max($spine_high($net,$in_column), $y)}]
    }
}

# Join the spines of a net that meets several columns on a bus above both columns
set top [expr {max($column_top(0), $column_top(1))}]
set bus 0
dict for {net in_columns} $columns_of {
    if {[dict size $in_columns] < 2} continue
    set y [expr {$top + 0.35 + $bus * $track_pitch}]
    incr bus
    set xs {}
    foreach c [dict keys $in_columns] {
        set spine_high($net,$c) $y
        via3 $spine_x($net,$c) $y
        lappend xs $spine_x($net,$c)
    }
    set xs [lsort -real $xs]
    paint_box metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}
set top [expr {$top + 0.35 + $bus * $track_pitch + 0.5}]

# Run each track to its spine
foreach track $tracks {
    lassign $track net y low high in_column
    if {[info exists spine_x($net,$in_column)]} {
        set high $spine_x($net,$in_column)
        via3 $high $y
    }
    paint_box metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
}
foreach spine $spines {
    lassign $spine net c
    paint_box metal4 [expr {$spine_x($net,$c) - 0.2}] [expr {$spine_low($net,$c) - 0.4}] [expr {$spine_x($net,$c) + 0.2}] [expr {$spine_high($net,$c) + 0.4}]
}

# Label the ports at their last spines' top ends
set index 1
foreach net $ports {
    set c [lindex [dict keys [dict get $columns_of $net]] end]
    set x $spine_x($net,$c)
    paint_box metal4 [expr {$x - 0.2}] $spine_high($net,$c) [expr {$x + 0.2}] [expr {$spine_high($net,$c) + 0.4}]
    label $net c metal4
    port make $index
    incr index
}

# Write the layout
select top cell
puts "vfc_vic_core: [llength $tracks] tracks, [llength $spines] spines, $bus bus tracks, size [on_grid [expr {$column_right(1) + 3.0 + $count(1) * $spine_pitch}]] um by [on_grid $top] um"
gds write $output
puts "vfc_vic_core: wrote $output"
quit -noprompt
