# Conveyor core ccii_core in rows of unit devices from the kit's generators, wired on a fixed track plan.
# Run from the project root; writes build/layout/ccii_core.mag and .gds.

# unit devices, one row each, listed bottom to top
# name, device, unit W and L (um), body net, units from left to right, and each letter's drain gate source.
# D is a dummy with every terminal on the body net.
set rows {
    {z_n     nfet  4    16  vss  {D A B B A D}
        {A {dn dn vss}  B {z dn vss}}}
    {out_n   nfet  10   5   vss  {D N X C N N N N C X N D}
        {N {gn gn vss}  X {x gn vss}  C {dp gn vss}}}
    {split_n nfet  3    4   vss  {D B D}
        {B {gp v1 vss}}}
    {mirror_n nfet 1    4   vss  {D A B B A D}
        {A {ma ma vss}  B {v1 ma vss}}}
    {bias_n  nfet  2    4   vss  {D B B D}
        {B {pb nbias vss}}}
    {z_p     pfet  4    16  vdd  {D A B B A D}
        {A {dp dp vdd}  B {z dp vdd}}}
    {out_p   pfet  10   5   vdd  {D P X C P P P P C X P D}
        {P {gp gp vdd}  X {x gp vdd}  C {dn gp vdd}}}
    {tail_p  pfet  4    2   vdd  {D T P P T D}
        {P {pb pb vdd}  T {sa pb vdd}}}
    {pair_p  pfet  6    1   vdd  {D A B B A D}
        {A {ma outp sa}  B {v1 outn sa}}}
    {load_n  nfet  1.2  2   vss  {D B A E A C B C A B E B E C A C B E A A E B C A C E B E B A C B C A E A B D}
        {A {outp outp vss}  B {outn outn vss}  C {outn outp vss}  E {outp outn vss}}}
    {in_n    nfet  1.2  2   vss  {D A B B A B D A A B A B D}
        {A {outp xs vss}  B {outn y vss}}}
    {in_p    pfet  2.4  2   vinv {D A B B A B D A A B A B D}
        {A {outp xs vinv}  B {outn y vinv}}}
    {load_p  pfet  2.4  2   vinv {D B A E A C B C A B E B E C A C B E A A E B C A C E B E B A C B C A E A B D}
        {A {outp outp vinv}  B {outn outn vinv}  C {outn outp vinv}  E {outp outn vinv}}}
    {split_p pfet  6    4   vinv {D B D}
        {B {gn v1 vinv}}}
}

# compensation: res_high_po from v1 to vc, and two square arrays of MIM units with their
# top plates on vc, the first with its bottom plates on vss and the second on vinv
set resistor {w 1.41 l 70}
set capacitor {w 23 l 23 n 4}
set bottom_nets {vss vinv}

# ports in the schematic's order; x and xs get neighbouring spines, since the level above joins them
set ports {vdd vss vinv x xs y z nbias}
set neighbours {x xs}

# track plan (um)
set unit_gap 0.6
set tap_gap 0.6
set track_pitch 0.7
set track_width 0.3
set spine_pitch 1.2
set spine_width 0.5

set device_name(nfet) sky130_fd_pr__nfet_01v8_lvt
set device_name(pfet) sky130_fd_pr__pfet_01v8_lvt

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

