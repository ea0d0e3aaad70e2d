# Filter resistors filter_res: Rx1 and Rz interdigitated in one row of res_high_po units, joined on fixed tracks.
# Run from the project root; writes build/layout/filter_res.gds.

# strings: letter, unit name, first net, last net, inner net prefix
set strings {
    X {x1 x lp rx1}
    Z {z bp vcm rz}
}

# one unit a letter from left to right; D is a dummy with both heads on vss.
# Z X Z eight times puts both strings' centroids on the middle of the row.
set pattern {D Z X Z Z X Z Z X Z Z X Z Z X Z Z X Z Z X Z Z X Z D}
set unit {w 1.41 l 380}

# ports in the schematic's order
set ports {x lp bp vcm vss}

# track plan (um)
set unit_gap 0.48
set track_pitch 0.8
set track_width 0.3
set ring_gap 1.5
set ring_width 0.57
set pin_length 2.0

# geometry helpers
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via1 with its metal pads at (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# substrate tap from (x1, y1) to (x2, y2), under metal1
proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}

# bounding box of one layer of a cell inside a window, in um
proc layer_box {cell layer x1 y1 x2 y2} {
    load $cell
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "no $layer in $cell"
    }
    return [lmap value $found {expr {$value * 0.005}}]
}

# unit resistor, measured once
load filter_res_scratch -silent
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 unit w [dict get $unit w] l [dict get $unit l] guard 0
set unit_cell [instance list celldef unit]
lassign [layer_box $unit_cell xpolycontact -500 -500 500 500] cell_x1 cell_y1 cell_x2 cell_y2
lassign [layer_box $unit_cell metal1 -5 0 5 500] - top_y1 - top_y2
set head_y(top) [expr {($top_y1 + $top_y2) / 2}]
set head_y(bottom) [expr {-$head_y(top)}]
set pitch [expr {$cell_x2 - $cell_x1 + $unit_gap}]
load filter_res -silent

# plan: each unit's name, centre and head nets, left to right. A string's unit k runs from
# net k to net k + 1, and its joins alternate between the top heads (odd k) and the bottom (even k).
foreach {letter string} $strings {
    lassign $string tag($letter) first last prefix
    set count [llength [lsearch -all $pattern $letter]]
    set nets($letter) [list $first]
    for {set k 1} {$k < $count} {incr k} {
        lappend nets($letter) ${prefix}_$k
    }
    lappend nets($letter) $last
    set placed($letter) 0
}
set row {}
set dummies 0
set x 0.0
foreach letter $pattern {
    if {$letter eq "D"} {
        set name dummy_[incr dummies]
        set head_net($name/top) vss
        set head_net($name/bottom) vss
    } else {
        set k $placed($letter)
        set name $tag($letter)_$k
        set ends [lrange $nets($letter) $k [expr {$k + 1}]]
        if {$k % 2} {
            lassign $ends head_net($name/top) head_net($name/bottom)
        } else {
            lassign $ends head_net($name/bottom) head_net($name/top)
        }
        incr placed($letter)
    }
    set unit_x($name) $x
    lappend row $name
    set x [expr {$x + $pitch}]
}

# units, with a via on each head that joins a track
set drops {}
foreach name $row {
    set x $unit_x($name)
    box [grid $x]um 0 [grid $x]um 0
    getcell $unit_cell child 0 0
    foreach side {top bottom} {
        set net $head_net($name/$side)
        if {$net ne "vss"} {
            via1 $x $head_y($side)
            lappend drops [list $net $side $x]
        }
    }
}
set row_x1 [expr {$unit_x([lindex $row 0]) + $cell_x1}]
set row_x2 [expr {$unit_x([lindex $row end]) + $cell_x2}]

# tracks, first fit from the row outwards; a net with one head is a pin and needs none
set outer(top) [expr {$cell_y2 + 0.5}]
set outer(bottom) [expr {$cell_y1 - 0.5}]
foreach side {top bottom} {
    set direction [expr {$side eq "top" ? 1 : -1}]
    set track_ends {}
    set spans {}
    foreach drop $drops {
        lassign $drop net drop_side drop_x
        if {$drop_side ne $side} continue
        dict lappend spans $net $drop_x
    }
    dict for {net xs} $spans {
        if {[llength $xs] == 1} {
            set pin($net) [list $side [lindex $xs 0]]
            continue
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set index 0
        while {$index < [llength $track_ends] && [lindex $track_ends $index] > $x1 - 0.5} {
            incr index
        }
        lset track_ends $index $x2
        set track_y [expr {$head_y($side) + $direction * (1.5 + $index * $track_pitch)}]
        rect metal1 $x1 [expr {$track_y - $track_width / 2}] $x2 [expr {$track_y + $track_width / 2}]
        foreach drop_x $xs {
            rect metal2 [expr {$drop_x - 0.15}] [expr {min($head_y($side), $track_y) - 0.2}] \
                [expr {$drop_x + 0.15}] [expr {max($head_y($side), $track_y) + 0.2}]
            via1 $drop_x $track_y
        }
        set outer($side) [expr {$direction * max($direction * $outer($side), $direction * $track_y + 0.5)}]
    }
}

# substrate ring on vss, with the dummies' heads tied to its sides
set ring_x1 [expr {$row_x1 - $ring_gap - $ring_width}]
set ring_x2 [expr {$row_x2 + $ring_gap + $ring_width}]
set ring_y1 [expr {$outer(bottom) - $ring_gap - $ring_width}]
set ring_y2 [expr {$outer(top) + $ring_gap + $ring_width}]
tap $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
tap $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2
tap $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2
tap [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2
foreach side {top bottom} {
    rect metal1 [expr {$ring_x1 + 0.2}] [expr {$head_y($side) - 0.2}] $unit_x(dummy_1) [expr {$head_y($side) + 0.2}]
    rect metal1 $unit_x(dummy_2) [expr {$head_y($side) - 0.2}] [expr {$ring_x2 - 0.2}] [expr {$head_y($side) + 0.2}]
}

# pins on metal2, run from their heads out past the ring
set index 1
foreach net $ports {
    if {$net eq "vss"} {
        set y [expr {$ring_y1 + $ring_width / 2}]
        box [grid [expr {$ring_x1 + 1.0}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$ring_x1 + 1.4}]]um [grid [expr {$y + 0.2}]]um
        label $net c metal1
    } else {
        lassign $pin($net) side x
        if {$side eq "top"} {
            set y1 $head_y(top)
            set y2 [expr {$ring_y2 + $pin_length}]
            set label_y [expr {$y2 - 0.4}]
        } else {
            set y1 [expr {$ring_y1 - $pin_length}]
            set y2 $head_y(bottom)
            set label_y $y1
        }
        rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        box [grid [expr {$x - 0.15}]]um [grid $label_y]um [grid [expr {$x + 0.15}]]um [grid [expr {$label_y + 0.4}]]um
        label $net c metal2
    }
    port make $index
    incr index
}

# outputs
cellname delete filter_res_scratch
select top cell
file mkdir build/layout
cd build/layout
gds write filter_res.gds
quit -noprompt
