# Switched capacitor bank drawing shared by the coarse and fine banks.
# The block script sets block, prefix, column_order, fixed_columns and plate_trim, then sources this
# file.

set root [file dirname [file dirname [file normalize [info script]]]]

# geometry, um
set unit_pitch 4.6
set column_pitch 22.5
set bus_pitch 1.2
set bus_height 0.5
# tank buses above the array (bottom and top of tn, then of tp), 4 um apart to keep their coupling down
set tn_low 1.0
set tn_high 3.0
set tp_low 7.0
set tp_high 9.0

# Every distance is in um. Magic refines its internal grid when a half-lambda point is drawn, so
# nothing here may depend on internal units. The kit's generators need Magic's default units.
units microns

proc generate {device args} {
    units default
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    units microns
    return $cell
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a cell with its origin at x y
proc place {cell x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    select clear
}

# contact stack from one layer up to another, centred on x y
set stack_layers {li m1 m2 m3 m4}
set stack_cuts {mcon via1 via2 via3}
set cut_side {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
set pad_side {li 0.17 m1 0.32 m2 0.37 m3 0.5 m4 0.38}

# A stack from li (liv) takes an upright pad on the li that it lands on, since the li of a
# generated cell does not count towards the area of the li drawn here.
proc stack {x y from to} {
    global stack_layers stack_cuts cut_side pad_side
    if {$from eq "liv"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
        set from li
    }
    set first [lsearch $stack_layers $from]
    set last [lsearch $stack_layers $to]
    for {set index $first} {$index <= $last} {incr index} {
        set layer [lindex $stack_layers $index]
        if {$layer ne "li"} { square $layer $x $y [dict get $pad_side $layer] }
        if {$index < $last} {
            set cut [lindex $stack_cuts $index]
            square $cut $x $y [dict get $cut_side $cut]
        }
    }
}

# sizes from the block's schematic
proc read_schematic {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create fixed {}]
    foreach line [split $text "\n"] {
        if {[regexp {^XR(\w+)_(bias_p|bias_n|bleed) .* l=([0-9.]+)} $line -> group role length]} {
            dict set sizes $group $role $length
        } elseif {[regexp {^XM(\w+)_(follower|pulldown) .* W=([0-9.]+) L=[0-9.]+ nf=([0-9]+)} $line -> group role width fingers]} {
            dict set sizes $group $role [list $width $fingers]
        } elseif {[regexp {^XM\w+_switch .* W=([0-9.]+) L=([0-9.]+) nf=([0-9]+)} $line -> width length fingers]} {
            dict set sizes switch [list $width $length $fingers]
        } elseif {[regexp {^XCp \S+ \S+ \S+ W=([0-9.]+)} $line -> side]} {
            dict set sizes unit_side $side
        } elseif {[regexp {^XCfixed\d+ (\w+) (\w+) \S+ W=([0-9.]+)} $line -> top bottom side]} {
            dict lappend sizes fixed [list $top $bottom $side]
        } elseif {[regexp {^XMn .* W=([0-9.]+) L=([0-9.]+)} $line -> width length]} {
            dict set sizes inverter_n [list $width $length]
        } elseif {[regexp {^XMp .* W=([0-9.]+) L=([0-9.]+)} $line -> width length]} {
            dict set sizes inverter_p [list $width $length]
        }
    }
    return $sizes
}

set sizes [read_schematic $root/cells/$block.spice]
lassign [dict get $sizes switch] switch_width switch_length switch_fingers
set side [dict get $sizes unit_side]

# kit devices
set switch_cell [generate sky130_fd_pr__nfet_01v8 \
    w [expr {$switch_width / $switch_fingers}] l $switch_length nf $switch_fingers guard 1]
set unit_cap [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]
lassign [dict get $sizes inverter_n] width length
set inverter_n [generate sky130_fd_pr__nfet_01v8 w $width l $length nf 1 guard 1]
lassign [dict get $sizes inverter_p] width length
set inverter_p [generate sky130_fd_pr__pfet_01v8 w $width l $length nf 1 guard 1]

# The unit: the tp side MIM, the switch turned on its side, the tn side MIM. Its tank plates and
# bit plates run on metal4 through the column, so stacked units join by abutment.
proc draw_unit {} {
    global switch_cell unit_cap unit_pitch
    set half [expr {$unit_pitch / 2.0}]
    cellname create tvn_bank_unit
    edit
    load tvn_bank_unit
    place $switch_cell 0 0 90
    place $unit_cap -8 0
    place $unit_cap 8 0 h

    # tank and bit plates
    rect m4 -10.035 -$half -7.425 $half
    rect m4 7.425 -$half 10.035 $half
    rect m4 -6.07 -$half -5.59 $half
    rect m4 5.59 -$half 6.07 $half

    # drain to the tp side plate
    rect m1 -3.56 -0.16 -3.24 0.16
    square via1 -3.4 0 0.26
    rect m2 -6.835 -0.185 -3.215 0.185
    square via2 -6.65 0 0.28
    square m3 -6.65 0 0.5

    # sources to the tn side plate
    foreach y {0.48 -0.48} {
        rect m1 3.24 [expr {$y - 0.16}] 3.56 [expr {$y + 0.16}]
        square via1 3.4 $y 0.26
    }
    rect m2 3.215 -0.665 3.585 0.665
    rect m2 3.215 -0.185 6.835 0.185
    square via2 6.65 0 0.28
    square m3 6.65 0 0.5

    # gate lines and substrate ring, through the column
    rect m1 -4.39 -$half -4.16 $half
    rect m1 4.16 -$half 4.39 $half
    rect li -4.87 -$half -4.7 $half
    rect li 4.7 -$half 4.87 $half
}

# Bus rows under the plate resistors, in order from the top. The bit plates never reach them: every
# femtofarad on a plate takes from that bit's step, and the buses would load the small bits most.
set bits [lsort -integer -decreasing -unique [dict keys $column_order]]
set bus_names [list vss vdd]
foreach bit $bits {
    lappend bus_names $prefix$bit ${prefix}${bit}_bias ${prefix}${bit}_b
}

# Cells for the bit bias, made before the block is opened because the generator switches cells.
# A resistor is folded into an even number of legs, so both heads sit at one end. The generator
# takes the length of one leg, and extraction gives n legs as n times the leg less 4.29 - 0.13 n um
# (fitted over 2 to 18 legs of 3 to 20 um). The leg stays on a 10 nm grid, since the generator
# draws a leg on the 5 nm grid with a different bend and the fit then misses by up to 1.6 um.
set prepared [dict create]
foreach bit $bits {
    set group [dict get $sizes $prefix$bit]
    foreach role {follower pulldown} {
        set width [lindex [dict get $group $role] 0]
        if {![dict exists $prepared mos$width]} {
            dict set prepared mos$width [generate sky130_fd_pr__nfet_01v8 \
                w [expr {$width / 2.0}] l 0.15 nf 2 guard 1]
        }
    }
    foreach role {bias_p bias_n bleed} {
        set length [dict get $group $role]
        if {[dict exists $prepared resistor$length]} { continue }
        if {$length < 8} {
            # too short to fold: one straight leg, 2.08 um of head at each end
            set leg [expr {round($length * 100) / 100.0}]
            set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $leg nx 1 guard 1]
            dict set prepared resistor$length [list $cell 1 0.175 [expr {$leg / 2.0 + 2.08}]]
            continue
        }
        # at most 8 legs, so that a plate resistor fits between its column's gate lines
        set legs [expr {min(8, max(2, 2 * int(ceil($length / 20.0))))}]
        set leg [expr {round(($length + 4.29 - 0.13 * $legs) / $legs * 100) / 100.0}]
        set cell [generate sky130_fd_pr__res_high_po_0p35 \
            w 0.35 l $leg nx $legs snake 1 guard 1]
        # half width and half height of the poly, legs 0.35 um wide on a 0.83 um pitch
        dict set prepared resistor$length [list $cell $legs [expr {(0.83 * $legs - 0.48) / 2.0}] [expr {$leg / 2.0}]]
    }
}

