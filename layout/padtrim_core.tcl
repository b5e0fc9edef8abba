# ============================================================================
# padtrim_core.tcl    drawn core: MIM array, switch row, routes
# ============================================================================

# A run that stops early must leave no GDS behind
file delete -force padtrim_core.gds

source [file join [file dirname [file normalize [info script]]] switch_row.tcl]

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

# Vias, painted last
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

# Site pitch. Columns are mirrored in pairs, so that each unit's via3 strip
# (its bottom plate on met4) faces the strip of its partner and never a top
# plate, and the two facing plates need 0.48 um of met3 spacing. capm.11
# keeps unrelated met3 1.34 um from a capm edge.
set pitch 10.8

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

# Bridge and trim MIM sizes (um), as in the schematic; units are 7 x 7
set bridge_size 7.56
set trim_size   {tc0 5.46 tc1 7.79 tc2 7.79 tc3 7.79}

# Columns drawn mirrored, with the via3 strip on the left
set mirrored_columns {2 4 6 8 11 13 15}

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

set origin_x 0.0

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

# The trim column sits 0.3 um further out, so that its mirrored cells do not
# overlap the ring's
proc centre_x {i} {
    global pitch origin_x
    return [expr {$origin_x + ($i + 0.5) * $pitch + ($i == 17 ? 0.3 : 0.0)}]
}
proc centre_y {j} {global pitch origin_y; return [expr {$origin_y + ($j + 0.5) * $pitch}]}
proc gap_y {j} {global pitch; return [expr {[centre_y $j] + $pitch / 2.0}]}

# capm half size of a site's device
proc half_size {i j} {
    global site bridge_size trim_size
    lassign $site($i,$j) kind top
    switch -- $kind {
        bridge  {return [expr {$bridge_size / 2.0}]}
        trim    {return [expr {[dict get $trim_size $top] / 2.0}]}
        default {return 3.5}
    }
}

# Bit 5 turns its strip towards its Y neighbour, and the bridge turns its
# larger plate away from bit 5
proc is_mirrored {i j} {
    global site mirrored_columns
    lassign $site($i,$j) kind top bottom
    if {$kind eq "trim" || $bottom eq "b5"} {return 1}
    if {$kind eq "bridge" || $kind eq "dummy" && $i in {0 9 16}} {return 0}
    return [expr {$i in $mirrored_columns}]
}

# Plate (met3) box of a site, relative to its centre. The generator's plate
# reaches 0.2 um past the capm, and 1.66 um on the side of its via3 strip.
proc plate_box {i j} {
    set a [half_size $i $j]
    if {[is_mirrored $i $j]} {
        return [list [expr {-$a - 1.66}] [expr {-$a - 0.2}] [expr {$a + 0.2}] [expr {$a + 0.2}]]
    }
    return [list [expr {-$a - 0.2}] [expr {-$a - 0.2}] [expr {$a + 1.66}] [expr {$a + 0.2}]]
}

# Top plates join across the gaps on met4 at one place in each column, on
# the side away from the via3 strips, where no tab or track runs.
proc bridge_x {i} {
    global mirrored_columns
    return [expr {[centre_x $i] + ($i in $mirrored_columns ? 2.6 : -2.6)}]
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) padtrim_core
select top cell
edit

switch_row

# ----------------------------------------------------------------------------
# Bottom-plate tracks
# ----------------------------------------------------------------------------

# Row pins by net
set pin_net {
    x_reset X  y_reset Y  y_trim0 Y  y_trim1 Y  y_trim2 Y  y_trim3 Y
    rail_VSS VSS  rail_VSS_left VSS  rail_VSS_right VSS
}
foreach name {b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 bt tc0 tc1 tc2 tc3} {
    dict set pin_net $name $name
}

proc near_pin {x net} {
    global row_pin pin_net
    dict for {name owner} $pin_net {
        if {$owner ne $net && abs([lindex $row_pin($name) 0] - $x) < 0.7} {return 1}
    }
    return 0
}