# via stack from metal1 up to the given metal at (x, y)
proc stack {x y top} {
    via1 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$top eq "metal4"} {
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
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

# one device from the kit's generator, in a scratch cell; returns its cell
proc generate {device instance args} {
    load scratch -silent
    box 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    return [instance list celldef $instance]
}

# unit devices, measured once each
set unit_count 0
foreach row $rows {
    lassign $row name device w l
    set key $device/$w/$l
    if {[info exists unit_cell($key)]} continue
    set cell [generate $device_name($device) unit[incr unit_count] w $w l $l nf 1 guard 0 topc 1 botc 0]
    set unit_cell($key) $cell
    set half [expr {$l / 2.0}]
    # source stripe on the left, gate contact across the top
    set unit_source($key) [layer_box $cell metal1 -50 -50 -$half 50]
    set unit_gate($key) [layer_box $cell metal1 [expr {-$half / 2}] -50 [expr {$half / 2}] 50]
}

load ccii_core -silent

# rows
set y 0.0
set row_right 0.0
set track_list {}
foreach row $rows {
    lassign $row name device w l body pattern legend
    set key $device/$w/$l
    lassign $unit_source($key) source_x1 diff_y1 source_x2 diff_y2
    lassign $unit_gate($key) - gate_y1 - gate_y2
    set stripe_x [expr {($source_x1 + $source_x2) / 2}]
    set pitch [expr {$l + 0.58 + $unit_gap}]

    # tap rail under the row
    set rail_y [expr {$y + 0.285}]
    set row_x2 [expr {[llength $pattern] * $pitch}]
    set row_right [expr {max($row_right, $row_x2)}]
    if {$device eq "nfet"} {
        set tap psubdiff
        set tap_contact psubdiffcont
    } else {
        set tap nsubdiff
        set tap_contact nsubdiffcont
    }
    rect $tap 0 $y $row_x2 [expr {$y + 0.57}]
    rect $tap_contact 0.2 [expr {$rail_y - 0.085}] [expr {$row_x2 - 0.2}] [expr {$rail_y + 0.085}]
    rect locali 0.12 [expr {$rail_y - 0.085}] [expr {$row_x2 - 0.12}] [expr {$rail_y + 0.085}]
    rect viali 0.2 [expr {$rail_y - 0.085}] [expr {$row_x2 - 0.2}] [expr {$rail_y + 0.085}]
    rect metal1 -0.5 [expr {$rail_y - 0.2}] $row_x2 [expr {$rail_y + 0.2}]
    lappend track_list [list $body -0.5 $rail_y]

    # devices, with the bottom of the diffusion at base
    set base [expr {$y + 0.57 + $tap_gap}]
    set offset_y [expr {$base - $diff_y1}]
    set gate_y [expr {($gate_y1 + $gate_y2) / 2 + $offset_y}]
    set top [expr {$diff_y2 + $offset_y}]
    set drops {}
    set x [expr {($l + 0.58) / 2}]
    foreach letter $pattern {
        if {$letter eq "D"} {
            set nets [list $body $body $body]
        } else {
            set nets [dict get $legend $letter]
        }
        lassign $nets drain gate source
        box [grid $x]um [grid $offset_y]um [grid $x]um [grid $offset_y]um
        getcell $unit_cell($key) child 0 0
        set source_x [expr {$x + $stripe_x}]
        set drain_x [expr {$x - $stripe_x}]

        # a dummy has its gate joined to both stripes
        if {$gate eq $body} {
            if {$drain ne $body || $source ne $body} {
                error "$name: gate on the body net in a unit that is no dummy"
            }
            rect metal1 [expr {$source_x - 0.115}] [expr {$top - 0.3}] [expr {$drain_x + 0.115}] [expr {$gate_y2 + $offset_y}]
        }

        foreach {net terminal_x terminal_y} [list $source $source_x [expr {$top - 0.2}] \
                $gate $x $gate_y $drain $drain_x [expr {$top - 0.2}]] {
            if {$net eq $body} {
                if {$terminal_x != $x} {
                    rect metal1 [expr {$terminal_x - 0.115}] $rail_y [expr {$terminal_x + 0.115}] [expr {$base + 0.1}]
                }
            } else {
                via1 $terminal_x $terminal_y
                lappend drops [list $net $terminal_x $terminal_y]
            }
        }
        set x [expr {$x + $pitch}]
    }

    # one track a net above the row, in order of first use
    set channel [expr {$gate_y2 + $offset_y + 0.6}]
    set nets {}
    foreach drop $drops {
        set net [lindex $drop 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set index 0
    foreach net $nets {
        set track_at($name/$net) [expr {$channel + $index * $track_pitch + $track_width / 2}]
        incr index
    }
    foreach drop $drops {
        lassign $drop net drop_x drop_y
        set track $track_at($name/$net)
        rect metal2 [expr {$drop_x - 0.15}] [expr {$drop_y - 0.2}] [expr {$drop_x + 0.15}] [expr {$track + 0.2}]
        via1 $drop_x $track
    }
    foreach net $nets {
        set xs [lmap drop $drops {if {[lindex $drop 0] ne $net} continue; lindex $drop 1}]
        set track $track_at($name/$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        rect metal1 $x1 [expr {$track - $track_width / 2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$track + $track_width / 2}]
        lappend track_list [list $net $x1 $track]
    }

    # n-well over a PMOS row, run on through the channel to the next row of the same well
    set next_y [expr {$channel + [llength $nets] * $track_pitch + 0.5}]
    set well_top($name) [expr {$top + 0.6}]
    set row_y($name) [list $y $next_y $device $body]
    set y $next_y
}

# n-wells, one piece for each run of PMOS rows on one body net
set previous {}
foreach row $rows {
    lassign $row name device w l body
    lassign $row_y($name) y1
    if {$device eq "pfet"} {
        set well_x2 [expr {[llength [lindex $row 5]] * ($l + 0.58 + $unit_gap) + 0.3}]
        if {$previous ne {} && [lindex $row_y($previous) 3] eq $body} {
            set well_y1 [expr {$well_top($previous) - 0.1}]
        } else {
            set well_y1 [expr {$y1 - 0.3}]
        }
        rect nwell -0.3 $well_y1 $well_x2 $well_top($name)
        set previous $name
    } else {
        set previous {}
    }
}

# vertical spines on metal2, right of the rows, for every net on more than one track and every port
set spine_x [expr {$row_right + 2.0}]
set spine_nets {}
foreach track $track_list {
    set net [lindex $track 0]
    if {([incr uses($net)] == 2 || $net in $ports) && $net ni $spine_nets} {
        lappend spine_nets $net
    }
}
if {"v1" ni $spine_nets} {lappend spine_nets v1}
foreach {first second} $neighbours {
    set spine_nets [lsearch -all -inline -exact -not $spine_nets $second]
    set spine_nets [linsert $spine_nets [expr {[lsearch -exact $spine_nets $first] + 1}] $second]
}
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x + $index * $spine_pitch}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr index
}
set spine_right [expr {$spine_x + $index * $spine_pitch}]
foreach track $track_list {
    lassign $track net x1 track_y
    if {![info exists spine($net)]} continue
    set x $spine($net)
    rect metal1 $x1 [expr {$track_y - $track_width / 2}] [expr {$x + 0.35}] [expr {$track_y + $track_width / 2}]
    via1 $x $track_y
    set spine_low($net) [expr {min($spine_low($net), $track_y)}]
    set spine_high($net) [expr {max($spine_high($net), $track_y)}]
}

# compensation capacitors right of the spines, side by side on the bottom edge
set count [dict get $capacitor n]
set cap_cell [generate sky130_fd_pr__cap_mim_m3_1 capacitor w [dict get $capacitor w] \
    l [dict get $capacitor l] nx $count ny $count bconnect 0 tconnect 1]
lassign [layer_box $cap_cell metal3 -500 -500 500 500] plate_x1 plate_y1 plate_x2 plate_y2
lassign [layer_box $cap_cell metal4 -500 -500 500 500] - - - stub_y2
set res_cell [generate sky130_fd_pr__res_high_po_1p41 resistor w [dict get $resistor w] \
    l [dict get $resistor l] guard 0]
set res_top [layer_box $res_cell metal1 -5 0 5 500]
set res_bottom [layer_box $res_cell metal1 -5 -500 5 0]
load ccii_core -silent

set res_x [expr {$spine_right + 3.0}]
set cap_y [expr {4.0 - $plate_y1}]
set array_pitch [expr {$plate_x2 - $plate_x1 + 4.0}]
set cap_x [expr {$res_x + 5.0 - $plate_x1}]
set planes {}
foreach net $bottom_nets {
    box [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
    getcell $cap_cell child 0 0

    # bottom plates of one array joined into one metal3 plane
    rect metal3 [expr {$cap_x + $plate_x1}] [expr {$cap_y + $plate_y1}] [expr {$cap_x + $plate_x2}] [expr {$cap_y + $plate_y2}]
    lappend planes [list $net [expr {$cap_x + $plate_x1}]]
    set cap_right [expr {$cap_x + $plate_x2}]
    set cap_x [expr {$cap_x + $array_pitch}]
}

# top plates of both arrays joined over their upper edge as vc
set strap_y [expr {$cap_y + $stub_y2}]
rect metal4 [expr {$res_x - 0.5}] [expr {$strap_y - 0.3}] $cap_right [expr {$strap_y + 0.5}]

# resistor with its upper head under the vc strap
set head_y [expr {([lindex $res_top 1] + [lindex $res_top 3]) / 2}]
set res_y [expr {$strap_y + 0.1 - $head_y}]
box [grid $res_x]um [grid $res_y]um [grid $res_x]um [grid $res_y]um
getcell $res_cell child 0 0
stack $res_x [expr {$strap_y + 0.1}] metal4

# lower head to the v1 spine on metal3
set v1_y [expr {$res_y + ([lindex $res_bottom 1] + [lindex $res_bottom 3]) / 2}]
stack $res_x $v1_y metal3
set spine_x $spine(v1)
rect metal3 [expr {$spine_x - 0.3}] [expr {$v1_y - 0.3}] $res_x [expr {$v1_y + 0.3}]
rect via2 [expr {$spine_x - 0.16}] [expr {$v1_y - 0.16}] [expr {$spine_x + 0.16}] [expr {$v1_y + 0.16}]
set spine_low(v1) [expr {min($spine_low(v1), $v1_y)}]
set spine_high(v1) [expr {max($spine_high(v1), $v1_y)}]

# the first plane to its spine on metal3, halfway up the array
lassign [lindex $planes 0] net plane_x1
set plane_y [expr {$cap_y + ($plate_y1 + $plate_y2) / 2}]
set spine_x $spine($net)
rect metal3 [expr {$spine_x - 0.3}] [expr {$plane_y - 0.5}] [expr {$plane_x1 + 1.0}] [expr {$plane_y + 0.5}]
rect via2 [expr {$spine_x - 0.16}] [expr {$plane_y - 0.16}] [expr {$spine_x + 0.16}] [expr {$plane_y + 0.16}]
set spine_low($net) [expr {min($spine_low($net), $plane_y)}]
set spine_high($net) [expr {max($spine_high($net), $plane_y)}]

# the second plane to its spine on metal3, under the first array
lassign [lindex $planes 1] net plane_x1
set plane_y [expr {$cap_y + $plate_y1 - 2.0}]
set spine_x $spine($net)
rect metal3 [expr {$spine_x - 0.3}] [expr {$plane_y - 0.5}] [expr {$plane_x1 + 2.0}] [expr {$plane_y + 0.5}]
rect metal3 $plane_x1 [expr {$plane_y - 0.5}] [expr {$plane_x1 + 2.0}] [expr {$cap_y + $plate_y1 + 0.5}]
rect via2 [expr {$spine_x - 0.16}] [expr {$plane_y - 0.16}] [expr {$spine_x + 0.16}] [expr {$plane_y + 0.16}]
set spine_low($net) [expr {min($spine_low($net), $plane_y)}]
set spine_high($net) [expr {max($spine_high($net), $plane_y)}]

# spines
foreach net $spine_nets {
    set x $spine($net)
    rect metal2 [expr {$x - $spine_width / 2}] [expr {$spine_low($net) - 0.3}] \
        [expr {$x + $spine_width / 2}] [expr {$spine_high($net) + 0.3}]
}

# port labels on the spines
set index 1
foreach net $ports {
    set x $spine($net)
    set y [expr {($spine_low($net) + $spine_high($net)) / 2}]
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal2
    port make $index
    incr index
}

# outputs
cellname delete scratch
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write ccii_core.gds
quit -noprompt
