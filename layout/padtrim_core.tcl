# ============================================================================
# padtrim_core.tcl    drawn core: MIM array, switch row, routes
# ============================================================================

# A run that stops early must leave no GDS behind
file delete -force padtrim_core.gds

set layout_dir [file dirname [file normalize [info script]]]
if {[file exists $layout_dir/switch_row.tcl]} {
    source $layout_dir/switch_row.tcl
}
if {[info procs switch_row] eq ""} {
    source $layout_dir/switch_row_stub.tcl
}

# ----------------------------------------------------------------------------
# Drawing helpers (um, snapped to the 5 nm grid)
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Vias are painted last, over metal that is already there.
set pending_vias {}

proc via {layer x y} {
    global pending_vias
    set half [dict get {via2 0.14 via3 0.16 via4 0.6} $layer]
    lappend pending_vias [list $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]]
}

proc paint_vias {} {
    global pending_vias
    foreach item $pending_vias {rect {*}$item}
    set pending_vias {}
}

proc put_label {name layer x y} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Site pitch. capm.11 keeps unrelated met3 1.34 um from a capm edge, and the
# generator's plate reaches 1.66 um past the capm on one side, so 10.5 um
# leaves 1.84 um between a plate and the next capm.
set pitch 10.5

# Upper group, columns left to right, rows bottom to top (D is a dummy)
set upper_columns {
    {10 10 10 10 10 10 10 10}
    { 8  8  8  8  7  7  6  D}
    { 9  9  9  9  9  9  9  9}
    {10 10 10 10 10 10 10 10}
    {10 10 10 10 10 10 10 10}
    { 9  9  9  9  9  9  9  9}
    { D  6  7  7  8  8  8  8}
    {10 10 10 10 10 10 10 10}
}

# Calibration group: bit 5, bit 0, termination (t) and bridge (B) at the centre
set cal_columns {
    {4 4 4 4 4 4}
    {3 3 3 3 4 4}
    {2 2 0 5 1 D}
    {D 1 t B 2 2}
    {4 4 3 3 3 3}
    {4 4 4 4 4 4}
}

# Trim plates, bottom to top, in the column right of the calibration ring
set trim_column {tc3 tc3 tc3 tc3 tc2 tc2 tc1 tc0}
set trim_size   {tc0 5.46 tc1 7.79 tc2 7.79 tc3 7.79}

# Each group must be its own half turn, bit by bit
proc check_centroid {columns singles} {
    set width  [llength $columns]
    set height [llength [lindex $columns 0]]
    for {set c 0} {$c < $width} {incr c} {
        for {set r 0} {$r < $height} {incr r} {
            set here [lindex $columns $c $r]
            if {$here in $singles} continue
            set there [lindex $columns [expr {$width - 1 - $c}] [expr {$height - 1 - $r}]]
            if {$here ne $there} {
                error "site $c,$r holds $here but its half turn holds $there"
            }
        }
    }
}
check_centroid $upper_columns {}
check_centroid $cal_columns {0 5 t B}

# Site map: site(i,j) = {kind top bottom}
#   upper group with its ring   i 0..9,   j 0..9
#   calibration group, ring     i 9..16,  j 0..7 (column 9 is shared)
#   trim column                 i 17,     j 0..7
for {set i 0} {$i <= 9} {incr i} {
    for {set j 0} {$j <= 9} {incr j} {set site($i,$j) {dummy VSS VSS}}
}
for {set i 9} {$i <= 16} {incr i} {
    for {set j 0} {$j <= 7} {incr j} {set site($i,$j) {dummy VSS VSS}}
}
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 8} {incr r} {
        set bit [lindex $upper_columns $c $r]
        if {$bit ne "D"} {set site([expr {$c + 1}],[expr {$r + 1}]) [list unit X b$bit]}
    }
}
for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        set code [lindex $cal_columns $c $r]
        set key [expr {$c + 10}],[expr {$r + 1}]
        switch -- $code {
            D       {}
            B       {set site($key) {bridge X Y}}
            t       {set site($key) {unit Y bt}}
            5       {set site($key) {unit X b5}}
            default {set site($key) [list unit Y b$code]}
        }
    }
}
for {set j 0} {$j < 8} {incr j} {
    set site(17,$j) [list trim [lindex $trim_column $j] VSS]
}

# The trim column sits 0.6 um further out, so that its mirrored cells do not
# overlap the ring's.
proc centre_x {i} {
    global pitch origin_x
    return [expr {$origin_x + ($i + 0.5) * $pitch + ($i == 17 ? 0.6 : 0.0)}]
}
proc centre_y {j} {global pitch origin_y; return [expr {$origin_y + ($j + 0.5) * $pitch}]}