draw_unit
cellname create $block
edit
load $block

set tallest 0
foreach {bit count} $column_order {
    if {$count > $tallest} { set tallest $count }
}
set array_top [expr {$unit_pitch / 2.0}]
set array_bottom [expr {$array_top - $tallest * $unit_pitch}]

# Each bit's columns sit side by side. One of them, its host, carries the bit's two plate resistors
# right under it, and a bit of several columns joins their plates on short buses above the resistors.
set runs [dict create]
set index 0
foreach {bit count} $column_order {
    dict lappend runs $bit $index
    incr index
}
set hosts [dict create]
dict for {bit columns} $runs {
    dict set hosts $bit [lindex $columns [expr {([llength $columns] - 1) / 2}]]
}
set plate_bus_p [expr {$array_bottom - 1.5}]
set plate_bus_n [expr {$array_bottom - 2.7}]

# Each plate resistor sits in the gap beside its host's outer gate line, where its head lies right
# under the plate, or else between the host's gate lines at the end of a jog. The gap between two
# columns takes one resistor, so the bits with the fewest units choose first.
set gaps_taken {}
set places [dict create]
foreach bit [lreverse $bits] {
    set column [dict get $hosts $bit]
    set left [expr {$column - 0.5}]
    set right [expr {$column + 0.5}]
    if {$left ni $gaps_taken && $right ni $gaps_taken} {
        dict set places $bit {left right}
        lappend gaps_taken $left $right
    } elseif {$left ni $gaps_taken} {
        dict set places $bit {left middle}
        lappend gaps_taken $left
    } elseif {$right ni $gaps_taken} {
        dict set places $bit {middle right}
        lappend gaps_taken $right
    } else {
        error "no room for the plate resistors of bit $bit"
    }
}

