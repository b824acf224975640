# bgr_core drawn from the kit's device generators (run from build/layout)

# device counts and sizes, as in xschem/src/bgr_core.tcl
set source_units 8
set bias_units 2
set source_w 5
set source_l 18
set cascode_w 8
set cascode_l 1
set mirror_w 2
set mirror_l 4
set diode_w 1
set diode_l 16
set q2_units 8
set res_l 80
set r1_stages 2
set r2a_stages 7
set r2b_stages 13
set r3_stages 13
set cap_units 4
set cap_side 22

# resistor rows, and the source array (lowest row first) with M1 to M3 as A to C, M4 as D, dummies as X
set res_rows 2
set source_pattern {
    {X X X X X X X X X X X}
    {X C B A C B A C B A X}
    {X D A B C X C B A D X}
    {X A B C A B C A B C X}
    {X X X X X X X X X X X}
}

units microns
snap internal
load bgr_core
catch {cellname delete (UNNAMED)}

# drawing helpers, in um on the 5 nm grid
namespace eval lay {}

proc lay::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box [lay::grid [expr {min($x1, $x2)}]] [lay::grid [expr {min($y1, $y2)}]] \
        [lay::grid [expr {max($x1, $x2)}]] [lay::grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc lay::square {layer x y size} {
    set half [expr {$size / 2.0}]
    lay::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lay::hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    lay::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc lay::vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    lay::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc lay::via1 {x y} {
    lay::square metal1 $x $y 0.4
    lay::square metal2 $x $y 0.4
    lay::square via1 $x $y 0.26
}

proc lay::via2 {x y} {
    lay::square metal2 $x $y 0.4
    lay::square metal3 $x $y 0.4
    lay::square via2 $x $y 0.28
}

proc lay::via3 {x y} {
    lay::square metal3 $x $y 0.5
    lay::square metal4 $x $y 0.5
    lay::square via3 $x $y 0.32
}

# Magic checks li.6 on the top cell's own li, so every contact onto a generator's
# li ring gets its own li patch.
proc lay::licon {x y} {
    lay::rect locali [expr {$x - 0.125}] [expr {$y - 0.225}] [expr {$x + 0.125}] [expr {$y + 0.225}]
    lay::rect metal1 [expr {$x - 0.15}] [expr {$y - 0.225}] [expr {$x + 0.15}] [expr {$y + 0.225}]
    lay::square viali $x $y 0.17
}

proc lay::pin {name layer x y} {
    box [lay::grid $x] [lay::grid $y] [lay::grid $x] [lay::grid $y]
    label $name c $layer
    port make
}

# gencell at the box's lower left, then centred on x y; the generators are symmetric
proc lay::place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [lay::grid [expr {$x - ($x2 - $x1) / 2.0}]] [lay::grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc lay::place_corner {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [lay::grid $x] [lay::grid $y]
    select clear
}

proc lay::spread {total parts} {
    set counts {}
    for {set part 0} {$part < $parts} {incr part} {
        lappend counts [expr {($total * ($part + 1)) / $parts - ($total * $part) / $parts}]
    }
    return $counts
}

# ---------------------------------------------------------------------------
# resistor array
# ---------------------------------------------------------------------------

# chain nodes: a side's divider runs from its branch node through the tap to VSS
proc divider_nodes {side start tap} {
    global r2a_stages r2b_stages
    set nodes [list $start]
    for {set stage 1} {$stage < $r2a_stages} {incr stage} { lappend nodes ${side}a$stage }
    lappend nodes $tap
    for {set stage 1} {$stage < $r2b_stages} {incr stage} { lappend nodes ${side}b$stage }
    lappend nodes VSS
    return $nodes
}

proc series_nodes {name start end count} {
    set nodes [list $start]
    for {set unit 1} {$unit < $count} {incr unit} { lappend nodes ${name}_$unit }
    lappend nodes $end
    return $nodes
}

set x_nodes [divider_nodes x x TX]
set y_nodes [divider_nodes y y TY]
set r1_nodes [series_nodes r1 y e2 $r1_stages]
set r3_nodes [series_nodes r3 VREF VSS $r3_stages]
set stages [expr {$r2a_stages + $r2b_stages}]

# top and bottom nets of one unit. Stages turn at alternate ends, and odd rows start at
# the other end, so the x and y chains change rows across the gap between the rows.
proc unit_pins {nodes index row} {
    set in [lindex $nodes $index]
    set out [lindex $nodes [expr {$index + 1}]]
    if {($index + $row) % 2 == 0} { return [list $in $out] }
    return [list $out $in]
}

# R1 and R3 in the middle of every row, one R1 stage with a unit at each end of the group
# and an equal share of R3 between them. R3 has an odd number of stages, so its middle
# stage puts one unit in each row, both on the same column.
if {$r1_stages != $res_rows} { error "one R1 stage for each resistor row" }
if {2 * $r3_stages % $res_rows != 0} { error "R3 units do not share evenly among the rows" }
set r3_order {}
for {set stage 0} {$stage < $r3_stages} {incr stage} { lappend r3_order $stage $stage }
set r3_per_row [expr {2 * $r3_stages / $res_rows}]
set row_singles {}
for {set row 0} {$row < $res_rows} {incr row} {
    set r3_list {}
    foreach stage [lrange $r3_order [expr {$row * $r3_per_row}] [expr {($row + 1) * $r3_per_row - 1}]] {
        lappend r3_list [unit_pins $r3_nodes $stage $row]
    }
    if {$row % 2 == 1} { set r3_list [lreverse $r3_list] }
    set r1_pins [unit_pins $r1_nodes $row $row]
    lappend row_singles [concat [list $r1_pins] $r3_list [list $r1_pins]]
}

# rows: dummy, stages as x y y x quads, R1 and R3 in the middle, stages, dummy
set quad_counts [lay::spread $stages $res_rows]
set stage_next 0
set row_units {}
for {set row 0} {$row < $res_rows} {incr row} {
    set quads {}
    for {set quad 0} {$quad < [lindex $quad_counts $row]} {incr quad} {
        set x_pins [unit_pins $x_nodes $stage_next $row]
        set y_pins [unit_pins $y_nodes $stage_next $row]
        lappend quads [list $x_pins $y_pins $y_pins $x_pins]
        incr stage_next
    }
    if {$row % 2 == 1} { set quads [lreverse $quads] }
    set half [expr {[llength $quads] / 2}]
    set units [list {ring ring}]
    foreach quad [lrange $quads 0 [expr {$half - 1}]] { set units [concat $units $quad] }
    set units [concat $units [lindex $row_singles $row]]
    foreach quad [lrange $quads $half end] { set units [concat $units $quad] }
    lappend units {ring ring}
    lappend row_units $units
}
foreach units $row_units {
    if {[llength $units] != [llength [lindex $row_units 0]]} { error "resistor rows differ in length" }
}

set res_pitch 6.21
set res_columns [llength [lindex $row_units 0]]
set res_half_width [expr {$res_columns * $res_pitch / 2.0}]
set ring_offset [expr {$res_half_width + 0.325}]
set res_cx [expr {$ring_offset + 1.0}]
set ring_left [expr {$res_cx - $ring_offset}]
set ring_right [expr {$res_cx + $ring_offset}]
set pad_y [expr {$res_l / 2.0 + 1.0}]
set track_first [expr {$pad_y + 2.4}]
set track_pitch 0.8

proc unit_x {column} {
    global res_cx res_pitch res_columns
    return [expr {$res_cx + ($column - ($res_columns - 1) / 2.0) * $res_pitch}]
}

# channel contents: pins of each net above (T) and below (B) every row
set externals {x y TX TY VREF e2}
array set channel_pins {}
array set net_channels {}
for {set row 0} {$row < $res_rows} {incr row} {
    set column 0
    foreach pins [lindex $row_units $row] {
        if {$pins ne {ring ring}} {
            foreach side {T B} net $pins {
                lappend channel_pins($row,$side,$net) [unit_x $column]
                set net_channels($net,$row,$side) 1
            }
        }
        incr column
    }
}

# nets that leave their channel get a vertical metal3 spine beside the array
set spine_nets {}
foreach net $externals { lappend spine_nets $net }
array set channel_count {}
foreach key [array names net_channels] {
    set net [lindex [split $key ,] 0]
    incr channel_count($net)
}
foreach net [lsort -dictionary [array names channel_count]] {
    if {$net ne "VSS" && $channel_count($net) > 1 && [lsearch $spine_nets $net] < 0} {
        lappend spine_nets $net
    }
}

# x, y and VREF spines line up with the cascode drains above them
set spine_right_first [expr {$ring_right + 2.0}]
set cascode_pitch 2.96
array set spine_x {}
array set spine_side {}
set right_next [expr {$spine_right_first + 3 * $cascode_pitch}]
set left_next [expr {$ring_left - 1.5}]
foreach net $spine_nets {
    set index [lsearch {x y VREF} $net]
    if {$index >= 0} {
        set spine_x($net) [expr {$spine_right_first + $index * $cascode_pitch}]
        set spine_side($net) right
        continue
    }
    set sum 0.0
    set count 0
    foreach key [array names channel_pins *,$net] {
        foreach position $channel_pins($key) { set sum [expr {$sum + $position}]; incr count }
    }
    if {[lsearch $externals $net] < 0 && $sum / $count < $res_cx} {
        set spine_x($net) $left_next
        set spine_side($net) left
        set left_next [expr {$left_next - 1.2}]
    } else {
        set spine_x($net) $right_next
        set spine_side($net) right
        set right_next [expr {$right_next + 1.2}]
    }
}

# tracks by left edge, each net's span running out to its spine or to the VSS strip
array set track_of {}
set most_tracks 0
for {set row 0} {$row < $res_rows} {incr row} {
    foreach side {T B} {
        set spans {}
        foreach key [array names channel_pins $row,$side,*] {
            set net [lindex [split $key ,] 2]
            set positions $channel_pins($key)
            set low [tcl::mathfunc::min {*}$positions]
            set high [tcl::mathfunc::max {*}$positions]
            if {$net eq "VSS"} {
                set low $ring_left
            } elseif {[info exists spine_x($net)]} {
                set low [expr {min($low, $spine_x($net))}]
                set high [expr {max($high, $spine_x($net))}]
            }
            lappend spans [list $low $high $net]
        }
        set ends {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high net
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $low - 1.5} { incr track }
            if {$track == [llength $ends]} { lappend ends $high } else { lset ends $track $high }
            set track_of($row,$side,$net) [list $track $low $high]
        }
        set most_tracks [expr {max($most_tracks, [llength $ends])}]
    }
}

set channel_depth [expr {$track_first + ($most_tracks - 1) * $track_pitch + 0.2}]
set row_pitch [expr {2 * $channel_depth + 0.6}]
set rail_y 1.0
set res_bottom [expr {$rail_y + 1.2}]
proc row_y {row} {
    global res_bottom channel_depth row_pitch
    return [expr {$res_bottom + $channel_depth + $row * $row_pitch}]
}
set res_top [expr {[row_y [expr {$res_rows - 1}]] + $channel_depth}]

proc track_y {row side track} {
    global track_first track_pitch
    set offset [expr {$track_first + $track * $track_pitch}]
    if {$side eq "T"} { return [expr {[row_y $row] + $offset}] }
    return [expr {[row_y $row] - $offset}]
}

# rows of units in one guard ring each, with metal1 on the ring's sides
array set spine_low {}
array set spine_high {}
proc spine_reach {net y} {
    global spine_low spine_high
    if {![info exists spine_low($net)] || $y < $spine_low($net)} { set spine_low($net) $y }
    if {![info exists spine_high($net)] || $y > $spine_high($net)} { set spine_high($net) $y }
}

for {set row 0} {$row < $res_rows} {incr row} {
    set row_center [row_y $row]
    lay::place RROW$row sky130_fd_pr__res_xhigh_po_5p73 $res_cx $row_center \
        w 5.73 l $res_l nx $res_columns viagl 100 viagr 100

    # dummies shorted onto the ring at both ends
    foreach column [list 0 [expr {$res_columns - 1}]] ring [list $ring_left $ring_right] {
        set x [unit_x $column]
        foreach sign {1 -1} {
            lay::rect metal1 $ring [expr {$row_center + $sign * ($pad_y - 0.7)}] \
                $x [expr {$row_center + $sign * ($pad_y + 0.7)}]
        }
    }

    foreach key [array names track_of $row,*] {
        lassign [split $key ,] - side net
        lassign $track_of($key) track low high
        set y [track_y $row $side $track]
        set pad [expr {$row_center + ($side eq "T" ? $pad_y : -$pad_y)}]
        lay::hwire metal2 $y $low $high
        foreach x $channel_pins($key) {
            lay::vwire metal1 $x $pad $y
            lay::via1 $x $y
        }
        if {$net eq "VSS"} {
            lay::via1 $ring_left $y
        } elseif {[info exists spine_x($net)]} {
            lay::via2 $spine_x($net) $y
            spine_reach $net $y
        }
    }
}

# VSS: metal1 strips on both ring sides and a rail below
set strip_bottom [expr {$rail_y - 0.5}]
lay::vwire metal1 $ring_left $strip_bottom $res_top 0.5
lay::vwire metal1 $ring_right $strip_bottom $res_top 0.5

# ---------------------------------------------------------------------------
# pnp 3x3, Q1 in the centre
# ---------------------------------------------------------------------------

set pnp_pitch 6.44
set pnp_x0 [expr {$right_next + 1.5}]
set pnp_center_y [row_y [expr {$res_rows - 1}]]
set pnp_y0 [expr {$pnp_center_y - 3.35 - $pnp_pitch}]
set q2_index 1
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        if {$row == 1 && $column == 1} {
            set name Q1
        } else {
            set name Q2_$q2_index
            incr q2_index
        }
        set x0 [expr {$pnp_x0 + $column * $pnp_pitch}]
        set y0 [expr {$pnp_y0 + $row * $pnp_pitch}]
        lay::place_corner $name sky130_fd_pr__pnp_05v5_W3p40L3p40 $x0 $y0 nx 1 ny 1

        # base ring onto the collector ring, both VSS
        set y [expr {$y0 + 3.35}]
        lay::licon [expr {$x0 + 0.38}] $y
        lay::licon [expr {$x0 + 1.125}] $y
        lay::rect metal1 [expr {$x0 + 0.23}] [expr {$y - 0.25}] [expr {$x0 + 1.275}] [expr {$y + 0.25}]

        set emitter_x [expr {$x0 + 3.35}]
        set emitter_y [expr {$y0 + 3.35}]
        if {$name ne "Q1"} { lay::via1 $emitter_x $emitter_y }
    }
}

