# Differential bridged DAC array of kusan-column, drawn with the kit's cap_cmim generator

set unit_side 3.65
# The bridge is set against the extracted array with dac_weights, and the schematic has the same length.
set bridge_length 3.61
set pitch_x 5.6
set pitch_y 5.45
set bridge_drop 1.0

set plate 2.425
set tab 2.885
set top_half 1.625
set strap_end 2.18
set track_pitch 0.6

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# The trailing zeros of a pair's index pick its bit, which interleaves the 8, 4, 2 and 1 pairs of a half.
proc ruler {index} {
    set zeros 0
    while {$index % 2 == 0} { set index [expr {$index / 2}]; incr zeros }
    return $zeros
}

set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side doports 0]
set bridge_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $bridge_length doports 0]

load dac_array
box values 0 0 0 0

# core plan of one side
# Active columns run 0 (outer) to 7 (inner) and rows 0 (comparator side) to 7. The MSB half takes
# columns 0, 1, 6 and 7 and the LSB half the middle four, and every unit is paired with its point
# reflection about the side's centre. The single units (bits 5 and 0) pair with a dummy at the far
# end of a column.
set slot [dict create]
foreach {columns bits spare single} {{0 1} {9 8 7 6} {1 7} 5 {2 3} {4 3 2 1} {3 7} 0} {
    set index 1
    for {set row 0} {$row < 8} {incr row} {
        foreach column $columns {
            if {[list $column $row] eq $spare} continue
            set bit [lindex $bits [ruler $index]]
            dict set slot [list $column $row] $bit
            dict set slot [list [expr {7 - $column}] [expr {7 - $row}]] $bit
            incr index
        }
    }
    dict set slot $spare dummy
    lassign $spare column row
    dict set slot [list [expr {7 - $column}] [expr {7 - $row}]] $single
}
set msb_columns {0 1 6 7}
set bridge_column 3

# A dummy column stands between the halves, because neighbouring MSB and LSB straps would add
# several fF across the bridge that do not follow the MIM's corners.
set physical {0 1 3 4 5 6 8 9}

# grid of both sides
# Grid columns run -11 to 11 with the P core at -10 to -1 and the N core mirrored, rows -1 to 8.
set cells [dict create]
for {set gx -11} {$gx <= 11} {incr gx} {
    for {set gy -1} {$gy <= 8} {incr gy} {
        dict set cells [list $gx $gy] dummy
    }
}
proc grid_x {sign column} {
    global physical
    return [expr {$sign * (10 - [lindex $physical $column])}]
}
foreach side {p n} sign {-1 1} {
    dict for {position content} $slot {
        lassign $position column row
        dict set cells [list [grid_x $sign $column] $row] $content
    }
    dict set cells [list [grid_x $sign $bridge_column] -1] bridge
}

proc centre_x {gx} { global pitch_x; return [expr {$gx * $pitch_x}] }
proc centre_y {gy} { global pitch_y; return [expr {-$gy * $pitch_y}] }

# units and dummies
dict for {position content} $cells {
    lassign $position gx gy
    set x [centre_x $gx]
    set y [centre_y $gy]
    if {$content eq "bridge"} {
        set y [expr {$y + $bridge_drop}]
        box position [expr {$x - $plate}]um [expr {$y - $bridge_length / 2 - 0.6}]um
        getcell $bridge_cell
        continue
    }
    box position [expr {$x - $plate}]um [expr {$y - $plate}]um
    getcell $unit_cell
    # bottom-plate tab on the outer side, clear of the MIM for the via4 rule
    if {$gx <= 0} { rect m5 [expr {$x - $tab}] [expr {$y - $plate}] [expr {$x - $plate}] [expr {$y + $plate}] }
    if {$gx >= 0} { rect m5 [expr {$x + $plate}] [expr {$y - $plate}] [expr {$x + $tab}] [expr {$y + $plate}] }
}

# dummies tied to vss
dict for {position content} $cells {
    if {$content ne "dummy"} continue
    lassign $position gx gy
    set x [centre_x $gx]
    set y [centre_y $gy]
    if {[dict exists $cells [list [expr {$gx + 1}] $gy]] && [dict get $cells [list [expr {$gx + 1}] $gy]] eq "dummy"} {
        rect m5 [expr {$x + $plate}] [expr {$y - $plate}] [expr {$x + $pitch_x - $plate}] [expr {$y + $plate}]
        rect m6 [expr {$x + $top_half}] [expr {$y - $top_half}] [expr {$x + $pitch_x - $top_half}] [expr {$y + $top_half}]
    }
    if {[dict exists $cells [list $gx [expr {$gy + 1}]]] && [dict get $cells [list $gx [expr {$gy + 1}]]] eq "dummy"} {
        rect m5 [expr {$x - $plate}] [expr {$y - $pitch_y + $plate}] [expr {$x + $plate}] [expr {$y - $plate}]
        rect m6 [expr {$x - $top_half}] [expr {$y - $pitch_y + $top_half}] [expr {$x + $top_half}] [expr {$y - $top_half}]
    }
}

# vss bar under the far ring row
set ring_y [centre_y 8]
set edge_x [expr {[centre_x 11] + $tab}]
rect m5 [expr {-$edge_x}] [expr {$ring_y - 4.6}] $edge_x [expr {$ring_y - $plate}]
rect m6 [expr {-[centre_x 11] - $top_half}] [expr {$ring_y - 4.6}] [expr {[centre_x 11] + $top_half}] [expr {$ring_y - $top_half}]
for {set gx -11} {$gx <= 11} {incr gx} {
    set x [centre_x $gx]
    rect via5 [expr {$x - 0.31}] [expr {$ring_y - 4.0}] [expr {$x + 0.31}] [expr {$ring_y - 3.38}]
}
port_label vss m5 [expr {$pitch_x / 2}] [expr {$ring_y - 3.5}]