# Every unit hangs one short met3 tab of the same shape below its plate, just
# deep enough for a via2 0.1 um clear of its capm, and drops to its bit's
# met2 track, which runs under the column to the channel. Units are never
# joined on met3 and the tabs stay far from the contact of the unit below,
# so each bit carries the same parasitic to its top plate per unit.
#
# Tracks fill a column from its strip side, clear of the top-plate bridges
# and inside the plate of every unit they serve. Where the gaps leave a met2
# track open to the X contacts, the track nearest them picks up about 0.1 fF
# a column, so in the upper group a VSS track takes that place and the bit
# tracks lie outside it.
set tracks {}
set shield_columns {}
foreach i [lsort -integer -unique [lmap key [array names site] {lindex [split $key ,] 0}]] {
    set x [centre_x $i]
    set units [dict create]
    foreach key [array names site $i,*] {
        lassign $site($key) kind top net
        if {$kind eq "unit"} {dict lappend units $net [lindex [split $key ,] 1]}
    }
    if {![dict size $units]} continue

    set side [expr {$i in $mirrored_columns ? -1.0 : 1.0}]
    set upper 0
    foreach net [dict keys $units] {
        if {$net in {b6 b7 b8 b9 b10}} {set upper 1}
    }
    if {$upper} {
        set steps {4.85 4.4 3.95}
        lappend shield_columns $i [expr {$x + $side * 3.5}] \
            [lindex [lsort -integer [concat {*}[dict values $units]]] end]
    } else {
        set steps {4.8 4.2 3.6 3.0 2.4 1.8 1.2 0.6 0.0 -0.6 -1.2}
    }

    set used {}
    set order [lsort -integer -decreasing -index 1 [lmap net [dict keys $units] {
        list $net [llength [dict get $units $net]]}]]
    foreach net [lmap item $order {lindex $item 0}] {
        set rows [lsort -integer [dict get $units $net]]
        set fitting {}
        foreach step $steps {
            set track_x [expr {$x + $side * $step}]
            if {$track_x in $used} continue
            set fits 1
            foreach j $rows {
                lassign [plate_box $i $j] left bottom right top
                if {$side * $step - 0.3 < $left || $side * $step + 0.3 > $right} {set fits 0}
            }
            if {$fits} {lappend fitting $track_x}
        }
        set clear {}
        foreach track_x $fitting {
            if {![near_pin $track_x $net]} {lappend clear $track_x}
        }
        set track_x [lindex [concat $clear $fitting] 0]
        if {$track_x eq ""} {error "column $i has no room for the track of $net"}
        lappend used $track_x
        lappend tracks [list $net $track_x $i $rows]
    }
}

# ----------------------------------------------------------------------------
# Channel between the row and the array
# ----------------------------------------------------------------------------

# Buses in two bands, top to bottom, parted by the VSS shield: the upper bits
# and X above it, the calibration group's nets below. Neither band reaches
# over the other group's switches. Inside a band a bus moves below every
# track that would otherwise meet its pin's drop.
set bands {
    {b10 b8 b7 b6 b9 X}
    {Y tc0 tc1 tc2 tc3 bt b4 b3 b2 b1 b0 b5}
}

proc order_band {nets} {
    global tracks row_pin pin_net
    foreach net $nets {set above($net) {}}
    foreach item $tracks {
        lassign $item net track_x
        if {$net ni $nets} continue
        dict for {name owner} $pin_net {
            if {$owner ne $net && $owner in $nets
                    && abs([lindex $row_pin($name) 0] - $track_x) < 0.7} {
                lappend above($owner) $net
            }
        }
    }
    set placed {}
    while {[llength $placed] < [llength $nets]} {
        set next ""
        foreach net $nets {
            if {$net in $placed} continue
            set waiting 0
            foreach other $above($net) {
                if {$other ni $placed} {set waiting 1}
            }
            if {!$waiting} {
                set next $net
                break
            }
        }
        if {$next eq ""} {error "no order of the buses $nets clears every pin"}
        lappend placed $next
    }
    return $placed
}

set bus_order [concat [order_band [lindex $bands 0]] VSS [order_band [lindex $bands 1]]]
set bus_width {VSS 1.0}

set cursor [expr {$row_top + 1.2}]
foreach net [lreverse $bus_order] {
    set width [expr {[dict exists $bus_width $net] ? [dict get $bus_width $net] : 0.5}]
    set bus_y($net) [expr {$cursor + $width / 2.0}]
    set bus_half($net) [expr {$width / 2.0}]
    set cursor [expr {$cursor + $width + 0.5}]
}

# VSS strip and array above the buses
set strip_bottom [expr {$cursor + 0.1}]
set strip_top [expr {$strip_bottom + 0.9}]
set strip_via_y [expr {$strip_bottom + 0.45}]
set origin_y [expr {$strip_bottom + 0.8 + 3.7 - $pitch / 2.0}]