# A host with no plate bus has its resistors 3.4 um higher, which keeps its plates shorter.
set lowest 0
set tops [dict create]
foreach bit $bits {
    set drop [expr {[llength [dict get $runs $bit]] > 1 ? 5.0 : 1.6}]
    dict set tops $bit [expr {$array_bottom - $drop}]
    set half_height [lindex [dict get $prepared resistor[dict get $sizes $prefix$bit bias_p]] 3]
    set lowest [expr {min($lowest, $array_bottom - $drop - 2 * ($half_height + 0.775))}]
}
set longest 0
dict for {bit length} $plate_trim {
    set longest [expr {max($longest, $length)}]
}
set band_top [expr {min($lowest, $array_bottom - 1.5 - $longest) - 2.5}]
set bus_y [dict create]
set index 0
foreach name $bus_names {
    dict set bus_y $name [expr {$band_top - $bus_height / 2.0 - $index * $bus_pitch}]
    incr index
}
set band_bottom [expr {$band_top - $index * $bus_pitch}]

# Each bus runs only as far as its outermost connection.
set bus_span [dict create]
proc touch {net x} {
    global bus_span
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] low high
        dict set bus_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bus_span $net [list $x $x]
    }
}

# columns
set forbidden {}
set index 0
foreach {bit count} $column_order {
    set x [expr {$index * $column_pitch}]
    # A short column sits at the bottom, next to its resistors, so its bit plates stay short and the
    # longer wire is on the tank plates, where it adds the same capacitance to every code.
    for {set unit 0} {$unit < $count} {incr unit} {
        place tvn_bank_unit $x [expr {-($tallest - $count + $unit) * $unit_pitch}]
    }
    set low $array_bottom
    set high [expr {$array_top - ($tallest - $count) * $unit_pitch}]

    # Bit plates: the host's run on down to its resistors, the others stop at their plate bus.
    set several [expr {[llength [dict get $runs $bit]] > 1}]
    set host [expr {[dict get $hosts $bit] == $index}]
    set resistor_top [dict get $tops $bit]
    foreach offset {-5.83 5.83} bus [list $plate_bus_p $plate_bus_n] place [dict get $places $bit] {
        set centre [expr {$x + $offset}]
        set end [expr {$resistor_top + ($place eq "middle" ? 1.1 : 0.3)}]
        set bottom [expr {$host ? $end : $bus}]
        rect m4 [expr {$centre - 0.24}] [expr {$bottom - 0.25}] [expr {$centre + 0.24}] $low
        if {$several} { stack $centre $bus m3 m4 }
    }

    # Trim lines: a bit with fewer resistor heads per unit than bit 0 gets a line from each plate
    # down beside the outer gate line, which takes as much from its step as bit 0's heads do.
    if {[dict exists $plate_trim $bit]} {
        set length [dict get $plate_trim $bit]
        set y [expr {$array_bottom - 0.6}]
        foreach side {-1 1} {
            set strip [expr {$x + 5.83 * $side}]
            set line [expr {$x + 4.6 * $side}]
            stack $strip $y m1 m4
            rect m1 [expr {min($strip, $line) - 0.07}] [expr {$y - 0.16}] [expr {max($strip, $line) + 0.07}] [expr {$y + 0.16}]
            rect m1 [expr {$line - 0.07}] [expr {$y - $length}] [expr {$line + 0.07}] $y
        }
    }

    # gate lines to the code bus and the rings to vss
    set y [dict get $bus_y $prefix$bit]
    foreach offset {-4.275 4.275} {
        set centre [expr {$x + $offset}]
        rect m1 [expr {$centre - 0.115}] [expr {$y - 0.16}] [expr {$centre + 0.115}] $low
        stack $centre $y m1 m3
        touch $prefix$bit $centre
    }
    set y [dict get $bus_y vss]
    foreach offset {-4.785 4.785} {
        set centre [expr {$x + $offset}]
        rect li [expr {$centre - 0.085}] [expr {$y - 0.085}] [expr {$centre + 0.085}] $low
        stack $centre $y liv m3
        touch vss $centre
    }

    # tank plates up to the tank buses
    rect m4 [expr {$x - 10.035}] $high [expr {$x - 7.425}] [expr {$array_top + $tp_high}]
    rect m4 [expr {$x + 7.425}] $high [expr {$x + 10.035}] [expr {$array_top + $tp_high}]
    square via4 [expr {$x - 8.73}] [expr {$array_top + ($tp_low + $tp_high) / 2.0}] 1.18
    square via4 [expr {$x + 8.73}] [expr {$array_top + ($tn_low + $tn_high) / 2.0}] 1.18
    incr index
}
set array_left -10.43
set array_right [expr {($index - 1) * $column_pitch + 10.43}]