# e2: metal2 ring through the eight outer emitters
set pnp_xa [expr {$pnp_x0 + 3.35}]
set pnp_xb [expr {$pnp_xa + 2 * $pnp_pitch}]
set pnp_ya [expr {$pnp_y0 + 3.35}]
set pnp_yb [expr {$pnp_ya + 2 * $pnp_pitch}]
lay::hwire metal2 $pnp_ya $pnp_xa $pnp_xb 0.6
lay::hwire metal2 $pnp_yb $pnp_xa $pnp_xb 0.6
lay::vwire metal2 $pnp_xa $pnp_ya $pnp_yb 0.6
lay::vwire metal2 $pnp_xb $pnp_ya $pnp_yb 0.6
lay::hwire metal2 $pnp_center_y $spine_x(e2) $pnp_xa
lay::via2 $spine_x(e2) $pnp_center_y
spine_reach e2 $pnp_center_y

# Q1 emitter up to metal4 and over to the x spine
set q1_x [expr {$pnp_xa + $pnp_pitch}]
lay::via1 $q1_x $pnp_center_y
lay::via2 $q1_x $pnp_center_y
lay::via3 $q1_x $pnp_center_y
lay::hwire metal4 $pnp_center_y $spine_x(x) $q1_x 0.6
lay::via3 $spine_x(x) $pnp_center_y
spine_reach x $pnp_center_y