# capm half size of a site's device
proc half_size {i j} {
    global site trim_size
    lassign $site($i,$j) kind top
    switch -- $kind {
        bridge  {return 3.895}
        trim    {return [expr {[dict get $trim_size $top] / 2.0}]}
        default {return 3.5}
    }
}

# Plate (met3) box of a site, relative to its centre. The generator's plate
# reaches 0.2 um past the capm, and 1.66 um on the side of its own via3 strip.
# Trim plates are mirrored, so that their strip faces the ring.
proc plate_box {i j} {
    global site
    set a [half_size $i $j]
    if {[lindex $site($i,$j) 0] eq "trim"} {
        return [list [expr {-$a - 1.66}] [expr {-$a - 0.2}] [expr {$a + 0.2}] [expr {$a + 0.2}]]
    }
    return [list [expr {-$a - 0.2}] [expr {-$a - 0.2}] [expr {$a + 1.66}] [expr {$a + 0.2}]]
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) padtrim_core
select top cell
edit

switch_row

# ----------------------------------------------------------------------------
# Channel between the row and the array
# ----------------------------------------------------------------------------

# Buses top to bottom. The upper bits lie above the VSS shield and the
# calibration group's nets below it, and the buses whose reach comes closest
# to the other group's switches sit next to the shield, so that no route of
# one group crosses or runs beside one of the other.
set bus_order {b10 b8 b7 b6 b9 X VSS Y tc0 tc1 tc2 tc3 bt b4 b3 b2 b1 b0 b5}
set bus_width {VSS 1.0}

set cursor [expr {$row_top + 1.2}]
foreach net [lreverse $bus_order] {
    set width [expr {[dict exists $bus_width $net] ? [dict get $bus_width $net] : 0.5}]
    set bus_y($net) [expr {$cursor + $width / 2.0}]
    set bus_half($net) [expr {$width / 2.0}]
    set cursor [expr {$cursor + $width + 0.5}]
}

# VSS strip under the ring's bottom row, then the array
set strip_bottom [expr {$cursor + 0.1}]
set origin_x 0.0
set origin_y [expr {$strip_bottom + 0.8 + 3.7 - $pitch / 2.0}]

# Pins of the row, by the net each one carries
set pin_net {
    x_reset X  y_reset Y  y_trim0 Y  y_trim1 Y  y_trim2 Y  y_trim3 Y
    rail_VSS VSS  rail_VSS_left VSS  rail_VSS_right VSS
}
foreach name {b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 bt tc0 tc1 tc2 tc3} {
    dict set pin_net $name $name
}

# Vertical met2 pieces in the channel and the array: {net x width bottom top}
set verticals {}
foreach {name net} $pin_net {
    lassign $row_pin($name) x y
    lappend verticals [list $net $x 0.5 $y [expr {$bus_y($net) + 0.2}]]
    lappend bus_reach($net) $x
}

proc clashes {x width bottom top {skip ""}} {
    global verticals
    foreach item $verticals {
        lassign $item net other_x other_width other_bottom other_top
        if {$net eq $skip} continue
        if {abs($x - $other_x) < ($width + $other_width) / 2.0 + 0.3
                && $bottom < $other_top + 0.3 && $other_bottom < $top + 0.3} {
            return 1
        }
    }
    return 0
}