# plate buses of the bits with several columns
dict for {bit columns} $runs {
    if {[llength $columns] < 2} { continue }
    set first [expr {[lindex $columns 0] * $column_pitch}]
    set last [expr {[lindex $columns end] * $column_pitch}]
    foreach {offset y} [list -5.83 $plate_bus_p 5.83 $plate_bus_n] {
        rect m3 [expr {$first + $offset - 0.25}] [expr {$y - 0.15}] [expr {$last + $offset + 0.25}] [expr {$y + 0.15}]
    }
}

# Plate resistors under each host column. One beside the gate line has its guard ring merged with
# the column's substrate line, one between the gate lines has its ring strapped to it. Their bias
# heads run straight down to the bias bus.
set bias_drops {}
dict for {bit column} $hosts {
    set x [expr {$column * $column_pitch}]
    set code $prefix$bit
    set resistor_top [dict get $tops $bit]
    set jog_y [expr {$resistor_top + 1.1}]
    lassign [dict get $prepared resistor[dict get $sizes $code bias_p]] cell legs half_width half_height
    set y [expr {$resistor_top - $half_height - 0.775}]
    set top [expr {$y + $half_height - 0.6}]
    set ring [expr {$half_width + 0.65}]
    set head [expr {$half_width - 0.175}]
    # a straight resistor's heads carry metal1 already
    set head_layer [expr {$legs == 1 ? "m1" : "liv"}]

    foreach side {-1 1} place [dict get $places $bit] {
        # resistor centre, plate head and bias head
        if {$place eq "middle"} {
            set centre [expr {$legs == 1 ? $x + 3.0 * $side : $x}]
        } else {
            set centre [expr {$x + $side * (4.75 + $ring)}]
        }
        if {$legs == 1} {
            place $cell $centre $y
            set plate $centre
            lappend bias_drops [list ${code}_bias $centre [expr {$y - $half_height + 0.6}] m1]
        } else {
            # the plate head is the one towards the column's plate
            set inward [expr {$place eq "middle" ? $side : -$side}]
            place $cell $centre $y v
            set plate [expr {$centre + $inward * $head}]
            lappend bias_drops [list ${code}_bias [expr {$centre - $inward * $head}] $top liv]
        }

        # plate head up to the column's plate
        set strip [expr {$x + 5.83 * $side}]
        if {$place eq "middle"} {
            set inner [expr {min($plate, $strip) - 0.24}]
            set outer [expr {max($plate, $strip) + 0.24}]
            rect m4 $inner [expr {$jog_y - 0.24}] $outer [expr {$jog_y + 0.24}]
            rect m4 [expr {$plate - 0.19}] $top [expr {$plate + 0.19}] $jog_y
            # ring strapped to the substrate line on this side
            set edge [expr {$centre + $side * ($ring - 0.17)}]
            set line [expr {$x + 4.87 * $side}]
            rect li [expr {min($edge, $line)}] [expr {$y - 0.2}] [expr {max($edge, $line)}] [expr {$y + 0.2}]
        } else {
            rect m4 [expr {$plate - 0.19}] $top [expr {$plate + 0.19}] [expr {$resistor_top + 0.3}]
        }
        stack $plate $top $head_layer m4
    }
}
foreach drop $bias_drops {
    lappend forbidden [lindex $drop 1]
}