# collector ring of the right column to VSS
set pnp_right_ring [expr {$pnp_x0 + 2 * $pnp_pitch + 6.32}]
foreach row {0 1 2} {
    lay::licon $pnp_right_ring [expr {$pnp_y0 + $row * $pnp_pitch + 3.35}]
}
lay::vwire metal1 $pnp_right_ring [expr {$pnp_y0 + 3.35}] [expr {$pnp_y0 + 2 * $pnp_pitch + 3.35}] 0.3
set pnp_right [expr {$pnp_x0 + 2 * $pnp_pitch + 6.7}]

# ---------------------------------------------------------------------------
# PMOS sources, common centroid
# ---------------------------------------------------------------------------

array set branch_net {A s1 B s2 C s3 D pcn}
array set bus_offset {VDD -1.8 s1 -0.9 s2 0.0 s3 0.9 pcn 1.8 G 2.82}
array set letter_count {}
array set letter_row_sum {}
array set letter_column_sum {}
set pattern_rows [llength $source_pattern]
set pattern_columns [llength [lindex $source_pattern 0]]
for {set row 0} {$row < $pattern_rows} {incr row} {
    for {set column 0} {$column < $pattern_columns} {incr column} {
        set letter [lindex $source_pattern $row $column]
        incr letter_count($letter)
        incr letter_row_sum($letter) [expr {2 * $row - ($pattern_rows - 1)}]
        incr letter_column_sum($letter) [expr {2 * $column - ($pattern_columns - 1)}]
    }
}
foreach letter {A B C D} units [list $source_units $source_units $source_units $bias_units] {
    if {$letter_count($letter) != $units} { error "source pattern has $letter_count($letter) units of $letter" }
    if {$letter_row_sum($letter) != 0 || $letter_column_sum($letter) != 0} {
        error "source pattern has $letter off the centre"
    }
}
if {$q2_units != 8} { error "the 3x3 pnp array holds exactly 8 Q2 units" }
if {$cap_side > 30} { error "the MIM generator clamps a side at 30 um" }

