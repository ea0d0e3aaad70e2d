# Trim bank trim_bank: one array of MIM units, each switched unit with its own switches beside it.

# unit assignment, top row first: f a fixed unit, 0 to 5 the bit of a switched unit. The table
# comes from a fixed-seed search run outside the project. Beyond the rules checked below, it
# balances each part's second moments about the centre, keeps fixed units together so that few
# plate edges face another net, and keeps each row's switched units in runs that bit lines fed
# from both sides reach without passing under fixed units.
set plan {
    ff55445ffff
    fff33f33455
    2ffff544552
    5455fffffff
    55415ffffff
    4ff550fffff
    ffffff55ff4
    ffffff51455
    fffffff5545
    255445ffff2
    55433f33fff
    ffff54455ff
}
set fixed_units 69
set bits 6

# ports in the schematic's order
set ports {vdd vss vcm top bot b0 b1 b2 b3 b4 b5}

# unit capacitor side (um), which centres the trim window on the extracted banks
set unit_side 9.7

# array plan (um). Rows come in pairs facing a shared bot channel, 13 um apart so that
# its metal3 pads clear both rows' capm by 1.34 um. Columns, and pairs, leave 1.2 um between
# metal3 plates (capm.2b). Odd rows are the even rows turned through 180 degrees.
set channel_pitch 13.0
set plate_gap 1.2

# per-unit plan in the frame of an even row, from the unit centre (um): the bot channel at +6.5
# with the vdd rail and n-well under it, the substrate rail halfway to the next pair, and between
# them two rows of switches, the top line, the bit lines and the vcm line. The top line is narrow
# and the bit lines keep a micron below it, since every femtofarad between top and another net
# loads the filter's lp.
set channel_y 6.5
set pfet_y 5.25
set nfet_y 3.7
set well_y 4.45
array set line_y {top 2.5 vcm -1.9}
set bit_line_y 1.3
set bit_line_pitch 0.48
set bit_line_width 0.2
set top_line_width 0.17

# each plate's switches are one group: pass pfet over pass nfet and hold, the outer stripes on the
# plate's side net and the inner ones on the plate. Both groups sit along the channel so that the
# bot group's two lines rise straight into it and bot and u_bot stay under 3 um of metal2.
set bot_group_x -3.0
set hold_dx 1.5
# gate vias beside each group: pass pfet, pass nfet, hold
set gate_via_dx {-1.5 -1.0 2.2}
# u_bot climbs to the metal4 tab of its plate beside the bot stack
set plate_stack_dx 2.5

set device_name(pass_n) {sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15}
set device_name(hold) {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}
set device_name(pass_p) {sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35}
set device_name(inverter_n) {sky130_fd_pr__nfet_01v8 w 0.42 l 0.5}
set device_name(inverter_p) {sky130_fd_pr__pfet_01v8 w 0.84 l 0.5}

# spines left of the array with extra room beside the top spine, and the vcm and bit spines
# again right of the array (um)
set spine_pitch 1.2
set spine_width 0.5
set right_spines_dx 4.0
set top_spine_gap 1.2
set bus_pitch 0.48

# geometry helpers; a frame maps local coordinates, so one unit's drawing serves both row turns
set frame {0 0 1 1}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    global frame
    lassign $frame origin_x origin_y sign_x sign_y
    set ax1 [expr {$origin_x + $sign_x * $x1}]
    set ax2 [expr {$origin_x + $sign_x * $x2}]
    set ay1 [expr {$origin_y + $sign_y * $y1}]
    set ay2 [expr {$origin_y + $sign_y * $y2}]
    box [grid [expr {min($ax1, $ax2)}]]um [grid [expr {min($ay1, $ay2)}]]um \
        [grid [expr {max($ax1, $ax2)}]]um [grid [expr {max($ay1, $ay2)}]]um
    paint $layer
}