# tank buses, tn below tp, with both plates running up to the top of tp
rect m5 $array_left [expr {$array_top + $tn_low}] $array_right [expr {$array_top + $tn_high}]
rect m5 $array_left [expr {$array_top + $tp_low}] $array_right [expr {$array_top + $tp_high}]

# fixed plates above the tank buses, their straps between the column plates
set capm_offset -0.73
foreach plate [dict get $sizes fixed] column $fixed_columns {
    lassign $plate top bottom plate_side
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $plate_side l $plate_side]
    set x [expr {$column * $column_pitch - 1.0}]
    set y [expr {$array_top + $tp_high + 1.6 + 2.5 + $plate_side / 2.0 + 0.2 + 0.6}]
    place $cell $x $y
    set plate_bottom [expr {$y - $plate_side / 2.0 - 0.2}]

    # bottom plate: a metal3 tongue down to a via stack
    set tongue_x [expr {$x + 3.0}]
    set tongue_y [expr {$plate_bottom - 2.5}]
    rect m3 [expr {$tongue_x - 1.0}] $tongue_y [expr {$tongue_x + 1.0}] $plate_bottom
    square via3 $tongue_x [expr {$tongue_y + 0.7}] 0.32
    set points [list $bottom $tongue_x [expr {$tongue_y + 0.7}]]

    # top plate: a metal4 tongue down beside the bottom one, clear of the MIM contacts
    set top_x [expr {$x + $capm_offset}]
    rect m4 [expr {$top_x - 0.6}] [expr {$tongue_y + 0.1}] [expr {$top_x + 0.6}] $y
    lappend points $top $top_x [expr {$tongue_y + 0.7}]

    foreach {net strap_x strap_y} $points {
        if {$net eq "tp"} {
            rect m4 [expr {$strap_x - 0.6}] [expr {$strap_y - 0.6}] [expr {$strap_x + 0.6}] [expr {$strap_y + 0.6}]
            square via4 $strap_x $strap_y 1.18
            rect m5 [expr {$strap_x - 0.8}] [expr {$array_top + $tp_low}] [expr {$strap_x + 0.8}] [expr {$strap_y + 0.8}]
        } else {
            rect m4 [expr {$strap_x - 0.6}] [expr {$array_top + $tn_low + 0.4}] [expr {$strap_x + 0.6}] [expr {$strap_y + 0.6}]
            square via4 $strap_x [expr {$array_top + ($tn_low + $tn_high) / 2.0}] 1.18
        }
    }
}

# Bit bias under the bus rows. Every device terminal is stacked up to metal4 and runs straight up
# to its bus, so no two terminals may share a column, and none may sit under a bias head's drop.
set pins {}
set device_top [expr {$band_bottom - 2.5}]

proc pin {net x y layer} {
    global pins
    lappend pins [list $net $x $y $layer]
}

proc clear_of_drops {centre offsets} {
    global forbidden
    foreach offset $offsets {
        foreach drop $forbidden {
            if {abs($centre + $offset - $drop) < 0.9} { return 0 }
        }
    }
    return 1
}

# first centre at or right of x whose terminal columns miss the drops
proc centre_from {x half offsets} {
    set centre [expr {$x + $half}]
    while {![clear_of_drops $centre $offsets]} { set centre [expr {$centre + 0.25}] }
    return $centre
}