set source_pitch_x 19.43
set source_pitch_y 7.19
set source_columns [llength [lindex $source_pattern 0]]
set source_x0 [expr {$ring_left - 0.2 + $source_pitch_x / 2.0}]
set source_y0 [expr {$res_top + 3.0 + $source_pitch_y / 2.0}]
set source_right [expr {$source_x0 + ($source_columns - 0.5) * $source_pitch_x}]
set source_top [expr {$source_y0 + ([llength $source_pattern] - 0.5) * $source_pitch_y}]
set vdd_column [expr {$ring_left - 1.5}]
set collector_x(G) [expr {$source_right + 1.2}]
set collector_x(s1) [expr {$source_right + 2.4}]
set collector_x(s2) [expr {$source_right + 3.6}]
set collector_x(s3) [expr {$source_right + 4.8}]

array set bus_reach {}
set unit_index 0
set pattern_row_index 0
foreach pattern_row $source_pattern {
    set y [expr {$source_y0 + $pattern_row_index * $source_pitch_y}]
    set column 0
    foreach letter $pattern_row {
        set x [expr {$source_x0 + $column * $source_pitch_x}]
        incr unit_index
        lay::place MP$unit_index sky130_fd_pr__pfet_01v8_lvt $x $y \
            w $source_w l $source_l nf 1 m 1 viagl 100 viagr 100
        if {$letter eq "X"} {
            # dummy: gate, source and drain onto the VDD ring
            lay::rect metal1 [expr {$x - 9.83}] [expr {$y - 2.935}] [expr {$x - 8.9}] [expr {$y + 2.5}]
            lay::rect metal1 [expr {$x + 8.9}] [expr {$y - 2.935}] [expr {$x + 9.83}] [expr {$y + 2.5}]
            lay::via1 [expr {$x - 9.43}] [expr {$y + $bus_offset(VDD)}]
            lappend bus_reach($pattern_row_index,VDD) [expr {$x - 9.43}]
        } else {
            set drain $branch_net($letter)
            lay::rect metal1 [expr {$x - 9.83}] [expr {$y - 2.3}] [expr {$x - 9.03}] [expr {$y - 1.3}]
            lay::via1 [expr {$x - 9.43}] [expr {$y + $bus_offset(VDD)}]
            lay::rect metal1 [expr {$x + 8.985}] [expr {$y + $bus_offset($drain) - 0.25}] \
                [expr {$x + 9.305}] [expr {$y + $bus_offset($drain) + 0.25}]
            lay::via1 [expr {$x + 9.145}] [expr {$y + $bus_offset($drain)}]
            lay::via1 $x [expr {$y + $bus_offset(G)}]
            lappend bus_reach($pattern_row_index,VDD) [expr {$x - 9.43}]
            lappend bus_reach($pattern_row_index,G) $x
            lappend bus_reach($pattern_row_index,$drain) [expr {$x + 9.145}]
        }
        incr column
    }
    incr pattern_row_index
}