# a cell with its origin at local (x, y), turned with the frame
proc place {cell x y} {
    global frame
    lassign $frame origin_x origin_y sign_x sign_y
    set ax [expr {$origin_x + $sign_x * $x}]
    set ay [expr {$origin_y + $sign_y * $y}]
    box [grid $ax]um [grid $ay]um [grid $ax]um [grid $ay]um
    if {$sign_x < 0} {
        getcell $cell 180 child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# via1 on a stripe or spine (metal1 pad upright) or on a line (metal1 pad lying)
proc via1 {x y {pad upright}} {
    if {$pad eq "upright"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its pads, and via3 with its pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# bounding box of one layer of a cell inside a window, in um
proc layer_box {cell layer x1 y1 x2 y2} {
    load $cell
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "no $layer in $cell"
    }
    return [lmap value $found {expr {$value * 0.005}}]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# one device from the kit's generator, in a scratch cell; returns its cell
proc generate {device instance args} {
    load trim_bank_scratch -silent
    box 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    return [instance list celldef $instance]
}

# plan check: unit counts; bits 1 to 5 point-symmetric about the centre, bit 0 beside it
# facing a fixed unit; bits 4 and 5 in every row and column
set rows [llength $plan]
set columns [string length [lindex $plan 0]]
set count(f) 0
for {set bit 0} {$bit < $bits} {incr bit} {set count($bit) 0}
foreach line $plan {
    if {[string length $line] != $columns} {error "plan rows differ in length"}
    foreach unit [split $line ""] {incr count($unit)}
}
if {$count(f) != $fixed_units} {error "plan holds $count(f) fixed units"}
for {set bit 0} {$bit < $bits} {incr bit} {
    if {$count($bit) != 1 << $bit} {error "plan holds $count($bit) units of bit $bit"}
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set unit [string index [lindex $plan $row] $column]
        set mirror [string index [lindex $plan [expr {$rows - 1 - $row}]] [expr {$columns - 1 - $column}]]
        if {$unit eq "0"} {
            if {$mirror ne "f"} {error "bit 0 faces $mirror through the centre"}
            if {abs(2 * $row + 1 - $rows) > 1 || abs(2 * $column + 1 - $columns) > 1} {
                error "bit 0 is not beside the centre"
            }
        } elseif {$unit ne $mirror && $mirror ne "0"} {
            error "plan is not point-symmetric at row $row, column $column"
        }
    }
}
foreach bit {4 5} {
    for {set row 0} {$row < $rows} {incr row} {
        if {[string first $bit [lindex $plan $row]] < 0} {error "bit $bit misses row $row"}
    }
    for {set column 0} {$column < $columns} {incr column} {
        set found 0
        foreach line $plan {
            if {[string index $line $column] eq $bit} {set found 1}
        }
        if {!$found} {error "bit $bit misses column $column"}
    }
}

# devices, measured once each: stripe x offset, stripe centre and half height, gate contact box.
# Switches have their gate contact below the channel, the inverter's nfet above it.
foreach kind {pass_n hold pass_p inverter_n inverter_p} {
    set gate_side [expr {$kind eq "inverter_n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [generate [lindex $device_name($kind) 0] $kind {*}[lrange $device_name($kind) 1 end] \
        nf 1 guard 0 {*}$gate_side]
    set unit_cell($kind) $cell
    set side [expr {[dict get $gate_side topc] ? 1 : -1}]
    set stripes [layer_box $cell metal1 0.01 [expr {-$side * 50}] 50 [expr {$side * 0.1}]]
    set gate [layer_box $cell metal1 -0.01 [expr {$side * 0.15}] 0.01 [expr {$side * 50}]]
    set stripe_dx($kind) [lindex [centre $stripes] 0]
    set stripe_y($kind) [lindex [centre $stripes] 1]
    set stripe_half($kind) [expr {([lindex $stripes 3] - [lindex $stripes 1]) / 2}]
    set gate_y($kind) [expr {$side > 0 ? [lindex $gate 3] : [lindex $gate 1]}]
    set gate_box($kind) [list [lindex $gate 1] [lindex $gate 3]]
}

# unit capacitor from the kit's generator: capm, plate and the plate's stub
set kit_cell [generate sky130_fd_pr__cap_mim_m3_1 capacitor w $unit_side l $unit_side nx 1 ny 1 bconnect 0 tconnect 0]
lassign [layer_box $kit_cell mimcap -50 -50 50 50] capm_x1 capm_y1 capm_x2 capm_y2
lassign [layer_box $kit_cell metal3 -50 -50 50 50] plate_x1 plate_y1 plate_x2 plate_y2
lassign [layer_box $kit_cell metal4 $capm_x2 -50 50 50] stub_x1 - stub_x2 -
set column_pitch [expr {$plate_x2 - $plate_x1 + $plate_gap}]
set pair_pitch [expr {$channel_pitch + $plate_y2 - $plate_y1 + $plate_gap}]
set rail_y [expr {($channel_pitch - $pair_pitch) / 2}]
if {$capm_y2 + 1.34 + 0.3 > $channel_y} {error "channel pads are closer than 1.34 um to capm"}

# The generator covers capm with one contact and a metal4 patch. Magic then counts the patch's overlap
# on the metal3 plate, 8.4 fF a unit, which capm screens on silicon and the MIM model already holds.
# So each unit gets one small contact at the capm edge facing the channel instead, under the metal4
# riser that its kind needs: bot's via4 for a fixed unit, the u_bot stack for a switched unit or a dummy.
set contact_half 0.3
set contact_height 1.0
set contact_y2 [expr {$capm_y2 - 0.2}]
set contact_y1 [expr {$contact_y2 - $contact_height}]
set bot_pad_x $bot_group_x
set plate_pad_x [expr {$bot_group_x + $plate_stack_dx}]

proc unit_cell {name x} {
    global kit_cell capm_x1 capm_y1 capm_x2 capm_y2 contact_half contact_y1 contact_y2
    load $kit_cell
    flatten $name
    load $name
    box [grid $capm_x1]um [grid $capm_y1]um [grid $capm_x2]um [grid $capm_y2]um
    erase mimcc
    erase metal4
    paint mimcap
    rect mimcc [expr {$x - $contact_half}] $contact_y1 [expr {$x + $contact_half}] $contact_y2
    rect metal4 [expr {$x - $contact_half - 0.005}] [expr {$contact_y1 - 0.005}] \
        [expr {$x + $contact_half + 0.005}] [expr {$contact_y2 + 0.005}]
    return $name
}
set cap_cell(f) [unit_cell trim_bank_unit_fixed $bot_pad_x]
set cap_cell(switched) [unit_cell trim_bank_unit $plate_pad_x]
# the plate's own via2 sits on its stub, half a micron clear of capm
set stub_x [expr {$capm_x2 + 0.5}]

# the top group sits with its inner line on the stub, where u_top drops straight onto the plate
set top_group_x [expr {$stub_x - 2 * $stripe_dx(pass_p)}]
set plate_via_y 4.3

load trim_bank -silent

proc column_x {column} {
    global column_pitch
    return [expr {($column + 1) * $column_pitch}]
}

proc row_y {row} {
    global pair_pitch channel_pitch
    set pair [expr {int(floor($row / 2.0))}]
    return [expr {$pair * $pair_pitch + ($row - 2 * $pair) * $channel_pitch}]
}

# the right end a row's top line must reach, from a point in the unit frame
proc mark {row net x} {
    global frame reach
    lassign $frame origin_x origin_y sign_x sign_y
    set x [expr {$origin_x + $sign_x * $x}]
    if {![info exists reach($row,$net)] || $x > $reach($row,$net)} {set reach($row,$net) $x}
}

proc row_sign {row} {
    return [expr {$row % 2 == 0 ? 1 : -1}]
}

# one plate's switch group at local x; the outer and inner lines end at the given heights.
# Returns the gate drops as {net x y} in array coordinates.
proc group {x outer inner outer_end inner_end bit} {
    global unit_cell stripe_dx stripe_y stripe_half gate_box pfet_y nfet_y hold_dx gate_via_dx line_y frame
    set p_y [expr {$pfet_y + $stripe_y(pass_p)}]
    set n_y [expr {$nfet_y + $stripe_y(pass_n)}]
    set inner_x [expr {$x + 2 * $stripe_dx(pass_p)}]
    set hold_x [expr {$x + $hold_dx}]
    place $unit_cell(pass_p) [expr {$x + $stripe_dx(pass_p)}] $pfet_y
    place $unit_cell(pass_n) [expr {$x + $stripe_dx(pass_n)}] $nfet_y
    place $unit_cell(hold) $hold_x $nfet_y

    # stripes on the two lines; the nfet's inner stripe bridged to the hold's over the inner line
    via1 $x $p_y
    via1 $inner_x $p_y
    via1 $x $n_y
    via1 $inner_x $n_y
    rect metal1 [expr {$x + 2 * $stripe_dx(pass_n) - 0.115}] [expr {$n_y - $stripe_half(pass_n)}] \
        [expr {$hold_x - $stripe_dx(hold) + 0.115}] [expr {$n_y + $stripe_half(pass_n)}]
    foreach line_x [list $x $inner_x] end [list $outer_end $inner_end] {
        rect metal2 [expr {$line_x - 0.13}] [expr {min($n_y, $end)}] [expr {$line_x + 0.13}] [expr {max($p_y, $end)}]
        if {$end < $n_y} {via1 $line_x $end lying}
    }

    # hold's far stripe down to the vcm line
    set vcm_x [expr {$hold_x + $stripe_dx(hold)}]
    via1 $vcm_x $n_y
    rect metal2 [expr {$vcm_x - 0.13}] $line_y(vcm) [expr {$vcm_x + 0.13}] $n_y
    via1 $vcm_x $line_y(vcm) lying

    # gates out on metal1 to their vias beside the group
    set drops {}
    foreach kind {pass_p pass_n hold} device_y [list $pfet_y $nfet_y $nfet_y] \
            gate_x [list [expr {$x + $stripe_dx(pass_p)}] [expr {$x + $stripe_dx(pass_n)}] $hold_x] \
            via_dx $gate_via_dx net [list b${bit}_n b$bit b${bit}_n] {
        lassign $gate_box($kind) y1 y2
        set y1 [expr {$device_y + $y1}]
        set y2 [expr {$device_y + $y2}]
        set via_x [expr {$x + $via_dx}]
        rect metal1 [expr {min($gate_x, $via_x) - 0.13}] $y1 [expr {max($gate_x, $via_x) + 0.13}] $y2
        set y [expr {($y1 + $y2) / 2}]
        via1 $via_x $y lying
        lassign $frame origin_x origin_y sign_x sign_y
        lappend drops [list $net [expr {$origin_x + $sign_x * $via_x}] [expr {$origin_y + $sign_y * $y}]]
    }
    return $drops
}

# units; the ring of dummies is rows -1 and rows, columns -1 and columns
set array_x1 [expr {[column_x -1] + $plate_x1 - 0.6}]
set array_x2 [expr {[column_x $columns] + $plate_x2 + 0.6}]
for {set row -1} {$row <= $rows} {incr row} {
    set sign [row_sign $row]
    set row_bits($row) {}
    set gate_drops($row) {}
    set vcm_drops($row) {}
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            set kind dummy
        } else {
            set kind [string index [lindex $plan [expr {$rows - 1 - $row}]] $column]
        }
        set frame [list [column_x $column] [row_y $row] $sign $sign]
        place $cap_cell([expr {$kind eq "f" ? "f" : "switched"}]) 0 0

        if {$kind eq "dummy"} {
            # both plates on vss: capm contact joined to the plate's stub, plate down to the rail
            rect metal4 [expr {$plate_pad_x - $contact_half}] $contact_y1 [expr {$stub_x1 + 0.1}] $contact_y2
            set y [expr {$plate_y1 + 0.5}]
            via2 $stub_x $y
            rect metal2 [expr {$stub_x - 0.13}] $rail_y [expr {$stub_x + 0.13}] $y
            via1 $stub_x $rail_y lying
            continue
        }

        if {$kind eq "f"} {
            # plate on the top line, capm contact up to the bot pad under the channel strip
            mark $row top $stub_x
            via1 $stub_x $line_y(top) lying
            via2 $stub_x $line_y(top)
            rect metal4 [expr {$bot_pad_x - $contact_half}] $contact_y1 [expr {$bot_pad_x + $contact_half}] $channel_y
            via4 $bot_pad_x $channel_y
            continue
        }

        # switched unit: the bot group straight up into the channel, the top group down to the lines
        if {$kind ni $row_bits($row)} {lappend row_bits($row) $kind}
        mark $row top $top_group_x
        foreach x [list $bot_group_x $top_group_x] {
            lappend vcm_drops($row) [expr {[column_x $column] + $sign * ($x + $hold_dx + $stripe_dx(hold))}]
        }
        lappend gate_drops($row) {*}[group $bot_group_x bot ubot $channel_y $channel_y $kind]
        lappend gate_drops($row) {*}[group $top_group_x top utop $line_y(top) $plate_via_y $kind]

        # bot through metal3 and metal4 to the channel strip
        via2 $bot_pad_x $channel_y
        via3 $bot_pad_x $channel_y
        via4 $bot_pad_x $channel_y

        # u_bot across to the stack under its capm tab
        set inner_x [expr {$bot_group_x + 2 * $stripe_dx(pass_p)}]
        rect metal2 [expr {$inner_x - 0.13}] [expr {$channel_y - 0.13}] $plate_pad_x [expr {$channel_y + 0.13}]
        via2 $plate_pad_x $channel_y
        via3 $plate_pad_x $channel_y
        rect metal4 [expr {$plate_pad_x - 0.3}] $contact_y1 [expr {$plate_pad_x + 0.3}] [expr {$channel_y + 0.3}]

        # u_top onto the plate
        via2 $stub_x $plate_via_y
    }
}

# spines, nearest the array first: every net on the left, vcm and the bit nets again on the right
set bit_nets {}
for {set bit 5} {$bit >= 0} {incr bit -1} {lappend bit_nets b$bit b${bit}_n}
set spine_nets [list top vcm vdd vss {*}$bit_nets]
set index 0
foreach net $spine_nets {
    set spine(left,$net) [expr {$array_x1 - 1.5 - $index * $spine_pitch - ($index > 0 ? $top_spine_gap : 0)}]
    incr index
}
set right_nets [list vcm {*}$bit_nets]
set index 0
foreach net $right_nets {
    set spine(right,$net) [expr {$array_x2 + $right_spines_dx + $index * $spine_pitch}]
    incr index
}
foreach key [array names spine] {
    set spine_low($key) 1e9
    set spine_high($key) -1e9
}

# a metal1 line at height y (um) from the net's spine on one side to x
proc line {net y width {side left} {end ""}} {
    global spine spine_low spine_high array_x2
    set x $spine($side,$net)
    if {$end eq ""} {set end $array_x2}
    set pad [expr {$side eq "left" ? -0.3 : 0.3}]
    rect metal1 [expr {$x + $pad}] [expr {$y - $width / 2}] $end [expr {$y + $width / 2}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    via1 $x $y lying
    set spine_low($side,$net) [expr {min($spine_low($side,$net), $y)}]
    set spine_high($side,$net) [expr {max($spine_high($side,$net), $y)}]
}

# a line fed from both spines, split at the longest stretch with no tap on it, so that it passes
# under as few fixed plates as it can
proc feed {net y width xs} {
    global array_x1 array_x2
    set xs [lsort -real $xs]
    set tap_count [llength $xs]
    set best_length 1e9
    for {set split 0} {$split <= $tap_count} {incr split} {
        set length 0
        if {$split > 0} {set length [expr {[lindex $xs [expr {$split - 1}]] - $array_x1}]}
        if {$split < $tap_count} {set length [expr {$length + $array_x2 - [lindex $xs $split]}]}
        if {$length < $best_length} {
            set best_length $length
            set best_split $split
        }
    }
    if {$best_split > 0} {
        line $net $y $width left [expr {[lindex $xs [expr {$best_split - 1}]] + 0.2}]
    }
    if {$best_split < $tap_count} {
        line $net $y $width right [expr {[lindex $xs $best_split] - 0.2}]
    }
}

# a tap strip across the array at height y (um)
proc tap {y diffusion contact} {
    global array_x1 array_x2
    rect $diffusion $array_x1 [expr {$y - 0.285}] $array_x2 [expr {$y + 0.285}]
    rect $contact [expr {$array_x1 + 0.2}] [expr {$y - 0.085}] [expr {$array_x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$array_x1 + 0.12}] [expr {$y - 0.085}] [expr {$array_x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$array_x1 + 0.2}] [expr {$y - 0.085}] [expr {$array_x2 - 0.2}] [expr {$y + 0.085}]
}

# rows: substrate rail; where there are switches, the n-well with its vdd rail along the channel,
# the top line to its last tap, and the vcm and bit lines in bit order, each gate dropped to its own
set frame {0 0 1 1}
for {set row -1} {$row <= $rows} {incr row} {
    set sign [row_sign $row]
    set y0 [row_y $row]
    tap [expr {$y0 + $sign * $rail_y}] psubdiff psubdiffcont
    line vss [expr {$y0 + $sign * $rail_y}] 0.4
    if {$row < 0 || $row >= $rows} continue

    set y [expr {$y0 + $sign * $channel_y}]
    rect nwell [expr {$array_x1 - 0.3}] [expr {$y0 + $sign * $well_y}] [expr {$array_x2 + 0.3}] [expr {$y + $sign * 0.5}]
    tap $y nsubdiff nsubdiffcont
    line vdd $y 0.4
    line top [expr {$y0 + $sign * $line_y(top)}] $top_line_width left [expr {$reach($row,top) + 0.2}]
    feed vcm [expr {$y0 + $sign * $line_y(vcm)}] $bit_line_width $vcm_drops($row)

    set index 0
    foreach bit [lsort $row_bits($row)] {
        foreach net [list b$bit b${bit}_n] {
            set local_y [expr {$bit_line_y - $index * $bit_line_pitch}]
            if {$local_y - $bit_line_width / 2 < $line_y(vcm) + 0.45} {error "row $row holds too many bit lines"}
            set bit_y($net) [expr {$y0 + $sign * $local_y}]
            set xs {}
            foreach drop $gate_drops($row) {
                if {[lindex $drop 0] eq $net} {lappend xs [lindex $drop 1]}
            }
            feed $net $bit_y($net) $bit_line_width $xs
            incr index
        }
    }
    foreach drop $gate_drops($row) {
        lassign $drop net x y
        rect metal2 [expr {$x - 0.07}] [expr {min($y, $bit_y($net))}] [expr {$x + 0.07}] [expr {max($y, $bit_y($net))}]
        via1 $x $bit_y($net) lying
    }
}

# bot: one metal5 strip along each channel, joined by a metal5 spine in the gap before the
# right dummy column
set frame {0 0 1 1}
set bot_x [expr {[column_x $columns] - $column_pitch / 2}]
set bot_low 1e9
set bot_high -1e9
for {set row 0} {$row < $rows} {incr row 2} {
    set y [expr {[row_y $row] + $channel_y}]
    rect metal5 [expr {[column_x 0] + $bot_pad_x - 0.8}] [expr {$y - 0.8}] [expr {$bot_x + 0.8}] [expr {$y + 0.8}]
    set bot_low [expr {min($bot_low, $y)}]
    set bot_high [expr {max($bot_high, $y)}]
}
rect metal5 [expr {$bot_x - 0.8}] [expr {$bot_low - 0.8}] [expr {$bot_x + 0.8}] [expr {$bot_high + 0.8}]

# bus under the bottom dummy row, joining each net's two spines
set frame {0 0 1 1}
set index 0
foreach net $right_nets {
    set y [expr {[row_y -1] + 3.8 - $index * $bus_pitch}]
    incr index
    if {$spine_high(right,$net) < $spine_low(right,$net)} continue
    line $net $y $bit_line_width left [expr {$spine(right,$net) + 0.3}]
    via1 $spine(right,$net) $y lying
    set spine_low(right,$net) [expr {min($spine_low(right,$net), $y)}]
}

# bit inverters under their spines, below the bus, pfets above nfets: b to both gates, drains up
# the b_n spine
set inverter_y [expr {[row_y -1] + 3.8 - [llength $right_nets] * $bus_pitch - 4.0}]
set p_y [expr {$inverter_y + 2.0}]
foreach bit {0 1 2 3 4 5} {
    set x [expr {$spine(left,b${bit}_n) - $stripe_dx(inverter_n)}]
    place $unit_cell(inverter_n) $x $inverter_y
    place $unit_cell(inverter_p) $x $p_y
    set drain_x [expr {$x + $stripe_dx(inverter_n)}]
    set source_x [expr {$x - $stripe_dx(inverter_n)}]

    # gates joined, and out to the b spine
    set gate_low [expr {$inverter_y + $gate_y(inverter_n)}]
    set gate_high [expr {$p_y + $gate_y(inverter_p)}]
    set jog_y [expr {($gate_low + $gate_high) / 2}]
    rect metal1 [expr {$x - 0.145}] [expr {$gate_low - 0.05}] [expr {$x + 0.145}] [expr {$gate_high + 0.05}]
    rect metal1 [expr {$spine(left,b$bit) - 0.13}] [expr {$jog_y - 0.15}] [expr {$x + 0.145}] [expr {$jog_y + 0.15}]
    via1 $spine(left,b$bit) $jog_y lying
    set spine_low(left,b$bit) [expr {min($spine_low(left,b$bit), $jog_y)}]

    # drains on the b_n spine
    foreach kind {inverter_n inverter_p} y [list $inverter_y $p_y] {
        via1 $drain_x [expr {$y + $stripe_y($kind)}]
        set spine_low(left,b${bit}_n) [expr {min($spine_low(left,b${bit}_n), $y + $stripe_y($kind))}]
    }

    # sources to the rails
    rect metal1 [expr {$source_x - 0.115}] [expr {$inverter_y - 1.2}] [expr {$source_x + 0.115}] [expr {$inverter_y + $stripe_y(inverter_n)}]
    rect metal1 [expr {$source_x - 0.115}] [expr {$p_y + $stripe_y(inverter_p)}] [expr {$source_x + 0.115}] [expr {$p_y + 1.5}]
}

# inverter rails and the n-well over the pfets
set inverters_x1 [expr {$spine(left,b0_n) - 1.5}]
set inverters_x2 [expr {$spine(left,b5_n) + 1.0}]
foreach {net y tap contact} [list vss [expr {$inverter_y - 1.2}] psubdiff psubdiffcont vdd [expr {$p_y + 1.5}] nsubdiff nsubdiffcont] {
    rect $tap $inverters_x1 [expr {$y - 0.285}] $inverters_x2 [expr {$y + 0.285}]
    rect $contact [expr {$inverters_x1 + 0.2}] [expr {$y - 0.085}] [expr {$inverters_x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$inverters_x1 + 0.12}] [expr {$y - 0.085}] [expr {$inverters_x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$inverters_x1 + 0.2}] [expr {$y - 0.085}] [expr {$inverters_x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $inverters_x1 [expr {$y - 0.2}] [expr {$spine(left,$net) + 0.3}] [expr {$y + 0.2}]
    via1 $spine(left,$net) $y lying
    set spine_low(left,$net) [expr {min($spine_low(left,$net), $y)}]
}
rect nwell [expr {$inverters_x1 - 0.3}] [expr {$p_y - 0.9}] [expr {$inverters_x2 + 0.3}] [expr {$p_y + 2.1}]

# spines
foreach key [array names spine] {
    if {$spine_high($key) < $spine_low($key)} continue
    set x $spine($key)
    rect metal2 [expr {$x - $spine_width / 2}] [expr {$spine_low($key) - 0.3}] \
        [expr {$x + $spine_width / 2}] [expr {$spine_high($key) + 0.3}]
}

# port labels on the spines
set index 1
foreach net $ports {
    if {$net eq "bot"} {
        set x $bot_x
        set y [expr {($bot_low + $bot_high) / 2}]
        set layer metal5
    } else {
        set x $spine(left,$net)
        set y [expr {($spine_low(left,$net) + $spine_high(left,$net)) / 2}]
        set layer metal2
    }
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c $layer
    port make $index
    incr index
}

# outputs
cellname delete trim_bank_scratch
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write trim_bank.gds
quit -noprompt