# single-finger inverter device: side terminals jog out on metal1, the gate leaves upward
proc small_mos {cell x left right gate ring ring_y gate_y half_height pad_y} {
    global device_top
    set centre [centre_from $x 2.1 {-1.9 -0.79 0 1.9}]
    set y [expr {$device_top - $half_height}]
    place $cell $centre $y
    rect m1 [expr {$centre - 2.06}] [expr {$y - 0.1}] [expr {$centre - 0.2}] [expr {$y + 0.1}]
    rect m1 [expr {$centre + 0.2}] [expr {$y - 0.1}] [expr {$centre + 2.06}] [expr {$y + 0.1}]
    rect m1 [expr {$centre - 0.115}] [expr {$y + $pad_y}] [expr {$centre + 0.115}] [expr {$y + $gate_y}]
    # the unused lower gate contact, grown to metal1's least area
    rect m1 [expr {$centre - 0.145}] [expr {$y - $pad_y - 0.38}] [expr {$centre + 0.145}] [expr {$y - $pad_y}]
    pin $left [expr {$centre - 1.9}] $y m1
    pin $right [expr {$centre + 1.9}] $y m1
    pin $gate $centre [expr {$y + $gate_y}] m1
    pin $ring [expr {$centre - 0.79}] [expr {$y - $ring_y}] liv
    return [expr {$centre + 2.1}]
}

# two-finger device: outer stripes jog out on metal1, both gate contacts jog out on metal2
proc wide_mos {x width outer centre_net gate} {
    global device_top prepared
    set finger [expr {$width / 2.0}]
    set cell [dict get $prepared mos$width]
    set half_height [expr {$finger / 2.0 + 0.995}]
    set centre [centre_from $x 3.2 {-2.9 -1.9 0 1.05 1.9 2.9}]
    set y [expr {$device_top - $half_height}]
    place $cell $centre $y
    set upper [expr {$y + $finger / 4.0}]
    set lower [expr {$y - $finger / 4.0}]
    rect m1 [expr {$centre - 2.06}] [expr {$upper - 0.115}] [expr {$centre - 0.365}] [expr {$upper + 0.115}]
    rect m1 [expr {$centre + 0.365}] [expr {$upper - 0.115}] [expr {$centre + 2.06}] [expr {$upper + 0.115}]
    pin $outer [expr {$centre - 1.9}] $upper m1
    pin $outer [expr {$centre + 1.9}] $upper m1
    pin $centre_net $centre $lower m1
    pin vss [expr {$centre + 1.05}] $lower liv
    foreach sign {1 -1} {
        set gate_x [expr {$centre + $sign * 0.24}]
        set gate_y [expr {$y + $sign * ($finger / 2.0 + 0.33)}]
        rect m1 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.16}] [expr {$gate_x + 0.16}] [expr {$gate_y + 0.16}]
        square via1 $gate_x $gate_y 0.26
        set end [expr {$centre + $sign * 2.9}]
        rect m2 [expr {min($gate_x, $end) - 0.185}] [expr {$gate_y - 0.185}] \
            [expr {max($gate_x, $end) + 0.185}] [expr {$gate_y + 0.185}]
        pin $gate $end $gate_y m2
    }
    return [expr {$centre + 3.2}]
}

# poly resistor, turned so that its heads sit at its top
proc resistor {x length one two} {
    global device_top prepared
    lassign [dict get $prepared resistor$length] cell legs half_width half_height
    if {$legs == 1} {
        # straight: the lower head jogs out on metal2, the ring is taken on its left side
        set centre [centre_from $x 1.5 {-0.74 0 1.2}]
        set y [expr {$device_top - $half_height - 0.775}]
        place $cell $centre $y
        set lower [expr {$y - $half_height + 0.6}]
        pin $one $centre [expr {$y + $half_height - 0.6}] m1
        square m1 $centre $lower 0.32
        square via1 $centre $lower 0.26
        rect m2 [expr {$centre - 0.185}] [expr {$lower - 0.185}] [expr {$centre + 1.385}] [expr {$lower + 0.185}]
        pin $two [expr {$centre + 1.2}] $lower m2
        pin vss [expr {$centre - 0.74}] $y liv
        return [expr {$centre + 1.5}]
    }
    set head [expr {$half_width - 0.175}]
    set ring [expr {$half_width + 0.565}]
    set centre [centre_from $x [expr {$half_width + 0.775}] [list [expr {-$head}] $head $ring]]
    set y [expr {$device_top - $half_height - 0.775}]
    place $cell $centre $y v
    set head_y [expr {$y + $half_height - 0.6}]
    pin $one [expr {$centre - $head}] $head_y liv
    pin $two [expr {$centre + $head}] $head_y liv
    pin vss [expr {$centre + $ring}] $y liv
    return [expr {$centre + $half_width + 0.775}]
}