# cascodes above the x, y and VREF spines, half a row below M4's row
set bias_row [lsearch -glob $source_pattern {*D*}]
set cascode_y [expr {$source_y0 + ($bias_row - 0.5) * $source_pitch_y}]
array set cascode_source_y {}
foreach net {x y VREF} source {s1 s2 s3} index {0 1 2} {
    set x [expr {$spine_x($net) - 0.645}]
    lay::place MC$index sky130_fd_pr__pfet_01v8_lvt $x $cascode_y \
        w $cascode_w l $cascode_l nf 1 m 1 viagt 100
    set drain_y [expr {$cascode_y - 3.5}]
    lay::via1 $spine_x($net) $drain_y
    lay::via2 $spine_x($net) $drain_y
    spine_reach $net $drain_y
    lay::via1 $x [expr {$cascode_y + 4.32}]
    set cascode_x($index) $x
}
set cascode_right [expr {$cascode_x(2) + 1.215}]

# source buses: VDD to the left column, drains and gates to the right
array set collector_reach {}
foreach key [array names bus_reach] {
    lassign [split $key ,] pattern_row_index net
    set y [expr {$source_y0 + $pattern_row_index * $source_pitch_y + $bus_offset($net)}]
    set positions $bus_reach($key)
    set low [tcl::mathfunc::min {*}$positions]
    set high [tcl::mathfunc::max {*}$positions]
    if {$net eq "VDD"} {
        lay::hwire metal2 $y $vdd_column $high
        lay::via2 $vdd_column $y
        lappend collector_reach(VDD) $y
    } elseif {$net eq "pcn"} {
        set pcn_y $y
        set pcn_low $low
    } else {
        lay::hwire metal2 $y $low $collector_x($net)
        lay::via2 $collector_x($net) $y
        lappend collector_reach($net) $y
    }
}
foreach net {G s1 s2 s3} {
    lay::vwire metal3 $collector_x($net) [tcl::mathfunc::min {*}$collector_reach($net)] \
        [tcl::mathfunc::max {*}$collector_reach($net)]
}