# First free x near a wanted one, from a list of offsets
proc free_x {wanted offsets width bottom top {skip ""}} {
    foreach offset $offsets {
        set x [expr {$wanted + $offset}]
        if {![clashes $x $width $bottom $top $skip]} {return $x}
    }
    error "no free track near x = $wanted"
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

set count [dict create]
foreach key [lsort -dictionary [array names site]] {
    lassign [split $key ,] i j
    lassign $site($key) kind top bottom
    set a [half_size $i $j]
    set size [expr {2.0 * $a}]
    switch -- $kind {
        unit    {set stem u[string range $bottom 1 end]}
        bridge  {set stem cb}
        trim    {set stem ct[string range $top 2 end]}
        default {set stem dummy}
    }
    set index [expr {[dict exists $count $stem] ? [dict get $count $stem] : 0}]
    dict set count $stem [expr {$index + 1}]
    set name [format %s_%02d $stem $index]

    # The generator puts its cell's lower left at the box. Its capm sits
    # 0.73 um left of the cell's centre, so the capm is centred on the site.
    set mirror [expr {$kind eq "trim"}]
    set shift [expr {$mirror ? -0.73 : 0.73}]
    set cell_x [expr {[centre_x $i] + $shift}]
    set cell_y [centre_y $j]
    set half_x [expr {$a + 0.93}]
    set half_y [expr {$a + 0.2}]
    box [um [expr {$cell_x - $half_x}]]um [um [expr {$cell_y - $half_y}]]um \
        [um [expr {$cell_x - $half_x}]]um [um [expr {$cell_y - $half_y}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    if {$mirror} {
        select cell $name
        sideways
    }
}
select clear

# ----------------------------------------------------------------------------
# Grounded dummies and trim bottom plates
# ----------------------------------------------------------------------------

proc is_ground {i j} {
    global site
    if {![info exists site($i,$j)]} {return 0}
    return [expr {[lindex $site($i,$j) 2] eq "VSS"}]
}

# Neighbouring ground plates are joined on met3
foreach key [array names site] {
    lassign [split $key ,] i j
    if {![is_ground $i $j]} continue
    lassign [plate_box $i $j] x1 y1 x2 y2
    set x [centre_x $i]
    set y [centre_y $j]
    if {[is_ground [expr {$i + 1}] $j]} {
        lassign [plate_box [expr {$i + 1}] $j] u1 v1 u2 v2
        set next_x [centre_x [expr {$i + 1}]]
        rect metal3 [expr {$x + $x2 - 0.1}] [expr {$y + min($y1, $v1)}] \
            [expr {$next_x + $u1 + 0.1}] [expr {$y + max($y2, $v2)}]
    }
    if {[is_ground $i [expr {$j + 1}]]} {
        lassign [plate_box $i [expr {$j + 1}]] u1 v1 u2 v2
        set next_y [centre_y [expr {$j + 1}]]
        rect metal3 [expr {$x + max($x1, $u1)}] [expr {$y + $y2 - 0.1}] \
            [expr {$x + min($x2, $u2)}] [expr {$next_y + $v1 + 0.1}]
    }
}

# Where four ground plates meet, the corner between them is filled as well,
# which closes the notches left by plates of unequal size
foreach key [array names site] {
    lassign [split $key ,] i j
    set right [expr {$i + 1}]
    set up [expr {$j + 1}]
    if {!([is_ground $i $j] && [is_ground $right $j] && [is_ground $i $up] && [is_ground $right $up])} continue
    set x1 [expr {max([centre_x $i] + [lindex [plate_box $i $j] 2], [centre_x $i] + [lindex [plate_box $i $up] 2]) - 0.1}]
    set x2 [expr {min([centre_x $right] + [lindex [plate_box $right $j] 0], [centre_x $right] + [lindex [plate_box $right $up] 0]) + 0.1}]
    set y1 [expr {max([centre_y $j] + [lindex [plate_box $i $j] 3], [centre_y $j] + [lindex [plate_box $right $j] 3]) - 0.1}]
    set y2 [expr {min([centre_y $up] + [lindex [plate_box $i $up] 1], [centre_y $up] + [lindex [plate_box $right $up] 1]) + 0.1}]
    rect metal3 $x1 $y1 $x2 $y2
}

# A dummy's top plate is tied to its own via3 strip, which is its bottom plate
foreach key [array names site] {
    lassign [split $key ,] i j
    if {[lindex $site($key) 0] ne "dummy"} continue
    set x [centre_x $i]
    set y [centre_y $j]
    rect metal4 [expr {$x + 3.2}] [expr {$y - 0.5}] [expr {$x + 4.76}] [expr {$y + 0.5}]
}

# Strip under the bottom row, which the VSS verticals tap
set strip_top [expr {$strip_bottom + 0.9}]
set strip_left [expr {[centre_x 0] - 3.7}]
set strip_right [expr {[centre_x 17] + 4.095}]
rect metal3 $strip_left $strip_bottom $strip_right $strip_top

# VSS verticals from the strip down to the shield bus, at both ends and under
# the shared ring column
set strip_via_y [expr {($strip_bottom + $strip_top) / 2.0}]
foreach wanted [list [expr {$strip_left + 1.0}] [centre_x 9] [centre_x 16]] {
    set bottom [expr {$bus_y(VSS) - 0.2}]
    set top [expr {$strip_via_y + 0.2}]
    set x [free_x $wanted {0 0.6 -0.6 1.2 -1.2 1.8 -1.8 2.4 -2.4} 0.3 $bottom $top]
    lappend verticals [list VSS $x 0.3 $bottom $top]
    lappend bus_reach(VSS) $x
    via via2 $x $strip_via_y
}

# ----------------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------------

# Units of one bit that touch in a column share met3. The lowest unit of each
# run hangs a met3 tab into the gap below, which stops 1.34 um short of the
# capm underneath, and drops to a met2 track that runs under the column to
# the channel.
set track_offsets {0.0 0.6 -0.6 1.2 -1.2 1.8 -1.8 2.4 -2.4 3.0 -3.0 3.6 4.2 4.8}
set bottom_nets {}

foreach column [lsort -integer -unique [lmap key [array names site] {lindex [split $key ,] 0}]] {
    set i $column
    set x [centre_x $i]
    set j 0
    while {[info exists site($i,$j)]} {
        lassign $site($i,$j) kind top net
        if {$kind ne "unit"} {incr j; continue}

        # extent of the run
        set last $j
        while {[info exists site($i,[expr {$last + 1}])]
                && [lindex $site($i,[expr {$last + 1}]) 0] eq "unit"
                && [lindex $site($i,[expr {$last + 1}]) 2] eq $net} {
            incr last
            set lower_y [centre_y [expr {$last - 1}]]
            rect metal3 [expr {$x - 3.7}] [expr {$lower_y + 3.6}] \
                [expr {$x + 5.16}] [expr {[centre_y $last] - 3.6}]
        }

        # tab under the lowest unit
        set y [centre_y $j]
        set gap [expr {$pitch - 3.5 - [half_size $i [expr {$j - 1}]]}]
        set tab_bottom [expr {$y - 3.5 - ($gap - 1.34)}]
        set via_y [expr {$tab_bottom + 0.2}]
        set bottom [expr {$bus_y($net) - 0.2}]
        set track_x [free_x $x $track_offsets 0.3 $bottom [expr {$via_y + 0.2}]]
        rect metal3 [expr {$track_x - 0.2}] $tab_bottom [expr {$track_x + 0.2}] [expr {$y - 3.6}]
        via via2 $track_x $via_y
        lappend verticals [list $net $track_x 0.3 $bottom [expr {$via_y + 0.2}]]
        lappend bus_reach($net) $track_x
        if {$net ni $bottom_nets} {lappend bottom_nets $net}

        set j [expr {$last + 1}]
    }
}

foreach item $verticals {
    lassign $item net x width bottom top
    rect metal2 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    via via2 $x $bus_y($net)
}

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------

# Each group's top plates form a met4 mesh: a rung in every gap between its
# rows, and each unit's contact joined to the rungs above and below it.
# Rungs clear every other contact by 1.345 um and every via3 strip by 1 um.
# A rung skips the columns where a unit of the other top plate meets the gap.
proc top_mesh {net other columns rows} {
    global site pitch rung
    set last_row [lindex $rows end]
    foreach j [lrange $rows 0 end-1] {
        set y [expr {[centre_y $j] + $pitch / 2.0}]
        set run {}
        foreach i [concat $columns none] {
            set open [expr {$i ne "none"
                && [lindex $site($i,$j) 1] ne $other
                && [lindex $site($i,[expr {$j + 1}]) 1] ne $other}]
            if {$open} {
                lappend run $i
                set rung($i,$j) 1
            } elseif {[llength $run]} {
                rect metal4 [expr {[centre_x [lindex $run 0]] - 3.305}] [expr {$y - 0.6}] \
                    [expr {[centre_x [lindex $run end]] + 3.305}] [expr {$y + 0.6}]
                set run {}
            }
        }
    }
    foreach i $columns {
        foreach j $rows {
            lassign $site($i,$j) kind top
            if {$kind ne "unit" || $top ne $net} continue
            set x [centre_x $i]
            set y [centre_y $j]
            if {[info exists rung($i,$j)]} {
                rect metal4 [expr {$x - 3.305}] [expr {$y + 3.2}] [expr {$x + 3.305}] [expr {$y + 4.75}]
            }
            if {[info exists rung($i,[expr {$j - 1}])]} {
                rect metal4 [expr {$x - 3.305}] [expr {$y - 4.75}] [expr {$x + 3.305}] [expr {$y - 3.2}]
            }
        }
    }
}

top_mesh X Y {1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8}
top_mesh Y X {10 11 12 13 14 15} {1 2 3 4 5 6}

# Bridge: its bottom plate strip joins the Y contact on its right
foreach key [array names site] {
    if {[lindex $site($key) 0] ne "bridge"} continue
    lassign [split $key ,] i j
    set x [centre_x $i]
    set y [centre_y $j]
    rect metal4 [expr {$x + 5.0}] [expr {$y - 0.5}] [expr {[centre_x [expr {$i + 1}]] - 3.2}] [expr {$y + 0.5}]
}

# Magic allows no via4 over a MIM contact, so every via4 lands on met4 in a
# gap between rows.
proc gap_y {j} {global pitch; return [expr {[centre_y $j] + $pitch / 2.0}]}

# X on met5: along the gap under the top row of the upper group, then down
# onto bit 5 and the bridge from above, so that it crosses no route of the
# calibration group. Each drop lands on a pad over its unit, which also keeps
# it away from the termination unit under the bridge.
set x_row [gap_y 7]
for {set i 1} {$i <= 8} {incr i} {via via4 [centre_x $i] $x_row}
set x_right [centre_x 1]
foreach key [lsort [array names site]] {
    lassign [split $key ,] i j
    lassign $site($key) kind top
    if {$top ne "X" || $i < 10} continue
    set x [centre_x $i]
    set a [half_size $i $j]
    set y [gap_y $j]
    rect metal4 [expr {$x - 3.305}] [expr {[centre_y $j] + $a - 0.3}] [expr {$x + 3.305}] [expr {$y + 0.65}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.75}] [expr {$x + 0.8}] $x_row
    via via4 $x $y
    set x_right [expr {max($x_right, $x)}]
}
rect metal5 [expr {[centre_x 1] - 0.8}] [expr {$x_row - 0.8}] [expr {$x_right + 0.8}] [expr {$x_row + 0.8}]

# X and Y down to the channel on met5, from a rung of the first gap, each
# landing on met4 and then on its bus through a via3 beside the via4
proc drop_met5 {net i toward} {
    global bus_y bus_reach
    set x [centre_x $i]
    set y [gap_y 1]
    set landing $bus_y($net)
    rect metal5 [expr {$x - 0.8}] [expr {$landing - 0.75}] [expr {$x + 0.8}] [expr {$y + 0.75}]
    via via4 $x $y
    via via4 $x $landing
    set via_x [expr {$x + ($toward < $x ? -1.2 : 1.2)}]
    rect metal4 [expr {min($x - 0.65, $via_x - 0.25)}] [expr {$landing - 0.65}] \
        [expr {max($x + 0.65, $via_x + 0.25)}] [expr {$landing + 0.65}]
    via via3 $via_x $landing
    lappend bus_reach($net) $via_x $x
}

drop_met5 X 1 [lindex $row_pin(x_reset) 0]
drop_met5 Y 15 [lindex $row_pin(y_reset) 0]

# ----------------------------------------------------------------------------
# Trim plates
# ----------------------------------------------------------------------------

# Plates of one code share a met4 strap. Each code leaves on its own met4 line
# right of the column, further out the higher its plates, so no line crosses
# another code's stub.
set trim_x [centre_x 17]
set line_offset {tc3 4.45 tc2 5.35 tc1 6.25 tc0 7.15}
set previous ""
for {set j 0} {$j < 8} {incr j} {
    set net [lindex $trim_column $j]
    set y [centre_y $j]
    set contact [expr {[half_size 17 $j] - 0.195}]
    if {$net eq $previous} {
        rect metal4 [expr {$trim_x - 1.5}] [expr {[centre_y [expr {$j - 1}]] + 1.0}] \
            [expr {$trim_x + 1.5}] [expr {$y - 1.0}]
    } else {
        set line_x [expr {$trim_x + [dict get $line_offset $net]}]
        rect metal4 [expr {$trim_x + $contact - 0.1}] [expr {$y - 0.5}] \
            [expr {$line_x + 0.25}] [expr {$y + 0.5}]
        rect metal4 [expr {$line_x - 0.25}] [expr {$bus_y($net) - 0.3}] \
            [expr {$line_x + 0.25}] [expr {$y + 0.5}]
        via via3 $line_x $bus_y($net)
        lappend bus_reach($net) $line_x
    }
    set previous $net
}

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

foreach net $bus_order {
    set reach [lsort -real $bus_reach($net)]
    rect metal3 [expr {[lindex $reach 0] - 0.5}] [expr {$bus_y($net) - $bus_half($net)}] \
        [expr {[lindex $reach end] + 0.5}] [expr {$bus_y($net) + $bus_half($net)}]
}

paint_vias

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

put_label X metal4 [centre_x 1] [gap_y 7]
put_label Y metal4 [centre_x 15] [gap_y 1]
foreach net $bottom_nets {
    put_label $net metal3 [lindex [lsort -real $bus_reach($net)] 0] $bus_y($net)
}
foreach net {tc0 tc1 tc2 tc3} {
    put_label $net metal4 [expr {$trim_x + [dict get $line_offset $net]}] [expr {$bus_y($net) + 0.5}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "padtrim_core: [box size] internal units, origin_y [um $origin_y] um"
gds write padtrim_core.gds
quit -noprompt