# The bias blocks follow their hosts from left to right, the row centred under the array. Their
# buses carry no plate, so their lengths do not touch the steps.
proc block_width {group} {
    global prepared
    set width [expr {2 * 4.8 + 2 * 7.0 + 1.5}]
    lassign [dict get $prepared resistor[dict get $group bleed]] cell legs half_width
    set width [expr {$width + ($legs == 1 ? 3.6 : 2 * $half_width + 2.15)}]
    return $width
}
set order [lsort -command {apply {{a b} {
    expr {[dict get $::hosts $a] - [dict get $::hosts $b]}
}}} $bits]
set total 0
foreach bit $order {
    set total [expr {$total + [block_width [dict get $sizes $prefix$bit]]}]
}
set x [expr {($array_left + $array_right - $total) / 2.0}]
set left_edge [expr {min($array_left, $x - 1.0)}]
foreach bit $order {
    set code $prefix$bit
    set group [dict get $sizes $code]
    set x [small_mos $inverter_n $x ${code}_b vss $code vss 0.6 1.7 1.9 0.37]
    set x [small_mos $inverter_p [expr {$x + 0.6}] ${code}_b vdd $code vdd 0.7 2.0 2.2 0.625]
    set x [wide_mos [expr {$x + 0.6}] [lindex [dict get $group follower] 0] ${code}_bias vdd ${code}_b]
    set x [wide_mos [expr {$x + 0.6}] [lindex [dict get $group pulldown] 0] vss ${code}_bias $code]
    set x [resistor [expr {$x + 0.6}] [dict get $group bleed] ${code}_bias vss]
    set x [expr {$x + 1.5}]
}
set right_edge [expr {max($array_right, $x)}]

# terminals up to their buses
foreach item $pins {
    lassign $item net x y layer
    stack $x $y $layer m4
    set top [dict get $bus_y $net]
    rect m4 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $top
    stack $x $top m3 m4
    touch $net $x
}

# bias heads down to their buses
foreach drop $bias_drops {
    lassign $drop net x y layer
    set bottom [dict get $bus_y $net]
    stack $x $y $layer m4
    rect m4 [expr {$x - 0.19}] $bottom [expr {$x + 0.19}] $y
    stack $x $bottom m3 m4
    touch $net $x
}

# bus rows
foreach name $bus_names {
    set y [dict get $bus_y $name]
    lassign [dict get $bus_span $name] low high
    if {$name in {vdd vss}} {
        set low $left_edge
        set high $right_edge
    }
    dict set bus_span $name [list [expr {$low - 0.5}] [expr {$high + 0.5}]]
    rect m3 [expr {$low - 0.5}] [expr {$y - $bus_height / 2.0}] [expr {$high + 0.5}] [expr {$y + $bus_height / 2.0}]
}

# ports
proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port $name make $index
}
set index 1
port_label tp metal5 $array_left [expr {$array_top + $tp_low}] [expr {$array_left + 1.6}] [expr {$array_top + $tp_high}] $index
incr index
port_label tn metal5 $array_left [expr {$array_top + $tn_low}] [expr {$array_left + 1.6}] [expr {$array_top + $tn_high}] $index
foreach name [list {*}[lmap bit $bits {string cat $prefix $bit}] vdd vss] {
    incr index
    set y [dict get $bus_y $name]
    set low [lindex [dict get $bus_span $name] 0]
    port_label $name metal3 $low [expr {$y - 0.25}] [expr {$low + 0.5}] [expr {$y + 0.25}] $index
}

file mkdir $root/build/layout
gds write $root/build/layout/$block.gds