# each source bus runs on to its cascode at a height inside the cascode's source stripe
foreach net {s1 s2 s3} index {0 1 2} {
    set source_x [expr {$cascode_x($index) - 0.645}]
    set best {}
    foreach y $collector_reach($net) {
        if {abs($y - $cascode_y) < 3.7 && ($best eq "" || $y > $best)} { set best $y }
    }
    if {$best eq ""} { error "no $net bus within reach of cascode $index" }
    lay::hwire metal2 $best $collector_x($net) $source_x
    lay::via1 $source_x $best
}

# ---------------------------------------------------------------------------
# cascode bias: MPC diode, MN1 diode and MN2 mirror
# ---------------------------------------------------------------------------

set pc_y [expr {$cascode_y + 4.32}]
set mpc_x [expr {$cascode_right + 2.0 + 8.98}]
set mpc_y [expr {$pc_y - 0.62}]
lay::place MPC sky130_fd_pr__pfet_01v8_lvt $mpc_x $mpc_y \
    w $diode_w l $diode_l nf 1 m 1 viagl 100 viagr 100
lay::rect metal1 [expr {$mpc_x + 7.9}] [expr {$mpc_y + 0.3}] [expr {$mpc_x + 8.3}] [expr {$mpc_y + 0.935}]
lay::rect metal1 [expr {$mpc_x - 8.83}] [expr {$mpc_y - 0.5}] [expr {$mpc_x - 8.03}] [expr {$mpc_y + 0.5}]
lay::via1 [expr {$mpc_x + 8.1}] $pc_y
set mpc_right [expr {$mpc_x + 8.98}]

# cascode rings join the MPC ring, which takes VDD from above
lay::rect metal1 [expr {$cascode_x(0) - 1.0}] [expr {$cascode_y + 4.68}] [expr {$mpc_x - 8.7}] [expr {$cascode_y + 4.98}]
set mpc_vdd_x [expr {$mpc_x - 8.715}]
set mpc_vdd_y [expr {$mpc_y - 0.9}]
lay::via1 $mpc_vdd_x $mpc_vdd_y
lay::via2 $mpc_vdd_x $mpc_vdd_y

set mn_y [expr {$pcn_y - 1.275}]
set vss_x [expr {max($pnp_right + 2.0, $mpc_right + 1.5 + 2.98 + 5.43 + 2.715)}]
set mn2_x [expr {$vss_x - 2.715}]
set mn1_x [expr {$mn2_x - 5.43}]
lay::place MN1 sky130_fd_pr__nfet_01v8 $mn1_x $mn_y w $mirror_w l $mirror_l nf 1 m 1 viagl 100 viagr 100
lay::place MN2 sky130_fd_pr__nfet_01v8 $mn2_x $mn_y w $mirror_w l $mirror_l nf 1 m 1 viagl 100 viagr 100
foreach x [list $mn1_x $mn2_x] {
    lay::rect metal1 [expr {$x - 2.83}] [expr {$mn_y - 0.5}] [expr {$x - 2.03}] [expr {$mn_y + 0.5}]
    lay::via1 $x $pcn_y
}
lay::rect metal1 [expr {$mn1_x + 1.9}] [expr {$mn_y + 0.6}] [expr {$mn1_x + 2.3}] [expr {$mn_y + 1.39}]
lay::rect metal1 [expr {$mn2_x + 1.985}] [expr {$pc_y - 0.25}] [expr {$mn2_x + 2.305}] [expr {$pc_y + 0.25}]
lay::via1 [expr {$mn2_x + 2.145}] $pc_y
lay::hwire metal2 $pc_y $cascode_x(0) [expr {$mn2_x + 2.145}]
lay::hwire metal2 $pcn_y $pcn_low $mn2_x