# Vertical met2, {net x width bottom top}
set verticals {}
set shields {}
foreach {name net} $pin_net {
    lassign $row_pin($name) x y
    lappend verticals [list $net $x 0.5 $y [expr {$bus_y($net) + 0.2}]]
    lappend bus_reach($net) $x
}
foreach item $tracks {
    lassign $item net x i rows
    set top [expr {[centre_y [lindex $rows end]] - [half_size $i [lindex $rows end]] - 0.05}]
    lappend verticals [list $net $x 0.3 [expr {$bus_y($net) - 0.2}] $top]
    lappend bus_reach($net) $x
}
foreach {i x row} $shield_columns {
    lappend shields [list VSS $x 0.3 [expr {$strip_via_y - 0.2}] [centre_y $row]]
}

proc clashes {x width bottom top {net ""}} {
    global verticals shields
    foreach item [concat $verticals $shields] {
        lassign $item other other_x other_width other_bottom other_top
        if {$other ne $net && abs($x - $other_x) < ($width + $other_width) / 2.0 + 0.14
                && $bottom < $other_top + 0.3 && $other_bottom < $top + 0.3} {
            return 1
        }
    }
    return 0
}

# VSS verticals from the strip down to the shield bus, at both ends and under
# the shared ring column
foreach wanted [list [expr {[centre_x 0] - 2.7}] [centre_x 9] [centre_x 16]] {
    set bottom [expr {$bus_y(VSS) - 0.2}]
    set top [expr {$strip_via_y + 0.2}]
    set found 0
    foreach offset {0 0.6 -0.6 1.2 -1.2 1.8 -1.8 2.4 -2.4} {
        set x [expr {$wanted + $offset}]
        if {![clashes $x 0.3 $bottom $top VSS]} {
            set found 1
            break
        }
    }
    if {!$found} {error "no room for a VSS vertical near x = $wanted"}
    lappend verticals [list VSS $x 0.3 $bottom $top]
    lappend bus_reach(VSS) $x
    via via2 $x $strip_via_y
}