# top-plate straps, stubs and bars
set bridge_top [expr {[centre_y -1] + $bridge_drop + $bridge_length / 2 - 0.2}]
set msb_bar [expr {$bridge_top + 1.64 + 0.05}]
set lsb_bar [expr {$msb_bar + 10.0}]
foreach side {p n} sign {-1 1} {
    set xs {}
    for {set column 0} {$column < 8} {incr column} {
        set x [centre_x [grid_x $sign $column]]
        lappend xs $x
        set last 7
        while {[dict get $slot [list $column $last]] eq "dummy"} { incr last -1 }
        # The strap runs past the end units as far as the ring allows, so they see nearly the same fringe.
        rect m6 [expr {$x - $top_half}] $strap_end [expr {$x + $top_half}] [expr {[centre_y $last] - $strap_end}]
        rect via6 [expr {$x - 0.95}] -0.95 [expr {$x + 0.95}] 0.95
        if {$column in $msb_columns} {
            rect m7 [expr {$x - 1.0}] -1.0 [expr {$x + 1.0}] [expr {$msb_bar + 2.0}]
            rect via6 [expr {$x - 0.95}] [expr {$msb_bar + 0.05}] [expr {$x + 0.95}] [expr {$msb_bar + 1.95}]
        } else {
            rect m7 [expr {$x - 1.0}] -1.0 [expr {$x + 1.0}] [expr {$lsb_bar + 2.0}]
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    rect m6 $low $msb_bar $high [expr {$msb_bar + 2.0}]
    rect m7 $low $lsb_bar $high [expr {$lsb_bar + 2.0}]
    port_label m$side m6 [expr {($low + $high) / 2}] [expr {$msb_bar + 1.0}]
    port_label l$side m7 [expr {($low + $high) / 2}] [expr {$lsb_bar + 1.0}]

    # The bridge's bottom plate reaches the MSB bar through a tongue of Metal5 and TopVia1.
    set x [centre_x [grid_x $sign $bridge_column]]
    set y [expr {[centre_y -1] + $bridge_drop + $bridge_length / 2 + 0.6}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.1}] [expr {$x + 0.5}] [expr {$msb_bar + 1.1}]
    rect via5 [expr {$x - 0.31}] [expr {$msb_bar + 0.4}] [expr {$x + 0.31}] [expr {$msb_bar + 1.02}]
    rect m6 [expr {$x - $top_half}] $top_half [expr {$x + $top_half}] [expr {$bridge_top - 0.1}]

    # A vss line in Metal5 keeps the bridge's bottom plate (MSB node) off the LSB plate below it.
    set y [expr {$plate + 0.6}]
    rect m5 [expr {$x - $pitch_x + 2.0}] $y [expr {$x + $pitch_x - 2.0}] [expr {$y + 0.3}]
}

# bottom-plate tracks and buses
# Each row has a Metal4 track for every bit that it holds, under the plates. MSB tracks meet their
# Metal3 buses beside the outer ring. LSB buses run down the dummy column beside the LSB half, so
# that no LSB track passes an MSB strap, whose fringe would reach it through the gaps.
proc bus_x {sign bit} {
    global pitch_x tab track_pitch
    if {$bit >= 5} {
        return [expr {$sign * (11 * $pitch_x + $tab + 0.6 + (9 - $bit) * $track_pitch)}]
    }
    return [expr {$sign * (8 * $pitch_x + ($bit - 2) * $track_pitch)}]
}
foreach side {p n} sign {-1 1} {
    for {set row 0} {$row < 8} {incr row} {
        set present {}
        for {set column 0} {$column < 8} {incr column} {
            set content [dict get $slot [list $column $row]]
            if {$content ne "dummy" && $content ni $present} { lappend present $content }
        }
        set present [lsort -integer -decreasing $present]
        foreach bit $present track [lrange {0 1 2 3 4 5 6 7} 0 [expr {[llength $present] - 1}]] {
            set y [expr {[centre_y $row] - 2.1 + $track * $track_pitch}]
            set bus [bus_x $sign $bit]
            set far $bus
            for {set column 0} {$column < 8} {incr column} {
                if {[dict get $slot [list $column $row]] ne $bit} continue
                set via [expr {[centre_x [grid_x $sign $column]] + $sign * 2.735}]
                rect via4 [expr {$via - 0.1}] [expr {$y - 0.1}] [expr {$via + 0.1}] [expr {$y + 0.1}]
                set far $via
            }
            rect m4 [expr {$bus + $sign * 0.15}] [expr {$y - 0.15}] [expr {$far - $sign * 0.15}] [expr {$y + 0.15}]
            rect via3 [expr {$bus - 0.1}] [expr {$y - 0.1}] [expr {$bus + 0.1}] [expr {$y + 0.1}]
        }
    }
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set bus [bus_x $sign $bit]
        rect m3 [expr {$bus - 0.15}] [expr {$ring_y - 4.6}] [expr {$bus + 0.15}] 2.4
        port_label b$side$bit m3 $bus [expr {$ring_y - 4.3}]
    }
}

select top cell
gds write dac_array
quit -noprompt