# ---------------------------------------------------------------------------
# compensation capacitors, VDD and G straps
# ---------------------------------------------------------------------------

set cap_pitch 23.86
set cap_y [expr {$source_top + 2.0 + 11.2}]
set cap_x0 [expr {$ring_left + 0.5 + $cap_pitch / 2.0}]
for {set unit 0} {$unit < $cap_units} {incr unit} {
    set x [expr {$cap_x0 + $unit * $cap_pitch}]
    lay::place_corner CC$unit sky130_fd_pr__cap_mim_m3_1 [expr {$x - 11.93}] [expr {$cap_y - 11.2}] \
        w $cap_side l $cap_side
    lay::vwire metal4 [expr {$x - 0.73}] [expr {$cap_y + 10.5}] [expr {$cap_y + 12.7}] 2.0
}
set cap_right [expr {$cap_x0 + ($cap_units - 0.5) * $cap_pitch}]
set g_strap_y [expr {$cap_y + 12.7}]
lay::hwire metal4 $g_strap_y [expr {$cap_x0 - 0.73}] $collector_x(G) 0.8
lay::vwire metal3 $collector_x(G) [tcl::mathfunc::max {*}$collector_reach(G)] $g_strap_y
lay::via3 $collector_x(G) $g_strap_y

# bottom plates onto the VDD column, VDD strap over the top to the bias corner
lay::hwire metal3 $cap_y $vdd_column [expr {$cap_x0 - 11.5}] 1.0
set vdd_strap_y [expr {$g_strap_y + 2.0}]
lay::vwire metal3 $vdd_column [tcl::mathfunc::min {*}$collector_reach(VDD)] $vdd_strap_y
lay::via3 $vdd_column $vdd_strap_y
lay::hwire metal4 $vdd_strap_y $vdd_column $mpc_vdd_x 0.8
lay::vwire metal3 $mpc_vdd_x $mpc_vdd_y $vdd_strap_y
lay::via3 $mpc_vdd_x $vdd_strap_y

# ---------------------------------------------------------------------------
# spines, VSS rail and ports
# ---------------------------------------------------------------------------

spine_reach TX $res_top
spine_reach TY $res_top
foreach net $spine_nets {
    lay::vwire metal3 $spine_x($net) $spine_low($net) $spine_high($net)
}

lay::hwire metal1 $rail_y $ring_left $vss_x 1.0
lay::via1 $vss_x $rail_y
lay::via2 $vss_x $rail_y
set vss_top [expr {$mn_y + 0.3}]
lay::vwire metal3 $vss_x $rail_y $vss_top
lay::via2 $vss_x $vss_top
lay::via1 $vss_x $vss_top
foreach row {0 1 2} {
    set y [expr {$pnp_y0 + $row * $pnp_pitch + 3.35}]
    lay::hwire metal1 $y $pnp_right_ring $vss_x 0.3
}
lay::via1 $vss_x $pnp_center_y
lay::via2 $vss_x $pnp_center_y

lay::pin VDD metal4 [expr {$vdd_column + 1.0}] $vdd_strap_y
lay::pin VSS metal1 [expr {$ring_left + 2.0}] $rail_y
lay::pin G metal4 [expr {$cap_right}] $g_strap_y
lay::pin PC metal2 [expr {$cascode_right + 0.5}] $pc_y
lay::pin TX metal3 $spine_x(TX) $spine_high(TX)
lay::pin TY metal3 $spine_x(TY) $spine_high(TY)
lay::pin VREF metal3 $spine_x(VREF) [expr {($spine_low(VREF) + $spine_high(VREF)) / 2.0}]

select top cell
puts "bgr_core [box values]"
writeall force
gds write bgr_core.gds
quit -noprompt