# Met2 clearance check
foreach item [concat $verticals $shields] {
    lassign $item net x width bottom top
    if {[clashes $x $width $bottom $top $net]} {
        error "met2 of $net at x = [um $x] meets another net's"
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

set count [dict create]
set generated [dict create]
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
    # 0.73 um off the cell's centre, away from the strip, so the cell is
    # shifted to centre the capm on the site.
    set mirror [is_mirrored $i $j]
    set cell_x [expr {[centre_x $i] + ($mirror ? -0.73 : 0.73)}]
    set cell_y [centre_y $j]
    set half_x [expr {$a + 0.93}]
    set half_y [expr {$a + 0.2}]
    box [um [expr {$cell_x - $half_x}]]um [um [expr {$cell_y - $half_y}]]um \
        [um [expr {$cell_x - $half_x}]]um [um [expr {$cell_y - $half_y}]]um

    # One generator run a size, then copies
    if {[dict exists $generated $size]} {
        getcell [dict get $generated $size]
        identify $name
    } else {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        dict set generated $size [instance list celldef $name]
    }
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

# Ground plates joined on met3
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
    set side [expr {[is_mirrored $i $j] ? -1.0 : 1.0}]
    set x [centre_x $i]
    set y [centre_y $j]
    rect metal4 [expr {$x + $side * 3.2}] [expr {$y - 0.5}] [expr {$x + $side * 4.76}] [expr {$y + 0.5}]
}

# VSS strip under the bottom row
set strip_left [expr {[centre_x 0] - 3.7}]
set strip_right [expr {[centre_x 17] + 4.095}]
rect metal3 $strip_left $strip_bottom $strip_right $strip_top

# ----------------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------------

foreach item $tracks {
    lassign $item net x i rows
    foreach j $rows {
        set capm_bottom [expr {[centre_y $j] - [half_size $i $j]}]
        rect metal3 [expr {$x - 0.2}] [expr {$capm_bottom - 0.45}] [expr {$x + 0.2}] [expr {$capm_bottom - 0.1}]
        via via2 $x [expr {$capm_bottom - 0.25}]
    }
}

foreach item $shields {
    lassign $item net x width bottom top
    rect metal2 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    via via2 $x $strip_via_y
}

foreach item $verticals {
    lassign $item net x width bottom top
    rect metal2 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    via via2 $x $bus_y($net)
}

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------

proc top_of {i j} {
    global site
    if {![info exists site($i,$j)]} {return ""}
    return [lindex $site($i,$j) 1]
}

proc contact_half {i j} {return [expr {[half_size $i $j] - 0.195}]}

# Met4 from a unit's contact into the gap above (up) or below (down), ending
# 0.65 um past the gap's centre line
proc stub {i j direction} {
    set x [bridge_x $i]
    set y [centre_y $j]
    set c [contact_half $i $j]
    if {$direction eq "up"} {
        rect metal4 [expr {$x - 0.6}] [expr {$y + $c - 0.1}] [expr {$x + 0.6}] [expr {[gap_y $j] + 0.65}]
    } else {
        rect metal4 [expr {$x - 0.6}] [expr {[gap_y [expr {$j - 1}]] - 0.65}] [expr {$x + 0.6}] [expr {$y - $c + 0.1}]
    }
}

# Bridges between neighbours of one top plate in a column, and rungs across
# the group in the gaps listed, each column's neighbours stubbed onto them
proc top_plate {net columns rows rung_gaps} {
    foreach i $columns {
        foreach j [lrange $rows 0 end-1] {
            set up [expr {$j + 1}]
            if {[top_of $i $j] eq $net && [top_of $i $up] eq $net} {
                stub $i $j up
                stub $i $up down
            }
        }
    }
    foreach j $rung_gaps {
        set y [gap_y $j]
        rect metal4 [expr {[bridge_x [lindex $columns 0]] - 0.6}] [expr {$y - 0.6}] \
            [expr {[bridge_x [lindex $columns end]] + 0.6}] [expr {$y + 0.6}]
        foreach i $columns {
            if {[top_of $i $j] eq $net} {stub $i $j up}
            if {[top_of $i [expr {$j + 1}]] eq $net} {stub $i [expr {$j + 1}] down}
        }
    }
}

top_plate X {1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8} {}
top_plate Y {10 11 12 13 14 15} {1 2 3 4 5 6} {1 5}

# Bridge bottom plate to Y
foreach key [array names site] {
    if {[lindex $site($key) 0] ne "bridge"} continue
    lassign [split $key ,] i j
    set x [centre_x $i]
    set y [centre_y $j]
    rect metal4 [expr {$x + 5.0}] [expr {$y - 0.5}] \
        [expr {[centre_x [expr {$i + 1}]] - [contact_half [expr {$i + 1}] $j] + 0.1}] [expr {$y + 0.5}]
}

# X on met5, along the gap under the top row of the upper group, then down
# onto bit 5 and the bridge from above, so that it crosses no route of the
# calibration group. Each drop runs in the empty gap on the contact side of
# its column, clear of the Y contacts, and reaches its unit through a met4
# pad in the gap above it. Magic allows no via4 over a MIM contact, so every
# via4 lands on met4 in a gap.
set x_row [gap_y 7]
set x_right [bridge_x 1]
for {set i 1} {$i <= 8} {incr i} {
    stub $i 7 up
    via via4 [bridge_x $i] $x_row
}
foreach key [lsort [array names site]] {
    lassign [split $key ,] i j
    if {[top_of $i $j] ne "X" || $i < 10} continue
    set drop_x [expr {[centre_x $i] + ($i in $mirrored_columns ? 5.4 : -5.4)}]
    set y [gap_y $j]
    stub $i $j up
    rect metal4 [expr {min($drop_x, [bridge_x $i]) - 0.65}] [expr {$y - 0.65}] \
        [expr {max($drop_x, [bridge_x $i]) + 0.65}] [expr {$y + 0.65}]
    rect metal5 [expr {$drop_x - 0.8}] [expr {$y - 0.75}] [expr {$drop_x + 0.8}] $x_row
    via via4 $drop_x $y
    set x_right [expr {max($x_right, $drop_x)}]
}
rect metal5 [expr {[bridge_x 1] - 0.8}] [expr {$x_row - 0.8}] [expr {$x_right + 0.8}] [expr {$x_row + 0.8}]

# X and Y down to the channel on met5 from the first gap of a column, each
# landing on met4 and then on its bus through a via3 beside the via4
proc drop_met5 {net i toward} {
    global bus_y bus_reach
    set x [bridge_x $i]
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
    set contact [contact_half 17 $j]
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

put_label X metal4 [bridge_x 1] [gap_y 7]
put_label Y metal4 [bridge_x 15] [gap_y 1]
foreach net [lsort -unique [lmap item $tracks {lindex $item 0}]] {
    put_label $net metal3 [lindex [lsort -real $bus_reach($net)] 0] $bus_y($net)
}
foreach net {tc0 tc1 tc2 tc3} {
    put_label $net metal4 [expr {$trim_x + [dict get $line_offset $net]}] [expr {$bus_y($net) + 0.5}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "padtrim_core: [box size] internal units, row_top [um $row_top] um, buses $bus_order"
gds write padtrim_core.gds
quit -noprompt
