# ============================================================================
# padtrim_core.tcl    drawn core: MIM array, switch row, routes
# ============================================================================

# A run that stops early must leave no GDS behind
file delete -force padtrim_core.gds
cellname rename (UNNAMED) padtrim_core
select top cell
edit

# ----------------------------------------------------------------------------
# Drawing helpers (um, on the 5 nm grid)
# ----------------------------------------------------------------------------

# Boxes are given in internal units (5 nm), which Magic reads several
# times faster than values in um.
units internal
proc grid {value} {return [expr {round($value * 200.0)}]}
proc um {value} {return [expr {[grid $value] / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y dx dy} {rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]}

proc hbar {layer y x1 x2 {width 0.26}} {
    rect $layer $x1 [expr {[height $y] - $width / 2.0}] $x2 [expr {[height $y] + $width / 2.0}]
}

proc vbar {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2.0}] [height $y1] [expr {$x + $width / 2.0}] [height $y2]
}

# Contacts with their metal pads, long in y (v) or in x (h)
proc via {kind x y {long v}} {
    lassign [expr {$long eq "v" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    set pads [dict create \
        mcon   [list viali 0.085 0.085 metal1 $dx $dy] \
        via1   [list metal1 $dx $dy metal2 $dx $dy via1 0.13 0.13] \
        stack  [list viali 0.085 0.085 metal1 $dx $dy metal2 $dx $dy via1 0.13 0.13] \
        via2   {via2 0.14 0.14} \
        via3   {via3 0.16 0.16} \
        via4   {via4 0.6 0.6}]
    foreach {layer half_x half_y} [dict get $pads $kind] {pad $layer $x $y $half_x $half_y}
}

proc put_label {name layer x y {half 0}} {
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    label $name c $layer
}

# Kit device with its cell's lower left at (x, y). The generator runs once a
# parameter set, since each run takes tens of milliseconds, and later
# instances are copies of its cell.
proc place {name device x y args} {
    global generated
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    set key [list $device {*}$args]
    if {[info exists generated($key)]} {
        getcell $generated($key)
        identify $name
    } else {
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        set generated($key) [instance list celldef $name]
    }
}

# ----------------------------------------------------------------------------
# Switch row cells
# ----------------------------------------------------------------------------

# Heights above the row's lower edge
array set level {
    flt       0.63    vss_a     1.6     track_a1  4.275   track_a2  4.83
    vdd_b     9.1     track_b1  13.47   track_b2  13.92   track_b3  14.37
    track_b4  14.825  vss_c     17.5    jog_1     18.3    jog_2     18.75
    jog_3     19.2    band      19.75   out_bar   19.96   side_bar  27.18
    vdd_d     28.1    vrefn     29.65   vrefp     31.3    top       32.5
}

# Logic rows: drain pad, jumper, source rail end, diffusion edge, direction
array set row {
    na  {3.7    3.79   1.9   4.0    -1}
    pa  {5.45   5.65   8.8   5.15    1}
    pb  {12.85  12.65  9.4   13.15  -1}
    nb  {15.4   15.31  17.2  15.1    1}
}

# A level, a row's drain pad, or a number
proc height {value} {
    if {[info exists ::level($value)]} {return $::level($value)}
    if {[info exists ::row($value)]} {return [lindex $::row($value) 0]}
    return $value
}

# Gate (c), strips (l, r) or free met2 slot (g) of columns in a cell at x0
proc slot {x0 args} {
    set xs {}
    foreach {columns side} $args {
        foreach j $columns {lappend xs [expr {$x0 + 0.66 + 1.32 * $j + [dict get {l -0.22 c 0.0 r 0.22 g 0.66} $side]}]}
    }
    return $xs
}

# MOSFET with its diffusion's lower left at (x, y). The offsets are the
# generator's, which past one finger at l = 0.15 alternates the gate
# contacts, bottom on even fingers.
proc mosfet {name type w l nf x y gates} {
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set top [expr {$alternate || $gates eq "top"}]
    set bottom [expr {$alternate || $gates eq "bottom"}]
    lassign [expr {$type eq "nfet_01v8" ? {0.0 0.275 0.13 0.44} : {0.18 0.32 0.31 0.5}}] well contact bare contacted
    set pitch [expr {$l >= 0.26 ? $l + 0.29 : $nf > 1 ? 0.48 : 0.44}]
    place $name $type [expr {$x - $well}] [expr {$y - ($bottom ? $contacted : $bare)}] \
        w $w l $l nf $nf topc $top botc $bottom guard 0 viasrc 0 viadrn 0 viagate 0

    set device [dict create strips [expr {$x + 0.145}] low {} high {} right [expr {$x + 0.29 + $nf * $pitch}] \
        low_y [expr {$y - $contact}] high_y [expr {$y + $w + $contact}] half [expr {max(0.085, ($l - 0.16) / 2.0) + 0.08}]]
    for {set k 0} {$k < $nf} {incr k} {
        dict lappend device strips [expr {$x + 0.145 + ($k + 1) * $pitch}]
        dict lappend device [expr {($alternate ? $k % 2 : $top) ? "high" : "low"}] [expr {$x + 0.145 + ($k + 0.5) * $pitch}]
    }
    return $device
}

# NMOS and PMOS on one gate, sources (row, strip) to their rails, jumpers to
# the next column, drains up to met2
proc column {name x0 j rows wn wp sources jumpers drains} {
    set xc [slot $x0 $j c]
    set gate {}
    foreach row_name $rows {
        lassign $::row($row_name) drain jumper rail edge sign
        set n [string match n* $row_name]
        set w [expr {$n ? $wn : $wp}]
        mosfet $name[string index $row_name 0] [expr {$n ? "nfet_01v8" : "pfet_01v8"}] $w 0.15 1 \
            [expr {$xc - 0.365}] [expr {$sign > 0 ? $edge : $edge - $w}] [expr {$sign > 0 ? "bottom" : "top"}]
        lappend gate [expr {$edge - $sign * ($n ? 0.19 : 0.235)}]
        if {[dict exists $sources $row_name]} {
            vbar locali [slot $x0 $j [dict get $sources $row_name]] $rail [expr {$edge + $sign * $w / 2.0}] 0.17
        }
        if {$row_name in $jumpers} {
            hbar locali $jumper [expr {[slot $x0 $j r] - 0.085}] [expr {[slot $x0 [expr {$j + 1}] l] + 0.085}] 0.17
        }
        if {$row_name in $drains} {via stack [slot $x0 $j r] $drain}
    }
    vbar locali $xc {*}$gate 0.33
    if {[llength $drains] == 2} {riser [slot $x0 $j r] {*}$drains}
}

# Met1 track, its vias and gate contacts, optionally met2 between two vias
proc track {y vias gates {bar 0}} {
    set xs [concat $vias $gates]
    hbar metal1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    foreach x $vias {via via1 $x [height $y] h}
    foreach x $gates {via mcon $x [height $y] h}
    if {$bar} {hbar metal2 $y {*}[lrange $vias 0 1]}
}

proc riser {x y1 y2 {width 0.26}} {
    lassign [lsort -real [list [height $y1] [height $y2]]] bottom top
    vbar metal2 $x [expr {$bottom - 0.16}] [expr {$top + 0.16}] $width
}

# Control pin at the lower edge
proc input_pin {name x top} {
    riser $x 0.16 $top
    put_label $name metal2 $x 0.15 0.05
}

proc tap {type x1 x2 y} {
    rect ${type}subdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    foreach layer [list ${type}subdiffcont viali] {hbar $layer $y [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.17}
}

# Band device, gate contacts in one li bar (a ring where they alternate),
# fed from a met2 line over a jog track
proc band_device {name type w l nf left {line ""} {jog ""} {drop 0}} {
    set device [mosfet $name $type $w $l $nf $left [height band] bottom]
    dict with device {}
    set outer $right
    set bar_end [expr {[lindex $low end] + $half}]
    if {[llength $high]} {
        set outer [expr {$right + 0.28}]
        set bar_end $outer
        hbar locali $high_y [expr {[lindex $high 0] - $half}] $outer 0.17
        rect locali [expr {$right + 0.11}] [expr {$low_y - 0.085}] $outer [expr {$high_y + 0.085}]
    }
    hbar locali $low_y [expr {[lindex $low 0] - $half}] $bar_end 0.17

    if {$line ne ""} {
        set drop [expr {max([lindex $low end], $drop)}]
        if {$drop > [lindex $low end]} {hbar locali $low_y [lindex $low end] [expr {$drop + 0.085}] 0.17}
        rect locali [expr {$drop - 0.085}] [expr {[height $jog] - 0.085}] [expr {$drop + 0.085}] $low_y
        track $jog $line $drop
    }
    return [dict replace $device outer $outer]
}

# Side strips to a reference rail or a stub at the row top
proc side_exit {strips x target} {
    hbar metal1 side_bar [expr {[lindex $strips 0] - 0.13}] [expr {[lindex $strips end] + 0.13}]
    via via1 $x [height side_bar]
    if {$target in {VREFP VREFN}} {
        via via1 $x [height [string tolower $target]]
        riser $x side_bar [string tolower $target]
    } else {
        vbar metal2 $x [expr {[height side_bar] - 0.16}] top 0.5
    }
}

# Transmission gates of one cell, in fingers of at most 6.72 um, OUT on the
# even strips. The PMOS share an n-well island, and OUT leaves between the
# island and the NMOS.
proc band {x0 devices hi lo} {
    set y [height band]
    set x [expr {$x0 + 0.5}]
    set island_left [expr {$x - 0.2}]
    set island_right ""
    set out_strips {}
    set hi_strips {}
    foreach {name type w l side line jog drop} $devices {
        if {$type eq "nfet_01v8" && $island_right eq ""} {
            set island_right [expr {$previous + 0.2}]
            set out_x [expr {$island_right + 0.6}]
            set x [expr {$island_right + 0.7}]
        }
        set nf [expr {int(ceil($w / 6.72 - 1e-6))}]
        set finger [expr {$w / $nf}]
        set device [band_device $name $type $finger $l $nf $x $line $jog $drop]
        set odd {}
        set k 0
        foreach strip [dict get $device strips] {
            vbar viali $strip [expr {$y + 0.06}] [expr {$y + $finger - 0.06}] 0.17
            if {[incr k] % 2} {
                lappend out_strips $strip
                vbar metal1 $strip $y [expr {$y + $finger}]
            } else {
                lappend odd $strip
                vbar metal1 $strip $y [expr {[height side_bar] + 0.13}]
            }
        }
        if {$side eq "hi"} {lappend hi_strips {*}$odd} else {side_exit $odd [lindex $odd end] $lo}
        set previous [dict get $device right]
        set outer [dict get $device outer]
        set x [expr {$outer + ($outer > $previous ? 0.45 : 0.3)}]
    }
    set hi_strips [lsort -real $hi_strips]
    side_exit $hi_strips [lindex $hi_strips 0] $hi

    rect nwell $island_left [expr {$y - 0.55}] $island_right [expr {[height vdd_d] + 0.45}]
    tap n [expr {$island_left + 0.25}] [expr {$island_right - 0.25}] [height vdd_d]
    foreach strip $out_strips {via via1 $strip [height out_bar]}
    hbar metal2 out_bar [expr {[lindex $out_strips 0] - 0.13}] [expr {[lindex $out_strips end] + 0.13}]
    vbar metal2 $out_x out_bar top 0.5
    return [dict create out $out_x hi [lindex $hi_strips 0] right $outer]
}

# Bottom-plate switch. Drivers wider than one row take two columns.
proc switch_cell {name x0 wsw wph wdn wdp data off hi lo {pin 0}} {
    if {$wdn > 1.68} {
        lassign {2 {4 5} {6 7} {3 4} {5 6}} k low_drivers low_outputs high_drivers high_outputs
    } else {
        lassign {1 4 5 3 4} k low_drivers low_outputs high_drivers high_outputs
    }
    set wn [expr {$wdn / $k}]
    set wp [expr {$wdp / $k}]
    set lon [lindex $low_outputs end]
    set hon [lindex $high_outputs end]

    # data inverter, low NOR3, el and elb
    foreach {part j wp_logic sources jumpers drains} {
        inv  0  0.84  {na l pa l}  {}       {na pa}
        ld   1  1.26  {na l pa l}  {na pa}  {na}
        lf   2  1.26  {na r}       {pa}     {}
        lh   3  1.26  {na l}       {}       {na pa}
    } {
        column ${name}_$part $x0 $j {na pa} 0.42 $wp_logic $sources $jumpers $drains
    }
    foreach j [concat $low_drivers $low_outputs] {
        column ${name}_l$j $x0 $j {na pa} $wn $wp {na l pa l} {} {na pa}
    }
    track track_a1 [slot $x0 0 l] [slot $x0 {0 1} c]
    track track_a1 [slot $x0 2 l] [slot $x0 2 c]
    track track_a1 [slot $x0 3 g] [slot $x0 3 c]
    track track_a1 [slot $x0 4 g $low_drivers r] [slot $x0 $low_outputs c] 1
    track track_a2 [slot $x0 0 r 0 g] {} 1
    track track_a2 [slot $x0 {1 3} r] [slot $x0 $low_drivers c]
    if {$k > 1} {track track_a2 [slot $x0 $low_outputs r] {}}

    # high NOR3, eh and ehb
    foreach {part j sources jumpers drains} {
        hd  0  {pb l nb l}  {pb nb}  {nb}
        hf  1  {nb r}       {pb}     {}
        hl  2  {nb l}       {}       {pb nb}
    } {
        column ${name}_$part $x0 $j {pb nb} 0.42 1.26 $sources $jumpers $drains
    }
    foreach j [concat $high_drivers $high_outputs] {
        column ${name}_h$j $x0 $j {pb nb} $wn $wp {pb l nb l} {} {pb nb}
    }
    track track_b1 [slot $x0 0 g] [slot $x0 0 c]
    track track_b1 [slot $x0 2 l] [slot $x0 1 c]
    track track_b1 [slot $x0 $high_drivers r] [slot $x0 $high_outputs c]
    track track_b2 [slot $x0 {0 2} r] [slot $x0 $high_drivers c]
    track track_b3 [slot $x0 $lon r] [slot $x0 2 c]
    track track_b4 [slot $x0 3 g $high_outputs r] {}

    # pins and lines
    input_pin $data [slot $x0 0 l] track_a1
    set off_rail [expr {$off eq "VSS" ? "vss_a" : "flt"}]
    via via1 [slot $x0 2 l] [height $off_rail]
    if {$pin} {input_pin FLT [slot $x0 2 l] track_b1} else {riser [slot $x0 2 l] $off_rail track_b1}
    riser [slot $x0 1 r] na track_a2
    riser [slot $x0 0 r] nb track_b2
    riser [slot $x0 0 g] track_a2 track_b1
    riser [slot $x0 3 g] track_a1 track_b4
    riser [slot $x0 4 g] track_a1 jog_2
    riser [slot $x0 $lon r] pa jog_1
    riser [slot $x0 3 r] nb jog_1
    riser [slot $x0 $hon r] nb jog_3

    # The lon drop stays clear of the ehb line, which shares its jog track.
    set cell [band $x0 [list \
        ${name}_ms4 pfet_01v8     $wsw 0.15 lo [slot $x0 4 g]    jog_2 0 \
        ${name}_ms2 pfet_01v8_lvt $wph 0.35 hi [slot $x0 3 r]    jog_1 0 \
        ${name}_ms1 nfet_01v8     $wsw 0.15 hi [slot $x0 $hon r] jog_3 0 \
        ${name}_ms3 nfet_01v8     $wsw 0.15 lo [slot $x0 $lon r] jog_1 [expr {[slot $x0 3 r] + 0.6}]] $hi $lo]
    set width [expr {1.32 * (4 + 2 * $k)}]
    while {$x0 + $width < [dict get $cell right] + 0.3} {set width [expr {$width + 1.32}]}
    return [dict replace $cell width $width]
}

# Reset of X
proc reset_x {x0} {
    foreach j {0 1} {column rx_d$j $x0 $j {na pa} 0.42 0.84 {na l pa l} {} {na pa}}
    column rx_g0 $x0 0 {pb nb} 0.42 0.84 {nb l pb l} {pb} {nb}
    column rx_g1 $x0 1 {pb nb} 0.42 0.84 {nb l} {} {pb nb}
    track track_a1 [slot $x0 0 l] [slot $x0 0 c]
    track track_a1 [slot $x0 1 r 1 g] {} 1
    track track_a2 [slot $x0 0 r] [slot $x0 1 c]
    track track_b1 [slot $x0 0 l] [slot $x0 0 c]
    track track_b2 [slot $x0 {0 1} r] {}
    track track_b3 [slot $x0 1 g] [slot $x0 1 c]
    input_pin RSTX [slot $x0 0 l] track_b1
    riser [slot $x0 0 r] nb track_b2
    riser [slot $x0 1 g] track_a1 jog_2
    riser [slot $x0 1 r] nb jog_1

    # guard, series and long devices on mid
    set y [height band]
    set fb [slot $x0 1 l]
    set guard [band_device rx_ms3 nfet_01v8 0.42 0.15 1 [expr {$fb - 0.145}] [slot $x0 1 r] jog_1]
    set series [band_device rx_ms2 nfet_01v8 1 0.15 1 [expr {[dict get $guard right] + 0.3}] [slot $x0 1 g] jog_2]
    set long [band_device rx_ms1 nfet_01v8 1 0.5 1 [expr {[dict get $series right] + 0.3}]]
    hbar locali [dict get $series low_y] [dict get $series low] [dict get $long low] 0.17
    input_pin FB $fb [expr {$y + 0.21}]
    via stack $fb [expr {$y + 0.21}]

    # mid in li
    lassign [dict get $series strips] mid vrefn
    lassign [dict get $long strips] long_mid x
    set joint [expr {$y + 1.3}]
    hbar locali [expr {$y + 0.21}] [expr {[lindex [dict get $guard strips] 1] - 0.085}] [expr {$mid + 0.085}] 0.17
    vbar locali $mid [expr {$y + 0.5}] [expr {$joint + 0.085}] 0.17
    vbar locali $long_mid [expr {$y + 0.5}] [expr {$joint + 0.085}] 0.17
    hbar locali $joint [expr {$mid - 0.085}] [expr {$long_mid + 0.085}] 0.17

    # VREFN and X
    foreach strip [list $vrefn $x] {vbar viali $strip [expr {$y + 0.06}] [expr {$y + 0.94}] 0.17}
    vbar metal1 $vrefn $y [expr {[height side_bar] + 0.16}]
    side_exit $vrefn $vrefn VREFN
    vbar metal1 $x $y [expr {$y + 1.0}]
    via via1 $x [expr {$y + 0.5}]
    vbar metal2 $x [expr {$y + 0.34}] top 0.5
    return $x
}

# Reset of Y
proc reset_y {x0} {
    foreach j {0 1} {column ry_d$j $x0 $j {na pa} 0.42 0.84 {na l pa l} {} {na pa}}
    track track_a1 [slot $x0 0 l] [slot $x0 0 c]
    track track_a2 [slot $x0 0 r 0 g] [slot $x0 1 c] 1
    input_pin RSTY [slot $x0 0 l] track_a1
    riser [slot $x0 0 g] track_a2 jog_1
    riser [slot $x0 1 r] pa jog_2
    return [dict get [band $x0 [list \
        ry_ms2 pfet_01v8 1.68 0.15 hi [slot $x0 0 g] jog_1 0 \
        ry_ms1 nfet_01v8 1.68 0.15 hi [slot $x0 1 r] jog_2 0] VREFP VREFP] out]
}

# Rail ties
proc rail_ties {x width spacing} {
    set vdd_x [expr {$x + $spacing}]
    foreach dy {-0.2 0.2} {
        foreach rail {vss_a vss_c} {via via1 $x [expr {[height $rail] + $dy}] h}
        foreach rail {vdd_b vdd_d} {via via1 $vdd_x [expr {[height $rail] + $dy}] h}
    }
    vbar metal2 $x [expr {[height vss_a] - 0.45}] vrefp $width
    vbar metal2 $x vrefp top 0.5
    vbar metal2 $vdd_x [expr {[height vdd_b] - 0.45}] [expr {[height vdd_d] + 0.45}] 0.5
    lappend ::pins VSS $x
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------

# X reset and upper bits, spread under the upper group
set upper_cells {
    s10  26.88  13.44  3.36  6.72  D10  b10
    s9   13.44  6.72   1.68  3.36  D9   b9
    s8   6.72   3.36   0.84  1.68  D8   b8
    s7   3.36   1.68   0.84  1.68  D7   b7
    s6   1.68   0.84   0.42  0.84  D6   b6
}
set upper_span 105.0
set x 2.0
set used 5.28
foreach {name wsw wph wdn wdp data out} $upper_cells {
    set used [expr {$used + 1.32 * (($wdn > 1.68 ? 8 : 6) + ($wsw > 6.72 ? 1 : 0))}]
}
set gap [expr {floor(($upper_span - $x - $used) / 6.0 * 100.0) / 100.0}]

set x_reset [reset_x $x]
set pins [list X $x_reset]
set x [expr {$x + 5.28 + $gap}]
foreach {name wsw wph wdn wdp data out} $upper_cells {
    set cell [switch_cell $name $x $wsw $wph $wdn $wdp $data FLT VREFP VREFN [expr {$name eq "s10"}]]
    lappend flt_lines [slot $x 2 l]
    lappend pins $out [dict get $cell out]
    set x [expr {$x + [dict get $cell width] + $gap}]
}
hbar metal1 flt [expr {[lindex $flt_lines 0] - 0.16}] [expr {[lindex $flt_lines end] + 0.16}]

# VSS shield, then the calibration group packed
set shield [expr {max($x - $gap + 1.6, $upper_span + 0.5)}]
rail_ties $shield 1.0 1.0
set x [expr {$shield + 1.5}]
foreach {name wsw wph wdn wdp data hi lo out} {
    s5   0.84   0.42  0.42  0.84  D5    VREFP  VREFN  b5
    s0   0.84   0.42  0.42  0.84  D0    VREFP  VREFN  b0
    s1   1.68   0.84  0.42  0.84  D1    VREFP  VREFN  b1
    s2   3.36   1.68  0.84  1.68  D2    VREFP  VREFN  b2
    s3   6.72   3.36  0.84  1.68  D3    VREFP  VREFN  b3
    s4   13.44  6.72  1.68  3.36  D4    VREFP  VREFN  b4
    st   0.84   0.42  0.42  0.84  TERM  VREFP  VREFN  bt
    sc0  0.42   1     0.42  0.84  T0    Y      VREFP  tc0
    sc1  0.42   1     0.42  0.84  T1    Y      VREFP  tc1
    sc2  0.84   1     0.42  0.84  T2    Y      VREFP  tc2
    sc3  1.68   2     0.42  0.84  T3    Y      VREFP  tc3
    sch  0.42   1     0.42  0.84  TH    Y      VREFP  tch
} {
    set cell [switch_cell $name $x $wsw $wph $wdn $wdp $data VSS $hi $lo]
    lappend pins $out [dict get $cell out]
    if {$hi eq "Y"} {lappend pins Y [dict get $cell hi]}
    set x [expr {$x + [dict get $cell width]}]
}
set y_reset [reset_y $x]
lappend pins Y $y_reset
set x [expr {$x + 3.96}]

# row ends, rails and labels
rail_ties 0.6 0.5 0.8
rail_ties [expr {$x + 0.6}] 0.5 0.8
set row_width [um [expr {$x + 2.0}]]
foreach {rail width} {vss_a 1.0 vdd_b 1.0 vss_c 1.0 vdd_d 1.0 vrefn 1.2 vrefp 1.2} {
    hbar metal1 $rail 0 $row_width $width
}
foreach {type rail} {p vss_a p vss_c n vdd_b} {tap $type 0.3 [expr {$row_width - 0.3}] [height $rail]}
rect nwell 0 [expr {[lindex $row(pa) 3] - 0.5}] $row_width [expr {[lindex $row(pb) 3] + 0.5}]
foreach {name rail} {VSS vss_a VDD vdd_b VREFN vrefn VREFP vrefp} {
    put_label $name metal1 0.3 [height $rail] 0.05
}
foreach {net x} $pins {
    if {$net ni {X Y VSS}} {put_label $net metal2 [um $x] [expr {[height top] - 0.3}] 0.05}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Columns are mirrored in pairs, so that a unit's via3 strip faces another
# strip and never a top plate. capm.11 keeps other met3 1.34 um from a capm.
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

# Calibration group, termination (t) and bridge (B) at the centre
set cal_columns {
    {4 4 4 4 4 4}
    {3 3 3 3 4 4}
    {2 2 0 5 1 D}
    {D 1 t B 2 2}
    {4 4 3 3 3 3}
    {4 4 4 4 4 4}
}

# Trim plates, bottom to top, right of the calibration ring. The half-step
# plate takes the end four sites below the bridge and nearest the buses, so
# that its line is short and runs along no other trim line.
set trim_column {tch tc3 tc3 tc3 tc3 tc2 tc2 tc1 tc0}

# MIM sizes (um), as in the schematic
set bridge_size 7.56
set trim_size   {tc0 5.46 tc1 7.79 tc2 7.79 tc3 7.79 tch 3.50}

# Columns with the via3 strip on the left
set mirrored_columns {2 4 6 8 11 13 15}

# Common centroid check
proc check_centroid {columns singles} {
    set turned [lreverse [lmap column $columns {lreverse $column}]]
    foreach here [concat {*}$columns] there [concat {*}$turned] {
        if {$here ni $singles && $here ne $there} {error "a half turn takes bit $here onto bit $there"}
    }
}
check_centroid $upper_columns {}
check_centroid $cal_columns {0 5 t B}

# Sites {kind top bottom}, dummy rings sharing column 9
for {set i 0} {$i <= 16} {incr i} {
    for {set j 0} {$j <= ($i <= 9 ? 9 : 7)} {incr j} {set site($i,$j) {dummy VSS VSS}}
}
foreach {columns i} [list $upper_columns 1 $cal_columns 10] {
    foreach column $columns {
        set j 1
        foreach code $column {
            switch -- $code {
                D       {}
                B       {set site($i,$j) {bridge X Y}; set bridge_site [list $i $j]}
                t       {set site($i,$j) {unit Y bt}}
                default {set site($i,$j) [list unit [expr {$code >= 5 ? "X" : "Y"}] b$code]}
            }
            if {$code in {5 B}} {lappend x_drops $i $j}
            incr j
        }
        incr i
    }
}
for {set j 0} {$j < [llength $trim_column]} {incr j} {set site(17,$j) [list trim [lindex $trim_column $j] VSS]}

# Site centres. The trim column sits 0.3 um further out, so that its
# mirrored cells do not overlap the ring's.
proc centre_x {i} {return [expr {($i + 0.5) * $::pitch + ($i == 17 ? 0.3 : 0.0)}]}
proc centre_y {j} {return [expr {$::origin_y + ($j + 0.5) * $::pitch}]}
proc gap_y {j} {return [expr {[centre_y $j] + $::pitch / 2.0}]}

# Site geometry
proc half_size {i j} {
    lassign $::site($i,$j) kind top
    if {$kind eq "bridge"} {return [expr {$::bridge_size / 2.0}]}
    if {$kind eq "trim"} {return [expr {[dict get $::trim_size $top] / 2.0}]}
    return 3.5
}

# Bit 5 turns its strip to its Y neighbour, the bridge away from bit 5
proc is_mirrored {i j} {
    lassign $::site($i,$j) kind top bottom
    if {$kind eq "trim" || $bottom eq "b5"} {return 1}
    if {$kind eq "bridge" || $kind eq "dummy" && $i in {0 9 16}} {return 0}
    return [expr {$i in $::mirrored_columns}]
}

proc plate {i j} {
    set a [half_size $i $j]
    lassign [expr {[is_mirrored $i $j] ? {1.66 0.2} : {0.2 1.66}}] left right
    set x [centre_x $i]
    set y [centre_y $j]
    return [list [expr {$x + (-$a - $left)}] [expr {$y + (-$a - 0.2)}] [expr {$x + ($a + $right)}] [expr {$y + ($a + 0.2)}]]
}

# Top plates join across the gaps on the side away from the strips
proc bridge_x {i} {return [expr {[centre_x $i] + ($i in $::mirrored_columns ? 2.6 : -2.6)}]}

proc top_of {i j} {return [expr {[info exists ::site($i,$j)] ? [lindex $::site($i,$j) 1] : ""}]}
proc is_ground {i j} {return [expr {[info exists ::site($i,$j)] && [lindex $::site($i,$j) 2] eq "VSS"}]}
proc contact_half {i j} {return [expr {[half_size $i $j] - 0.195}]}

# ----------------------------------------------------------------------------
# Channel and bottom plates
# ----------------------------------------------------------------------------

# Buses from the top down, the two groups parted by VSS. Inside a group a
# bus lies below every track that would otherwise meet its pin's drop.
set bus_order {b8 b7 b6 b10 b9 X VSS Y tc0 tc1 tc2 tc3 tch bt b4 b3 b2 b1 b0 b5}
set cursor [expr {[height top] + 1.2}]
foreach net [lreverse $bus_order] {
    set bus_width($net) [expr {$net eq "VSS" ? 1.0 : 0.5}]
    set bus_y($net) [expr {$cursor + $bus_width($net) / 2.0}]
    set cursor [expr {$cursor + $bus_width($net) + 0.5}]
}

# VSS strip under the array
set strip_bottom [expr {$cursor + 0.1}]
set strip_via_y [expr {$strip_bottom + 0.45}]
set origin_y [expr {$strip_bottom + 0.8 + 3.7 - $pitch / 2.0}]
rect metal3 [expr {[centre_x 0] - 3.7}] $strip_bottom [expr {[centre_x 17] + 4.095}] [expr {$strip_bottom + 0.9}]

# row pins
foreach {net x} $pins {
    set x [um $x]
    vbar metal2 $x top [expr {$bus_y($net) + 0.2}] 0.5
    via via2 $x $bus_y($net)
    lappend bus_reach($net) $x
}

# VSS ties and the shields of the upper columns
foreach x [list [expr {[centre_x 0] - 2.7}] [centre_x 9] [centre_x 16]] {
    vbar metal2 $x [expr {$bus_y(VSS) - 0.2}] [expr {$strip_via_y + 0.2}] 0.3
    via via2 $x $strip_via_y
    via via2 $x $bus_y(VSS)
    lappend bus_reach(VSS) $x
}
for {set i 1} {$i <= 8} {incr i} {
    set x [expr {[centre_x $i] + ($i in $mirrored_columns ? -3.5 : 3.5)}]
    for {set j 1} {$j <= 8} {incr j} {if {[top_of $i $j] eq "X"} {set top $j}}
    vbar metal2 $x [expr {$strip_via_y - 0.2}] [centre_y $top] 0.3
    via via2 $x $strip_via_y
}

# Bottom-plate tracks, offset from the column centre. Every unit has one met3
# tab of the same shape onto its track and is never joined to another on
# met3, so each bit sees the same parasitic per unit. Tracks keep 0.7 um from
# other nets' row pins, and in the upper group the VSS shield takes the place
# nearest the X contacts, which would add about 0.1 fF a column.
set tracks {
    1   {b10 4.85}
    2   {b8 -4.4   b7 -3.95  b6 -4.85}
    3   {b9 4.85}
    4   {b10 -4.85}
    5   {b10 4.85}
    6   {b9 -4.85}
    7   {b8 4.85   b7 4.4    b6 3.95}
    8   {b10 -4.85}
    10  {b4 3.6}
    11  {b3 -4.8   b4 -4.2}
    12  {b2 4.8    b0 4.2    b5 3.0    b1 3.6}
    13  {b2 -4.8   b1 -3.0   bt -2.4}
    14  {b3 4.8    b4 4.2}
    15  {b4 -4.8}
}
foreach {i nets} $tracks {
    foreach {net offset} $nets {
        set x [expr {[centre_x $i] + $offset}]
        for {set j 1} {$j <= 8} {incr j} {
            if {![info exists site($i,$j)] || [lindex $site($i,$j) 2] ne $net} continue
            set capm_bottom [expr {[centre_y $j] - [half_size $i $j]}]
            rect metal3 [expr {$x - 0.2}] [expr {$capm_bottom - 0.45}] [expr {$x + 0.2}] [expr {$capm_bottom - 0.1}]
            via via2 $x [expr {$capm_bottom - 0.25}]
        }
        vbar metal2 $x [expr {$bus_y($net) - 0.2}] [expr {$capm_bottom - 0.05}] 0.3
        via via2 $x $bus_y($net)
        lappend bus_reach($net) $x
    }
}

# ----------------------------------------------------------------------------
# Capacitors and grounds
# ----------------------------------------------------------------------------

# The generator's capm sits 0.73 um off its cell's centre, away from the
# strip.
foreach key [lsort -dictionary [array names site]] {
    lassign [split $key ,] i j
    lassign $site($key) kind top bottom
    set stem [dict get [list unit u[string range $bottom 1 end] bridge cb trim ct[string range $top 2 end] dummy dummy] $kind]
    set name [format %s_%02d $stem [expr {[incr count($stem)] - 1}]]
    set a [half_size $i $j]
    set mirror [is_mirrored $i $j]
    place $name cap_mim_m3_1 [expr {[centre_x $i] + ($mirror ? -0.73 : 0.73) - ($a + 0.93)}] \
        [expr {[centre_y $j] - ($a + 0.2)}] w [expr {2.0 * $a}] l [expr {2.0 * $a}]
    if {$mirror} {
        select cell $name
        sideways
    }
}
select clear

# Ground plates joined on met3, with the corner filled where four meet to
# close the notches of unequal plates
foreach key [array names site] {
    lassign [split $key ,] i j
    if {![is_ground $i $j]} continue
    set right [expr {$i + 1}]
    set up [expr {$j + 1}]
    lassign [plate $i $j] x1 y1 x2 y2
    if {[is_ground $right $j]} {
        lassign [plate $right $j] u1 v1 u2 v2
        rect metal3 [expr {$x2 - 0.1}] [expr {min($y1, $v1)}] [expr {$u1 + 0.1}] [expr {max($y2, $v2)}]
    }
    if {[is_ground $i $up]} {
        lassign [plate $i $up] u1 v1 u2 v2
        rect metal3 [expr {max($x1, $u1)}] [expr {$y2 - 0.1}] [expr {min($x2, $u2)}] [expr {$v1 + 0.1}]
    }
    if {[is_ground $right $j] && [is_ground $i $up] && [is_ground $right $up]} {
        rect metal3 [expr {max($x2, [lindex [plate $i $up] 2]) - 0.1}] \
            [expr {max($y2, [lindex [plate $right $j] 3]) - 0.1}] \
            [expr {min([lindex [plate $right $j] 0], [lindex [plate $right $up] 0]) + 0.1}] \
            [expr {min([lindex [plate $i $up] 1], [lindex [plate $right $up] 1]) + 0.1}]
    }

    # dummy top plate to its strip
    if {[lindex $site($key) 0] eq "dummy"} {
        set side [expr {[is_mirrored $i $j] ? -1.0 : 1.0}]
        hbar metal4 [centre_y $j] [expr {[centre_x $i] + $side * 3.2}] [expr {[centre_x $i] + $side * 4.76}] 1.0
    }
}

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------

# Top-plate stub into the gap above or below
proc stub {i j direction} {
    set y [centre_y $j]
    set contact [contact_half $i $j]
    if {$direction eq "up"} {
        vbar metal4 [bridge_x $i] [expr {$y + $contact - 0.1}] [expr {[gap_y $j] + 0.65}] 1.2
    } else {
        vbar metal4 [bridge_x $i] [expr {[gap_y [expr {$j - 1}]] - 0.65}] [expr {$y - $contact + 0.1}] 1.2
    }
}

# Neighbours of one net joined in each column, and rungs in the gaps listed
proc top_plate {net columns rows rung_gaps} {
    foreach i $columns {
        foreach j [lrange $rows 0 end-1] {
            if {[top_of $i $j] eq $net && [top_of $i [expr {$j + 1}]] eq $net} {
                stub $i $j up
                stub $i [expr {$j + 1}] down
            }
        }
    }
    foreach j $rung_gaps {
        hbar metal4 [gap_y $j] [expr {[bridge_x [lindex $columns 0]] - 0.6}] [expr {[bridge_x [lindex $columns end]] + 0.6}] 1.2
        foreach i $columns {
            if {[top_of $i $j] eq $net} {stub $i $j up}
            if {[top_of $i [expr {$j + 1}]] eq $net} {stub $i [expr {$j + 1}] down}
        }
    }
}

top_plate X {1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8} {}
top_plate Y {10 11 12 13 14 15} {1 2 3 4 5 6} {1 5}

# X on met5, down onto bit 5 and the bridge from above, so that it crosses
# no route of the calibration group. Magic allows no via4 over a MIM
# contact, so each via4 lands on met4 in a gap.
set x_row [gap_y 7]
set x_right [bridge_x 1]
for {set i 1} {$i <= 8} {incr i} {
    stub $i 7 up
    via via4 [bridge_x $i] $x_row
}
foreach {i j} $x_drops {
    set drop_x [expr {[centre_x $i] + ($i in $mirrored_columns ? 5.4 : -5.4)}]
    set y [gap_y $j]
    stub $i $j up
    hbar metal4 $y [expr {min($drop_x, [bridge_x $i]) - 0.65}] [expr {max($drop_x, [bridge_x $i]) + 0.65}] 1.3
    rect metal5 [expr {$drop_x - 0.8}] [expr {$y - 0.75}] [expr {$drop_x + 0.8}] $x_row
    via via4 $drop_x $y
    set x_right [expr {max($x_right, $drop_x)}]
}
hbar metal5 $x_row [expr {[bridge_x 1] - 0.8}] [expr {$x_right + 0.8}] 1.6

# bridge bottom plate to Y
lassign $bridge_site i j
hbar metal4 [centre_y $j] [expr {[centre_x $i] + 5.0}] [expr {[centre_x [expr {$i + 1}]] - [contact_half [expr {$i + 1}] $j] + 0.1}] 1.0

# X and Y down to their buses
proc drop_met5 {net i toward} {
    global bus_y bus_reach
    set x [bridge_x $i]
    set y [gap_y 1]
    set landing $bus_y($net)
    set via_x [expr {$x + ($toward < $x ? -1.2 : 1.2)}]
    rect metal5 [expr {$x - 0.8}] [expr {$landing - 0.75}] [expr {$x + 0.8}] [expr {$y + 0.75}]
    rect metal4 [expr {min($x - 0.65, $via_x - 0.25)}] [expr {$landing - 0.65}] [expr {max($x + 0.65, $via_x + 0.25)}] [expr {$landing + 0.65}]
    via via4 $x $y
    via via4 $x $landing
    via via3 $via_x $landing
    lappend bus_reach($net) $via_x $x
}
drop_met5 X 1 $x_reset
drop_met5 Y 15 $y_reset

# Trim plates, each code on its own met4 line, further out the higher its
# plates. The half-step line sits 1.85 um inside the tc3 line, which its
# small plate allows, since each fF between them moves its step by code.
set trim_x [centre_x 17]
set line_offset {tch 3.0 tc3 5.35 tc2 6.25 tc1 7.15 tc0 8.05}
set previous ""
for {set j 0} {$j < [llength $trim_column]} {incr j} {
    set net [lindex $trim_column $j]
    set y [centre_y $j]
    if {$net eq $previous} {
        vbar metal4 $trim_x [expr {[centre_y [expr {$j - 1}]] + 1.0}] [expr {$y - 1.0}] 3.0
    } else {
        set line_x [expr {$trim_x + [dict get $line_offset $net]}]
        hbar metal4 $y [expr {$trim_x + [contact_half 17 $j] - 0.1}] [expr {$line_x + 0.25}] 1.0
        rect metal4 [expr {$line_x - 0.25}] [expr {$bus_y($net) - 0.3}] [expr {$line_x + 0.25}] [expr {$y + 0.5}]
        via via3 $line_x $bus_y($net)
        lappend bus_reach($net) $line_x
        put_label $net metal4 $line_x [expr {$bus_y($net) + 0.5}]
    }
    set previous $net
}

# ----------------------------------------------------------------------------
# Buses, labels and output
# ----------------------------------------------------------------------------

foreach net $bus_order {
    set reach [lsort -real $bus_reach($net)]
    hbar metal3 $bus_y($net) [expr {[lindex $reach 0] - 0.5}] [expr {[lindex $reach end] + 0.5}] $bus_width($net)
    if {[string match b* $net]} {put_label $net metal3 [lindex $reach 0] $bus_y($net)}
}
put_label X metal4 [bridge_x 1] [gap_y 7]
put_label Y metal4 [bridge_x 15] [gap_y 1]

select top cell
puts "padtrim_core: [box size] internal units, buses $bus_order"
gds write padtrim_core.gds
quit -noprompt
