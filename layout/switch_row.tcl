# ============================================================================
# switch_row.tcl    bottom-plate switches and top-plate resets of the core
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing primitives, in um
# ----------------------------------------------------------------------------

proc switch_um {value} {
    return [format %.3f [switch_grid $value]]um
}

proc switch_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc switch_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [switch_um $x1] [switch_um $y1] [switch_um $x2] [switch_um $y2]
    paint $layer
}

# li to met1, the met1 pad long in x (h) or y (v)
proc switch_mcon {x y {long v}} {
    switch_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$long eq "v"} {
        switch_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        switch_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# met1 to met2, both pads long in x (h) or y (v)
proc switch_via1 {x y {long v}} {
    if {$long eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    switch_rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    switch_rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    switch_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# li, mcon and via1 stacked on one point
proc switch_stack {x y {long v}} {
    switch_mcon $x $y $long
    switch_via1 $x $y $long
}

proc switch_vline {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    switch_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc switch_hline {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    switch_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc switch_label {name layer x y} {
    box values [switch_um [expr {$x - 0.05}]] [switch_um [expr {$y - 0.05}]] \
        [switch_um [expr {$x + 0.05}]] [switch_um [expr {$y + 0.05}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Transistors from the kit's generator
# ----------------------------------------------------------------------------

# Places a MOSFET with the lower left of its diffusion at (x, y) and returns
# its strips, gate pads and right edge. gates is top or bottom. The offsets
# are the generator's: gate contacts 0.275 um (NMOS) or 0.32 um (PMOS) off
# the diffusion, n-well 0.18 um around it, and past one finger at l = 0.15
# a 0.48 um pitch with the gate contacts alternating, bottom on even fingers.
proc switch_device {name type w l nf x y gates} {
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set topc [expr {$alternate || $gates eq "top"}]
    set botc [expr {$alternate || $gates eq "bottom"}]

    if {$type eq "nfet_01v8"} {
        set well 0.0
        set contact 0.275
        set below [expr {$botc ? 0.44 : 0.13}]
    } else {
        set well 0.18
        set contact 0.32
        set below [expr {$botc ? 0.5 : 0.31}]
    }
    if {$l < 0.26} {
        set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
    } else {
        set pitch [expr {$l + 0.29}]
    }

    box values [switch_um [expr {$x - $well}]] [switch_um [expr {$y - $below}]] \
        [switch_um [expr {$x - $well}]] [switch_um [expr {$y - $below}]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        topc $topc botc $botc guard 0 viasrc 0 viadrn 0 viagate 0

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
    }
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + 0.145 + ($k + 0.5) * $pitch}]
        if {$alternate} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
        } else {
            set side $gates
        }
        if {$side eq "top"} {
            lappend pads [list $gx [expr {$y + $w + $contact}]]
        } else {
            lappend pads [list $gx [expr {$y - $contact}]]
        }
    }
    set padhalf [expr {max(0.085, ($l - 0.16) / 2.0) + 0.08}]

    return [dict create strips $strips pads $pads padhalf $padhalf \
        right [expr {$x + 0.29 + $nf * $pitch}]]
}

# ----------------------------------------------------------------------------
# Row levels, in um above the core's lower edge
# ----------------------------------------------------------------------------

# Rails are met1: VSS at vss_a and vss_c, VDD at vdd_b and vdd_d, then VREFN
# and VREFP. Tier a has its NMOS row below the PMOS row, tier b the reverse,
# and the transmission gates sit in the band above vss_c.
proc switch_level {name} {
    return [dict get {
        flt       0.63
        vss_a     1.6
        ntop_a    4.0
        track_a1  4.275
        track_a2  4.83
        pbot_a    5.15
        vdd_b     9.1
        ptop_b    13.15
        track_b1  13.47
        track_b2  13.92
        track_b3  14.37
        track_b4  14.825
        nbot_b    15.1
        vss_c     17.5
        jog_1     18.3
        jog_2     18.75
        jog_3     19.2
        band      19.75
        out_bar   19.96
        side_bar  27.18
        vdd_d     28.1
        vrefn     29.65
        vrefp     31.3
        top       32.5
    } $name]
}

# Column j of a cell at x0: gate at c, strips at l and r, free met2 slot at g
proc switch_x {x0 j slot} {
    set xc [expr {$x0 + 0.66 + 1.32 * $j}]
    return [expr {$xc + [dict get {l -0.22 c 0.0 r 0.22 g 0.66} $slot]}]
}

# ----------------------------------------------------------------------------
# Rails and taps
# ----------------------------------------------------------------------------

proc switch_tap {type x1 x2 yc} {
    if {$type eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    switch_rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    switch_rect $cont [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
    switch_rect locali $x1 [expr {$yc - 0.4}] $x2 [expr {$yc + 0.4}]
    switch_rect viali [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
}

proc switch_rails {x1 x2} {
    foreach {rail half} {vss_a 0.5 vdd_b 0.5 vss_c 0.5 vdd_d 0.5 vrefn 0.6 vrefp 0.6} {
        set yc [switch_level $rail]
        switch_rect metal1 $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
    }
    switch_tap p [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [switch_level vss_a]
    switch_tap p [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [switch_level vss_c]
    switch_tap n [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [switch_level vdd_b]
    switch_rect nwell $x1 [expr {[switch_level pbot_a] - 0.5}] $x2 [expr {[switch_level ptop_b] + 0.5}]
}

# ----------------------------------------------------------------------------
# Gate columns of the two logic tiers
# ----------------------------------------------------------------------------

# One NMOS and one PMOS on a shared gate, the gate contacts facing the channel
proc switch_column {name x0 j tier wn wp} {
    set xc [switch_x $x0 $j c]
    set left [expr {$xc - 0.365}]
    if {$tier eq "a"} {
        switch_device ${name}n nfet_01v8 $wn 0.15 1 $left [expr {[switch_level ntop_a] - $wn}] top
        switch_device ${name}p pfet_01v8 $wp 0.15 1 $left [switch_level pbot_a] bottom
        set y1 [expr {[switch_level ntop_a] + 0.19}]
        set y2 [expr {[switch_level pbot_a] - 0.235}]
    } else {
        switch_device ${name}p pfet_01v8 $wp 0.15 1 $left [expr {[switch_level ptop_b] - $wp}] top
        switch_device ${name}n nfet_01v8 $wn 0.15 1 $left [switch_level nbot_b] bottom
        set y1 [expr {[switch_level ptop_b] + 0.235}]
        set y2 [expr {[switch_level nbot_b] - 0.19}]
    }
    switch_rect locali [expr {$xc - 0.165}] $y1 [expr {$xc + 0.165}] $y2
}

# Rows: na and pa of tier a, pb and nb of tier b
proc switch_row_y {row what} {
    return [dict get [dict get {
        na {pad 3.7  jumper 3.79  rail 1.9  edge 4.0   sign -1}
        pa {pad 5.45 jumper 5.65  rail 8.8  edge 5.15  sign 1}
        pb {pad 12.85 jumper 12.65 rail 9.4 edge 13.15 sign -1}
        nb {pad 15.4 jumper 15.31 rail 17.2 edge 15.1  sign 1}
    } $row] $what]
}

# Source strip to its rail in li
proc switch_source {x0 j slot row w} {
    set x [switch_x $x0 $j $slot]
    set middle [expr {[switch_row_y $row edge] + [switch_row_y $row sign] * $w / 2.0}]
    switch_rect locali [expr {$x - 0.085}] [switch_row_y $row rail] [expr {$x + 0.085}] $middle
}

# Drain strip up to met2; returns the pad's y
proc switch_drain {x0 j row} {
    set y [switch_row_y $row pad]
    switch_stack [switch_x $x0 $j r] $y
    return $y
}

# Right strip of column j to left strip of column j + 1
proc switch_jumper {x0 j row} {
    set y [switch_row_y $row jumper]
    switch_rect locali [expr {[switch_x $x0 $j r] - 0.085}] [expr {$y - 0.085}] \
        [expr {[switch_x $x0 [expr {$j + 1}] l] + 0.085}] [expr {$y + 0.085}]
}

# Channel track in met1 with its vias to met2 lines and mcons to gates
proc switch_track {y vias gates} {
    set xs [concat $vias $gates]
    switch_hline metal1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    foreach x $vias {switch_via1 $x $y h}
    foreach x $gates {switch_mcon $x $y h}
}

proc switch_line {x y1 y2 {width 0.26}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    switch_vline metal2 $x [expr {$y1 - 0.16}] [expr {$y2 + 0.16}] $width
}

# ----------------------------------------------------------------------------
# Transmission-gate band
# ----------------------------------------------------------------------------

# Gate contacts at the bottom, joined into one li bar (a ring where the
# generator alternates them). Even strips are OUT and get a short met1
# stripe, odd strips reach the side bar level.
proc switch_gate_device {name type w l nf left {stripes 1}} {
    set y [switch_level band]
    set geometry [switch_device $name $type $w $l $nf $left $y bottom]
    set half [dict get $geometry padhalf]

    set k 0
    foreach x [expr {$stripes ? [dict get $geometry strips] : {}}] {
        switch_rect viali [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
        if {$k % 2 == 0} {
            set top [expr {$y + $w}]
        } else {
            set top [expr {[switch_level side_bar] + 0.13}]
        }
        switch_rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $top
        incr k
    }

    set bottom {}
    set upper {}
    foreach pad [dict get $geometry pads] {
        lassign $pad x yp
        if {$yp < $y} {
            lappend bottom $x
            set ybottom $yp
        } else {
            lappend upper $x
            set yupper $yp
        }
    }
    set right [dict get $geometry right]
    if {[llength $upper] > 0} {
        set ring [expr {$right + 0.28}]
        switch_rect locali [expr {[lindex $bottom 0] - $half}] [expr {$ybottom - 0.085}] $ring [expr {$ybottom + 0.085}]
        switch_rect locali [expr {[lindex $upper 0] - $half}] [expr {$yupper - 0.085}] $ring [expr {$yupper + 0.085}]
        switch_rect locali [expr {$right + 0.11}] [expr {$ybottom - 0.085}] $ring [expr {$yupper + 0.085}]
        dict set geometry outer $ring
    } else {
        switch_rect locali [expr {[lindex $bottom 0] - $half}] [expr {$ybottom - 0.085}] \
            [expr {[lindex $bottom end] + $half}] [expr {$ybottom + 0.085}]
        dict set geometry outer $right
    }
    dict set geometry bottom_pads $bottom
    dict set geometry pad_y $ybottom
    return $geometry
}

# Gate line (met2, arriving from below) over a jog track to the device's
# gate bar, dropping to the track in li at drop
proc switch_gate_jog {geometry line track drop} {
    set y [switch_level $track]
    set pad_y [dict get $geometry pad_y]
    set first [lindex [dict get $geometry bottom_pads] 0]
    set last [lindex [dict get $geometry bottom_pads] end]
    if {$drop > $last} {
        switch_rect locali $last [expr {$pad_y - 0.085}] [expr {$drop + 0.085}] [expr {$pad_y + 0.085}]
    } elseif {$drop < $first} {
        switch_rect locali [expr {$drop - 0.085}] [expr {$pad_y - 0.085}] $first [expr {$pad_y + 0.085}]
    }
    switch_rect locali [expr {$drop - 0.085}] [expr {$y - 0.085}] [expr {$drop + 0.085}] $pad_y
    switch_track $y [list $line] [list $drop]
}

# Met2 from a side bar up to its rail, or a 0.5 um stub to the row top
proc switch_side_exit {x target} {
    set bar [switch_level side_bar]
    if {$target eq "VREFP" || $target eq "VREFN"} {
        set y [switch_level [string tolower $target]]
        switch_via1 $x $bar
        switch_via1 $x $y
        switch_line $x $bar $y
    } else {
        switch_via1 $x $bar
        switch_vline metal2 $x [expr {$bar - 0.16}] [switch_level top] 0.5
    }
}

# The band of one cell. Each device is a dict with name, type, w, l, nf,
# side (hi or lo), line, track and optionally drop, the least x of its li
# drop. The PMOS come first and share an n-well island whose tap sits under
# vdd_d. OUT is joined by a met2 bar and leaves as a stub between the island
# and the NMOS. Returns the x of the OUT stub and of the hi exit, and the
# band's right edge.
proc switch_band {x0 devices hi lo} {
    set x [expr {$x0 + 0.5}]
    set island_left [expr {$x - 0.2}]
    set island_right ""
    set out_strips {}
    set hi_strips {}
    foreach device $devices {
        set type [dict get $device type]
        if {$type eq "nfet_01v8" && $island_right eq ""} {
            set island_right [expr {$previous + 0.2}]
            set out_x [expr {$island_right + 0.6}]
            set x [expr {$island_right + 0.7}]
        }
        set geometry [switch_gate_device [dict get $device name] $type [dict get $device w] \
            [dict get $device l] [dict get $device nf] $x]
        set drop [lindex [dict get $geometry bottom_pads] end]
        if {[dict exists $device drop]} {
            set drop [expr {max($drop, [dict get $device drop])}]
        }
        switch_gate_jog $geometry [dict get $device line] [dict get $device track] $drop

        set strips [dict get $geometry strips]
        set odd {}
        for {set k 0} {$k < [llength $strips]} {incr k} {
            if {$k % 2} {
                lappend odd [lindex $strips $k]
            } else {
                lappend out_strips [lindex $strips $k]
            }
        }
        if {[dict get $device side] eq "hi"} {
            lappend hi_strips {*}$odd
        } else {
            switch_hline metal1 [switch_level side_bar] [expr {[lindex $odd 0] - 0.13}] \
                [expr {[lindex $odd end] + 0.13}]
            switch_side_exit [lindex $odd end] $lo
        }
        set previous [dict get $geometry right]
        set outer [dict get $geometry outer]
        set x [expr {$outer + ($outer > $previous ? 0.45 : 0.3)}]
    }

    # n-well island and its tap
    switch_rect nwell $island_left [expr {[switch_level band] - 0.55}] $island_right \
        [expr {[switch_level vdd_d] + 0.45}]
    switch_tap n [expr {$island_left + 0.25}] [expr {$island_right - 0.25}] [switch_level vdd_d]

    # OUT bar and stub
    set y [switch_level out_bar]
    foreach strip $out_strips {switch_via1 $strip $y}
    switch_hline metal2 $y [expr {[lindex $out_strips 0] - 0.13}] [expr {[lindex $out_strips end] + 0.13}]
    switch_vline metal2 $out_x $y [switch_level top] 0.5

    # hi side, one bar over every hi device
    set hi_strips [lsort -real $hi_strips]
    switch_hline metal1 [switch_level side_bar] [expr {[lindex $hi_strips 0] - 0.13}] \
        [expr {[lindex $hi_strips end] + 0.13}]
    switch_side_exit [lindex $hi_strips 0] $hi

    return [dict create out $out_x hi [lindex $hi_strips 0] right $outer]
}

# ----------------------------------------------------------------------------
# Bottom-plate switch cell
# ----------------------------------------------------------------------------

# One padtrim_core_switch at x0. Tier a holds the data inverter, the low
# NOR3 (inputs D, OFF, hon) and the el and elb drivers, tier b the high NOR3
# (db, OFF, lon) and the eh and ehb drivers. Drivers wider than one row are
# split into k columns. Met2 lines between the tiers: OFF at column 2 l, db
# at 0 g, hon at 3 g, elb at 4 g and lon at the last lon driver's r. off is
# VSS or FLT, and with pin set the OFF line is also the FLT pin. Returns the
# cell's width and the x of its OUT stub and hi exit.
proc switch_cell {name x0 wsw wph wdn wdp data off hi lo {pin 0}} {
    set k [expr {$wdn > 1.68 ? 2 : 1}]
    set wn [expr {$wdn / $k}]
    set wp [expr {$wdp / $k}]
    set high_drivers {}
    set low_drivers {}
    set low_outputs {}
    set high_outputs {}
    for {set i 0} {$i < $k} {incr i} {
        lappend low_drivers [expr {4 + $i}]
        lappend low_outputs [expr {4 + $k + $i}]
        lappend high_drivers [expr {3 + $i}]
        lappend high_outputs [expr {3 + $k + $i}]
    }
    set lon_column [lindex $low_outputs end]
    set hon_column [lindex $high_outputs end]

    # tier a: data inverter, low NOR3, low drivers
    switch_column ${name}_inv $x0 0 a 0.42 0.84
    switch_column ${name}_ld $x0 1 a 0.42 1.26
    switch_column ${name}_lf $x0 2 a 0.42 1.26
    switch_column ${name}_lh $x0 3 a 0.42 1.26
    foreach j [concat $low_drivers $low_outputs] {
        switch_column ${name}_l$j $x0 $j a $wn $wp
    }
    foreach j [concat 0 1 $low_drivers $low_outputs] {
        switch_source $x0 $j l na [expr {$j < 4 ? 0.42 : $wn}]
    }
    foreach j [concat 0 1 $low_drivers $low_outputs] {
        switch_source $x0 $j l pa [expr {$j < 4 ? 0.84 : $wp}]
    }
    switch_source $x0 2 r na 0.42
    switch_source $x0 3 l na 0.42
    switch_jumper $x0 1 na
    switch_jumper $x0 1 pa
    switch_jumper $x0 2 pa
    switch_drain $x0 1 na
    foreach j [concat 0 3 $low_drivers $low_outputs] {
        switch_line [switch_x $x0 $j r] [switch_drain $x0 $j na] [switch_drain $x0 $j pa]
    }

    # tier a channel: D, OFF, hon and elb on the first track
    set a1 [switch_level track_a1]
    set a2 [switch_level track_a2]
    switch_track $a1 [list [switch_x $x0 0 l]] [list [switch_x $x0 0 c] [switch_x $x0 1 c]]
    switch_track $a1 [list [switch_x $x0 2 l]] [list [switch_x $x0 2 c]]
    switch_track $a1 [list [switch_x $x0 3 g]] [list [switch_x $x0 3 c]]
    set vias [list [switch_x $x0 4 g]]
    foreach j $low_drivers {lappend vias [switch_x $x0 $j r]}
    set gates {}
    foreach j $low_outputs {lappend gates [switch_x $x0 $j c]}
    switch_track $a1 $vias $gates
    switch_hline metal2 $a1 [switch_x $x0 4 r] [switch_x $x0 4 g]

    # db, el and lon on the second
    switch_track $a2 [list [switch_x $x0 0 r] [switch_x $x0 0 g]] {}
    switch_hline metal2 $a2 [switch_x $x0 0 r] [switch_x $x0 0 g]
    set gates {}
    foreach j $low_drivers {lappend gates [switch_x $x0 $j c]}
    switch_track $a2 [list [switch_x $x0 1 r] [switch_x $x0 3 r]] $gates
    switch_line [switch_x $x0 1 r] [switch_row_y na pad] $a2
    if {$k > 1} {
        set vias {}
        foreach j $low_outputs {lappend vias [switch_x $x0 $j r]}
        switch_track $a2 $vias {}
    }

    # tier b: high NOR3 and high drivers
    switch_column ${name}_hd $x0 0 b 0.42 1.26
    switch_column ${name}_hf $x0 1 b 0.42 1.26
    switch_column ${name}_hl $x0 2 b 0.42 1.26
    foreach j [concat $high_drivers $high_outputs] {
        switch_column ${name}_h$j $x0 $j b $wn $wp
    }
    foreach j [concat $high_drivers $high_outputs] {
        switch_source $x0 $j l pb $wp
        switch_source $x0 $j l nb $wn
    }
    switch_source $x0 0 l pb 1.26
    switch_source $x0 0 l nb 0.42
    switch_source $x0 1 r nb 0.42
    switch_source $x0 2 l nb 0.42
    switch_jumper $x0 0 pb
    switch_jumper $x0 1 pb
    switch_jumper $x0 0 nb
    switch_drain $x0 0 nb
    foreach j [concat 2 $high_drivers $high_outputs] {
        switch_line [switch_x $x0 $j r] [switch_drain $x0 $j pb] [switch_drain $x0 $j nb]
    }

    # tier b channel: db, OFF and ehb, then eh, lon and hon
    set b1 [switch_level track_b1]
    set b2 [switch_level track_b2]
    set b3 [switch_level track_b3]
    set b4 [switch_level track_b4]
    switch_track $b1 [list [switch_x $x0 0 g]] [list [switch_x $x0 0 c]]
    switch_track $b1 [list [switch_x $x0 2 l]] [list [switch_x $x0 1 c]]
    set vias {}
    foreach j $high_drivers {lappend vias [switch_x $x0 $j r]}
    set gates {}
    foreach j $high_outputs {lappend gates [switch_x $x0 $j c]}
    switch_track $b1 $vias $gates
    set gates {}
    foreach j $high_drivers {lappend gates [switch_x $x0 $j c]}
    switch_track $b2 [list [switch_x $x0 0 r] [switch_x $x0 2 r]] $gates
    switch_line [switch_x $x0 0 r] [switch_row_y nb pad] $b2
    switch_track $b3 [list [switch_x $x0 $lon_column r]] [list [switch_x $x0 2 c]]
    set vias [list [switch_x $x0 3 g]]
    foreach j $high_outputs {lappend vias [switch_x $x0 $j r]}
    switch_track $b4 $vias {}

    # pins and lines between the tiers and up to the band
    switch_line [switch_x $x0 0 l] 0.16 $a1
    switch_label $data metal2 [switch_x $x0 0 l] 0.15
    if {$off eq "VSS"} {
        set start [switch_level vss_a]
        switch_via1 [switch_x $x0 2 l] $start
    } else {
        set start [switch_level flt]
        switch_via1 [switch_x $x0 2 l] $start
        if {$pin} {
            set start 0.16
            switch_label FLT metal2 [switch_x $x0 2 l] 0.15
        }
    }
    switch_line [switch_x $x0 2 l] $start $b1
    switch_line [switch_x $x0 0 g] $a2 $b1
    switch_line [switch_x $x0 3 g] $a1 $b4
    switch_line [switch_x $x0 4 g] $a1 [switch_level jog_2]
    switch_line [switch_x $x0 $lon_column r] [switch_row_y pa pad] [switch_level jog_1]
    switch_line [switch_x $x0 3 r] [switch_row_y nb pad] [switch_level jog_1]
    switch_line [switch_x $x0 $hon_column r] [switch_row_y nb pad] [switch_level jog_3]

    # Transmission gates in fingers of at most 6.72 um. The lon jog shares
    # the first jog track with ehb, so its drop stays clear of the ehb line.
    set devices {}
    foreach {part type w l line track drop side} [list \
        ms4 pfet_01v8 $wsw 0.15 [switch_x $x0 4 g] jog_2 0 lo \
        ms2 pfet_01v8_lvt $wph 0.35 [switch_x $x0 3 r] jog_1 0 hi \
        ms1 nfet_01v8 $wsw 0.15 [switch_x $x0 $hon_column r] jog_3 0 hi \
        ms3 nfet_01v8 $wsw 0.15 [switch_x $x0 $lon_column r] jog_1 [expr {[switch_x $x0 3 r] + 0.6}] lo] {
        set nf [expr {int(ceil($w / 6.72 - 1e-6))}]
        lappend devices [dict create name ${name}_$part type $type w [expr {$w / $nf}] l $l nf $nf \
            line $line track $track drop $drop side $side]
    }
    set band [switch_band $x0 $devices $hi $lo]

    set width [expr {1.32 * (4 + 2 * $k)}]
    while {$x0 + $width < [dict get $band right] + 0.3} {
        set width [expr {$width + 1.32}]
    }
    dict set band width $width
    return $band
}

# ----------------------------------------------------------------------------
# Reset of X
# ----------------------------------------------------------------------------

# Inverters R to rb to rs in tier a, the guard's NOR2 of R and rs in tier b.
# In the band the guard (mid to FB), the series device to VREFN and the long
# device on X share mid, which is joined in li above the devices.
proc switch_resetx {name x0} {
    set a1 [switch_level track_a1]
    set a2 [switch_level track_a2]
    set b1 [switch_level track_b1]
    set b2 [switch_level track_b2]
    set b3 [switch_level track_b3]

    # tier a
    foreach j {0 1} {
        switch_column ${name}_d$j $x0 $j a 0.42 0.84
        switch_source $x0 $j l na 0.42
        switch_source $x0 $j l pa 0.84
        switch_line [switch_x $x0 $j r] [switch_drain $x0 $j na] [switch_drain $x0 $j pa]
    }
    switch_track $a1 [list [switch_x $x0 0 l]] [list [switch_x $x0 0 c]]
    switch_track $a1 [list [switch_x $x0 1 r] [switch_x $x0 1 g]] {}
    switch_hline metal2 $a1 [switch_x $x0 1 r] [switch_x $x0 1 g]
    switch_track $a2 [list [switch_x $x0 0 r]] [list [switch_x $x0 1 c]]

    # tier b
    foreach j {0 1} {
        switch_column ${name}_g$j $x0 $j b 0.42 0.84
        switch_source $x0 $j l nb 0.42
    }
    switch_source $x0 0 l pb 0.84
    switch_jumper $x0 0 pb
    switch_drain $x0 0 nb
    switch_line [switch_x $x0 1 r] [switch_drain $x0 1 pb] [switch_drain $x0 1 nb]
    switch_line [switch_x $x0 0 r] [switch_row_y nb pad] $b2
    switch_track $b1 [list [switch_x $x0 0 l]] [list [switch_x $x0 0 c]]
    switch_track $b2 [list [switch_x $x0 0 r] [switch_x $x0 1 r]] {}
    switch_track $b3 [list [switch_x $x0 1 g]] [list [switch_x $x0 1 c]]

    # lines
    switch_line [switch_x $x0 0 l] 0.16 $b1
    switch_label RSTX metal2 [switch_x $x0 0 l] 0.15
    switch_line [switch_x $x0 1 g] $a1 [switch_level jog_2]
    switch_line [switch_x $x0 1 r] [switch_row_y nb pad] [switch_level jog_1]

    # band
    set y [switch_level band]
    set fb [switch_x $x0 1 l]
    set guard [switch_gate_device ${name}_ms3 nfet_01v8 0.42 0.15 1 [expr {$fb - 0.145}] 0]
    set series [switch_gate_device ${name}_ms2 nfet_01v8 1 0.15 1 [expr {[dict get $guard right] + 0.3}] 0]
    set long [switch_gate_device ${name}_ms1 nfet_01v8 1 0.5 1 [expr {[dict get $series right] + 0.3}] 0]
    switch_gate_jog $guard [switch_x $x0 1 r] jog_1 [lindex [dict get $guard bottom_pads] 0]
    switch_gate_jog $series [switch_x $x0 1 g] jog_2 [lindex [dict get $series bottom_pads] 0]
    set pad_y [dict get $series pad_y]
    switch_rect locali [lindex [dict get $series bottom_pads] 0] [expr {$pad_y - 0.085}] \
        [lindex [dict get $long bottom_pads] 0] [expr {$pad_y + 0.085}]

    switch_line $fb 0.16 [expr {$y + 0.21}]
    switch_stack $fb [expr {$y + 0.21}]
    switch_label FB metal2 $fb 0.15

    # mid in li
    set mid1 [lindex [dict get $guard strips] 1]
    set mid2 [lindex [dict get $series strips] 0]
    set mid3 [lindex [dict get $long strips] 0]
    switch_rect locali [expr {$mid1 - 0.085}] [expr {$y + 0.125}] [expr {$mid2 + 0.085}] [expr {$y + 0.295}]
    set yb [expr {$y + 1.3}]
    switch_rect locali [expr {$mid2 - 0.085}] [expr {$y + 0.5}] [expr {$mid2 + 0.085}] [expr {$yb + 0.085}]
    switch_rect locali [expr {$mid3 - 0.085}] [expr {$y + 0.5}] [expr {$mid3 + 0.085}] [expr {$yb + 0.085}]
    switch_rect locali [expr {$mid2 - 0.085}] [expr {$yb - 0.085}] [expr {$mid3 + 0.085}] [expr {$yb + 0.085}]

    # VREFN and X
    set vrefn [lindex [dict get $series strips] 1]
    switch_rect viali [expr {$vrefn - 0.085}] [expr {$y + 0.06}] [expr {$vrefn + 0.085}] [expr {$y + 0.94}]
    switch_rect metal1 [expr {$vrefn - 0.13}] $y [expr {$vrefn + 0.13}] [expr {[switch_level side_bar] + 0.16}]
    switch_side_exit $vrefn VREFN
    set x [lindex [dict get $long strips] 1]
    switch_rect viali [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + 0.94}]
    switch_rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 1.0}]
    switch_via1 $x [expr {$y + 0.5}]
    switch_vline metal2 $x [expr {$y + 0.34}] [switch_level top] 0.5

    return [dict create x $x width 5.28]
}

# ----------------------------------------------------------------------------
# Reset of Y
# ----------------------------------------------------------------------------

proc switch_resety {name x0} {
    set a1 [switch_level track_a1]
    set a2 [switch_level track_a2]
    foreach j {0 1} {
        switch_column ${name}_d$j $x0 $j a 0.42 0.84
        switch_source $x0 $j l na 0.42
        switch_source $x0 $j l pa 0.84
        switch_line [switch_x $x0 $j r] [switch_drain $x0 $j na] [switch_drain $x0 $j pa]
    }
    switch_track $a1 [list [switch_x $x0 0 l]] [list [switch_x $x0 0 c]]
    switch_track $a2 [list [switch_x $x0 0 r] [switch_x $x0 0 g]] [list [switch_x $x0 1 c]]
    switch_hline metal2 $a2 [switch_x $x0 0 r] [switch_x $x0 0 g]

    switch_line [switch_x $x0 0 l] 0.16 $a1
    switch_label RSTY metal2 [switch_x $x0 0 l] 0.15
    switch_line [switch_x $x0 0 g] $a2 [switch_level jog_1]
    switch_line [switch_x $x0 1 r] [switch_row_y pa pad] [switch_level jog_2]

    # Y on the even strips, VREFP on the odd ones
    set devices [list \
        [dict create name ${name}_ms2 type pfet_01v8 w 1.68 l 0.15 nf 1 \
            line [switch_x $x0 0 g] track jog_1 side hi] \
        [dict create name ${name}_ms1 type nfet_01v8 w 1.68 l 0.15 nf 1 \
            line [switch_x $x0 1 r] track jog_2 side hi]]
    set band [switch_band $x0 $devices VREFP VREFP]
    dict set band width 3.96
    return $band
}

# ----------------------------------------------------------------------------
# Ties between rails
# ----------------------------------------------------------------------------

# VSS from vss_a through vss_c to a stub at the row top
proc switch_vss_tie {x {width 0.5}} {
    foreach rail {vss_a vss_c} {
        foreach dy {-0.2 0.2} {
            switch_via1 $x [expr {[switch_level $rail] + $dy}] h
        }
    }
    switch_vline metal2 $x [expr {[switch_level vss_a] - 0.45}] [switch_level vrefp] $width
    switch_vline metal2 $x [switch_level vrefp] [switch_level top] 0.5
}

# VDD from vdd_b to vdd_d
proc switch_vdd_tie {x} {
    foreach rail {vdd_b vdd_d} {
        foreach dy {-0.2 0.2} {
            switch_via1 $x [expr {[switch_level $rail] + $dy}] h
        }
    }
    switch_vline metal2 $x [expr {[switch_level vdd_b] - 0.45}] [expr {[switch_level vdd_d] + 0.45}] 0.5
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------

# Draws the row along the core's lower edge in the edit cell. The cells of
# bits 6 to 10 and the X reset are spread under the upper group, and a VSS
# shield cell parts them from the switches of bit 5, the lower bits, the
# termination and the trim bank, which are packed under the calibration
# group. Sets row_top, row_width and row_pin(NAME), the top end of each
# 0.5 um met2 stub at row_top.
proc switch_row {} {
    global row_top row_width row_pin
    set top [switch_level top]

    # upper group
    set upper_span 105.0
    set x 2.0
    set cells {
        s10 26.88 13.44 3.36 6.72 D10 b10
        s9  13.44 6.72  1.68 3.36 D9  b9
        s8  6.72  3.36  0.84 1.68 D8  b8
        s7  3.36  1.68  0.84 1.68 D7  b7
        s6  1.68  0.84  0.42 0.84 D6  b6
    }
    set used 5.28
    foreach {name wsw wph wdn wdp data out} $cells {
        set used [expr {$used + 1.32 * (($wdn > 1.68 ? 8 : 6) + ($wsw > 6.72 ? 1 : 0))}]
    }
    set gap [expr {floor(($upper_span - $x - $used) / 6.0 * 100.0) / 100.0}]

    set resetx [switch_resetx rx $x]
    set row_pin(x_reset) [list [switch_grid [dict get $resetx x]] $top]
    set x [expr {$x + [dict get $resetx width] + $gap}]
    set first 1
    foreach {name wsw wph wdn wdp data out} $cells {
        set cell [switch_cell $name $x $wsw $wph $wdn $wdp $data FLT VREFP VREFN $first]
        if {$first} {set flt_left [switch_x $x 2 l]}
        set flt_right [switch_x $x 2 l]
        set row_pin($out) [list [switch_grid [dict get $cell out]] $top]
        set x [expr {$x + [dict get $cell width] + $gap}]
        set first 0
    }
    switch_hline metal1 [switch_level flt] [expr {$flt_left - 0.16}] [expr {$flt_right + 0.16}]

    # shield between the groups
    set shield [expr {max($x - $gap + 1.6, $upper_span + 0.5)}]
    switch_vss_tie $shield 1.0
    set row_pin(rail_VSS) [list [switch_grid $shield] $top]
    switch_vdd_tie [expr {$shield + 1.0}]
    set x [expr {$shield + 1.5}]

    # calibration group and trim bank
    foreach {name wsw wph wdn wdp data hi lo out} {
        s5  0.84  0.42 0.42 0.84 D5   VREFP VREFN b5
        s0  0.84  0.42 0.42 0.84 D0   VREFP VREFN b0
        s1  1.68  0.84 0.42 0.84 D1   VREFP VREFN b1
        s2  3.36  1.68 0.84 1.68 D2   VREFP VREFN b2
        s3  6.72  3.36 0.84 1.68 D3   VREFP VREFN b3
        s4  13.44 6.72 1.68 3.36 D4   VREFP VREFN b4
        st  0.84  0.42 0.42 0.84 TERM VREFP VREFN bt
        sc0 0.42  1    0.42 0.84 T0   Y     VREFP tc0
        sc1 0.42  1    0.42 0.84 T1   Y     VREFP tc1
        sc2 0.84  1    0.42 0.84 T2   Y     VREFP tc2
        sc3 1.68  2    0.42 0.84 T3   Y     VREFP tc3
    } {
        set cell [switch_cell $name $x $wsw $wph $wdn $wdp $data VSS $hi $lo]
        set row_pin($out) [list [switch_grid [dict get $cell out]] $top]
        if {$hi eq "Y"} {
            set row_pin(y_trim[string index $name 2]) [list [switch_grid [dict get $cell hi]] $top]
        }
        set x [expr {$x + [dict get $cell width]}]
    }
    set resety [switch_resety ry $x]
    set row_pin(y_reset) [list [switch_grid [dict get $resety out]] $top]
    set x [expr {$x + [dict get $resety width]}]

    # row ends
    switch_vss_tie 0.6
    switch_vdd_tie 1.4
    set row_pin(rail_VSS_left) [list 0.6 $top]
    switch_vss_tie [expr {$x + 0.6}]
    switch_vdd_tie [expr {$x + 1.4}]
    set row_pin(rail_VSS_right) [list [switch_grid [expr {$x + 0.6}]] $top]
    set row_width [switch_grid [expr {$x + 2.0}]]
    set row_top $top
    switch_rails 0 $row_width

    # labels
    foreach {name rail} {VSS vss_a VDD vdd_b VREFN vrefn VREFP vrefp} {
        switch_label $name metal1 0.3 [switch_level $rail]
    }
    foreach net {b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 bt tc0 tc1 tc2 tc3} {
        lassign $row_pin($net) px py
        switch_label $net metal2 $px [expr {$py - 0.3}]
    }
}
