# ==============================================================================
# devices.tcl         Kit device cells with their terminal wiring
# ==============================================================================

# Lengths are in Magic's internal unit of 5 nm (magscale 1 2).
namespace eval coa {
    variable grid          200

    # columns and pads
    variable strap_pitch   140
    variable pad           38
    variable slot_gap      100
    variable source_bar    -120

    # capacitors and resistors
    variable cap_halo      280
    variable cap_lift      360
    variable res_segment   20.0

    # precision resistor implant as the full deck rebuilds it
    variable rpm_enclosure 40
    variable rpm_width     254
    variable rpm_to_ndiff  65
}

proc coa::units {microns} {
    variable grid
    return [expr {int(round($microns * $grid))}]
}

# ------------------------------------------------------------------------------
# Geometry records
# ------------------------------------------------------------------------------

# Operations are plain lists, kept in local coordinates and shifted as blocks
# are stacked: {paint layer x0 y0 x1 y1}, {kit proc x0 y0 x1 y1},
# {cell name instance x y} with x y the lower-left corner of the cell,
# {tap contact diffusion x0 y0 x1 y1} for a straight well tap, and
# {label name layer x y} for the name of a net.
proc coa::shift {operations dx dy} {
    set moved {}
    foreach operation $operations {
        switch [lindex $operation 0] {
            paint - kit {
                lassign $operation verb what x0 y0 x1 y1
                lappend moved [list $verb $what [expr {$x0 + $dx}] \
                    [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
            cell {
                lassign $operation verb name instance x y
                lappend moved [list $verb $name $instance [expr {$x + $dx}] \
                    [expr {$y + $dy}]]
            }
            label {
                lassign $operation verb name layer x y
                lappend moved [list $verb $name $layer [expr {$x + $dx}] [expr {$y + $dy}]]
            }
            tap {
                lassign $operation verb contact diffusion x0 y0 x1 y1
                lappend moved [list $verb $contact $diffusion [expr {$x0 + $dx}] \
                    [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
            default {error "layout: no shift for $operation"}
        }
    }
    return $moved
}

proc coa::shift_straps {straps dx dy} {
    set moved {}
    foreach strap $straps {
        lassign $strap net x y
        lappend moved [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $moved
}

proc coa::rect {layer x y half} {
    return [list paint $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]]
}

# Via stack from layer "from" up to metal3 at one point.
proc coa::stack {x y from} {
    variable pad
    set order  {li m1 m2 m3}
    set cuts   {mcon via1 via2}
    set halves {17 26 28}
    set first  [lsearch $order $from]
    set result {}
    for {set level $first} {$level < 4} {incr level} {
        if {[lindex $order $level] ne "li"} {
            lappend result [rect [lindex $order $level] $x $y $pad]
        }
    }
    for {set level $first} {$level < 3} {incr level} {
        lappend result [rect [lindex $cuts $level] $x $y [lindex $halves $level]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Bounding box of the paint of one layer inside an area of a loaded cell, or
# an empty list when there is none.
proc coa::find {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    if {$layer eq "*"} {
        select area
    } else {
        select area $layer
    }
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {return {}}
    lassign $found a b c d
    if {$a >= $c || $b >= $d} {return {}}
    return $found
}

proc coa::make_cell {generator args} {
    variable made
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$generator {*}$args]
    }
    return $made($key)
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# One multi-finger device in a slot, diffusion bottom at y = 0. Even strips
# are drains and odd strips sources; gates join on a metal1 bar over the top
# poly contacts, drains on a metal2 bar across the diffusion, and sources on a
# metal2 bar under the device. Each terminal leaves on its own metal3 column.
proc coa::mos_element {device} {
    variable strap_pitch
    variable pad
    variable slot_gap
    variable source_bar

    set model   [dict get $device model]
    set name    [dict get $device name]
    set width   [coa::microns [dict get $device w]]
    set length  [coa::microns [dict get $device l]]
    set fingers 1
    if {[dict exists $device nf]} {set fingers [expr {int([dict get $device nf])}]}
    set copies 1
    if {[dict exists $device m]} {set copies [expr {int([dict get $device m])}]}
    set finger_width [format %.3f [expr {round($width / $fingers * 200.0) / 200.0}]]
    set total [expr {$fingers * $copies}]
    lassign [dict get $device nets] drain gate source

    set cell [make_cell $model w $finger_width l [format %.3f $length] \
        nf $total m 1 guard 0 topc 1 botc 0]
    load $cell
    set polarity [expr {[string match *pfet* $model] ? "p" : "n"}]
    set gate_type [expr {[string match *lvt* $model] ? "${polarity}moslvt" : "${polarity}mos"}]

    # measured from the drawn cell
    set all [find * -100000 -100000 100000 100000]
    lassign $all bx0 by0 bx1 by1
    set channel [find $gate_type {*}$all]
    if {$channel eq {}} {error "layout: no $gate_type gate in $cell for $name"}
    lassign $channel gx0 gy0 gx1 gy1
    lassign [find m1 $bx0 [expr {$gy0 + 2}] $bx1 [expr {$gy1 - 2}]] sx0 - sx1 -
    lassign [find m1 $bx0 [expr {$gy0 + 2}] [expr {$gx0 - 1}] [expr {$gy1 - 2}]] \
        wx0 - wx1 -
    set strip [expr {$wx1 - $wx0}]
    set span  [expr {$sx1 - $sx0 - $strip}]
    if {$span % $total != 0} {error "layout: uneven finger pitch in $cell"}
    set pitch [expr {$span / $total}]
    lassign [find m1 $bx0 [expr {$gy1 + 1}] $bx1 $by1] px0 py0 px1 py1

    # slot and columns
    set slot [expr {max($bx1 - $bx0 + $slot_gap, 3 * $strap_pitch)}]
    set slot [expr {$slot + $slot % 2}]
    set dx   [expr {($slot - ($bx1 - $bx0)) / 2 - $bx0}]
    set dy   [expr {-$gy0}]
    set drain_column  [expr {$slot / 2 - $strap_pitch}]
    set gate_column   [expr {$slot / 2}]
    set source_column [expr {$slot / 2 + $strap_pitch}]

    set ops [list [list cell $cell $name [expr {$bx0 + $dx}] [expr {$by0 + $dy}]]]
    set drains  {}
    set sources {}
    for {set j 0} {$j <= $total} {incr j} {
        set x [expr {$sx0 + $strip / 2 + $j * $pitch + $dx}]
        if {$j % 2 == 0} {lappend drains $x} else {lappend sources $x}
    }

    # one finger: drain and source columns over their strips, off the gate
    if {$total == 1} {
        set drain_column  [expr {min($drain_column, [lindex $drains 0])}]
        set source_column [expr {max($source_column, [lindex $sources 0])}]
    }

    # gate bar
    set gate_y   [expr {$py0 + $dy + $pad}]
    set gate_top [expr {max($py1 + $dy, $py0 + $dy + 2 * $pad)}]
    lappend ops [list paint m1 [expr {min($px0 + $dx, $gate_column - $pad)}] \
        [expr {$py0 + $dy}] [expr {max($px1 + $dx, $gate_column + $pad)}] $gate_top]
    lappend ops {*}[stack $gate_column $gate_y m1]

    # drain bar
    set drain_y [expr {($gy1 - $gy0) / 2}]
    set low  [expr {min([tcl::mathfunc::min {*}$drains], $drain_column) - $pad}]
    set high [expr {max([tcl::mathfunc::max {*}$drains], $drain_column) + $pad}]
    lappend ops [list paint m2 $low [expr {$drain_y - $pad}] $high [expr {$drain_y + $pad}]]
    foreach x $drains {
        lappend ops [list paint m1 [expr {$x - 26}] [expr {$drain_y - $pad}] \
            [expr {$x + 26}] [expr {$drain_y + $pad}]]
        lappend ops [rect via1 $x $drain_y 26]
    }
    lappend ops [rect m3 $drain_column $drain_y $pad] [rect via2 $drain_column $drain_y 28]

    # source bar under the device
    set source_y $source_bar
    set low  [expr {min([tcl::mathfunc::min {*}$sources], $source_column) - $pad}]
    set high [expr {max([tcl::mathfunc::max {*}$sources], $source_column) + $pad}]
    lappend ops [list paint m2 $low [expr {$source_y - $pad}] $high [expr {$source_y + $pad}]]
    foreach x $sources {
        lappend ops [list paint m1 [expr {$x - $strip / 2}] [expr {$source_y - $pad}] \
            [expr {$x + $strip / 2}] 4]
        lappend ops [list paint m1 [expr {$x - 26}] [expr {$source_y - $pad}] \
            [expr {$x + 26}] [expr {$source_y + $pad}]]
        lappend ops [rect via1 $x $source_y 26]
    }
    lappend ops [rect m3 $source_column $source_y $pad] \
        [rect via2 $source_column $source_y 28]

    return [dict create kind mos name $name width $slot ops $ops \
        low  [expr {min($by0 + $dy, $source_y - $pad)}] \
        high [expr {max($by1 + $dy, $gate_top, $gate_y + $pad)}] \
        straps [list [list $drain $drain_column $drain_y] \
            [list $gate $gate_column $gate_y] \
            [list $source $source_column $source_y]]]
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

# Both plates are brought up on metal4 and dropped to metal3 well above the
# bottom plate, because other metal3 must stay 1.34 um from the capacitor.
proc coa::cap_elements {device} {
    variable pad
    variable cap_halo
    variable cap_lift

    set model  [dict get $device model]
    set name   [dict get $device name]
    set width  [coa::microns [dict get $device w]]
    set length [coa::microns [dict get $device l]]
    # only m multiplies, as in the simulator and in sign-off; MF is not read
    set count 1
    if {[dict exists $device m]} {set count [expr {int([dict get $device m])}]}
    lassign [dict get $device nets] plate bottom

    set cell [make_cell $model w [format %.3f $width] l [format %.3f $length]]
    load $cell
    set all [find * -100000 -100000 100000 100000]
    lassign $all bx0 by0 bx1 by1
    lassign [find mimcap {*}$all] cx0 cy0 cx1 cy1
    lassign [find m4 [expr {$cx1 + 1}] $by0 $bx1 $by1] ex0 ey0 ex1 ey1

    set dx [expr {$cap_halo - $bx0}]
    set dy [expr {$cap_halo - $by0}]
    set plate_column  [expr {($cx0 + $cx1) / 2 + $dx}]
    set bottom_column [expr {($ex0 + $ex1) / 2 + $dx}]
    set lift [expr {$cy1 + $dy + $cap_lift}]

    set elements {}
    for {set unit 0} {$unit < $count} {incr unit} {
        set instance [expr {$count > 1 ? "${name}_$unit" : $name}]
        set ops [list [list cell $cell $instance $cap_halo $cap_halo]]
        lappend ops [list paint m4 [expr {$plate_column - $pad}] \
            [expr {$cy1 + $dy - 80}] [expr {$plate_column + $pad}] [expr {$lift + $pad}]]
        lappend ops [list paint m4 [expr {$bottom_column - $pad}] \
            [expr {$ey1 + $dy - 40}] [expr {$bottom_column + $pad}] [expr {$lift + $pad}]]
        foreach x [list $plate_column $bottom_column] {
            lappend ops [rect m3 $x $lift $pad] [rect via3 $x $lift 32]
        }
        lappend elements [dict create kind cap name $instance ops $ops \
            width [expr {$bx1 - $bx0 + 2 * $cap_halo}] low 0 \
            high [expr {max($by1 + $dy + $cap_halo, $lift + $pad)}] \
            straps [list [list $plate $plate_column $lift] \
                [list $bottom $bottom_column $lift]]]
    }
    return $elements
}

# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

# Magic's full deck grows the resistor poly by 0.2 um into an implant of at
# least 1.27 um width and keeps N+ diffusion 0.325 um beyond that, so a thin
# resistor needs more room than the 0.525 um the rule is named for.
proc coa::res_clearance {thickness} {
    variable rpm_enclosure
    variable rpm_width
    variable rpm_to_ndiff
    set reach [expr {max($rpm_enclosure, ($rpm_width - $thickness + 1) / 2)}]
    set clearance [expr {$reach + $rpm_to_ndiff}]
    return [expr {$clearance + $clearance % 2}]
}

# A long resistor is drawn as equal straight segments joined in series at
# alternate ends; sign-off merges series resistors back into one body.
proc coa::res_elements {device} {
    variable pad
    variable slot_gap
    variable strap_pitch
    variable res_segment

    set model  [dict get $device model]
    set name   [dict get $device name]
    set length [coa::microns [dict get $device l]]
    set defaults [sky130::${model}_defaults]
    set width  [dict get $defaults w]
    if {[dict exists $device w]} {set width [coa::microns [dict get $device w]]}
    lassign [dict get $device nets] first second

    set segments [expr {max(1, int(ceil($length / $res_segment)))}]
    set piece [format %.3f [expr {round($length / $segments * 200.0) / 200.0}]]
    set cell [make_cell $model w [format %.3f $width] l $piece nx $segments \
        guard 0]
    load $cell
    set all [find * -100000 -100000 100000 100000]
    lassign $all bx0 by0 bx1 by1
    lassign [find xhrpoly,uhrpoly {*}$all] rx0 - rx1 -
    lassign [find m1 $bx0 1 $bx1 $by1] - ty0 - ty1
    lassign [find m1 $bx0 $by0 $bx1 -1] - uy0 - uy1
    set thickness [units $width]
    set pitch 0
    if {$segments > 1} {
        set pitch [expr {($rx1 - $rx0 - $thickness) / ($segments - 1)}]
    }

    # a single segment has both ends in one column, so its first terminal
    # steps left on metal2 to a column of its own
    set step [expr {$segments == 1 ? $strap_pitch : 0}]

    # diffusion clearance kept inside the slot, whatever stands beside it
    set clearance [res_clearance $thickness]
    set dx [expr {max($slot_gap / 2 - $bx0, $clearance - $rx0) + $step}]
    set dy [expr {-$by0}]
    set right [expr {max($bx1 + $slot_gap / 2, $rx1 + $clearance) + $dx}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend xs [expr {$rx0 + $thickness / 2 + $k * $pitch + $dx}]
    }
    set top    [list [expr {$ty0 + $dy}] [expr {$ty1 + $dy}]]
    set bottom [list [expr {$uy0 + $dy}] [expr {$uy1 + $dy}]]

    set ops [list [list cell $cell $name [expr {$bx0 + $dx}] 0]]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x0 [expr {[lindex $xs $k] - 25}]
        set x1 [expr {[lindex $xs [expr {$k + 1}]] + 25}]
        if {$k % 2 == 0} {
            lassign $top - y1
            lappend ops [list paint m1 $x0 [expr {$y1 - 2 * $pad}] $x1 $y1]
        } else {
            lassign $bottom y0 -
            lappend ops [list paint m1 $x0 $y0 $x1 [expr {$y0 + 2 * $pad}]]
        }
    }
    set ya [expr {([lindex $bottom 0] + [lindex $bottom 1]) / 2}]
    set ends [expr {$segments % 2 ? $top : $bottom}]
    set yb [expr {([lindex $ends 0] + [lindex $ends 1]) / 2}]
    set xb [lindex $xs end]
    set xa [expr {[lindex $xs 0] - $step}]
    if {$step} {
        lappend ops [list paint m1 [expr {$xa + $step - $pad}] [expr {$ya - $pad}] \
            [expr {$xa + $step + $pad}] [expr {$ya + $pad}]]
        lappend ops [list paint m2 [expr {$xa - $pad}] [expr {$ya - $pad}] \
            [expr {$xa + $step + $pad}] [expr {$ya + $pad}]]
        lappend ops [rect via1 [expr {$xa + $step}] $ya 26]
        lappend ops [rect m3 $xa $ya $pad] [rect via2 $xa $ya 28]
    } else {
        lappend ops {*}[stack $xa $ya m1]
    }
    lappend ops {*}[stack $xb $yb m1]

    return [list [dict create kind res name $name ops $ops \
        width $right low 0 \
        high [expr {$by1 + $dy}] \
        straps [list [list $first $xa $ya] [list $second $xb $yb]]]]
}

# ------------------------------------------------------------------------------
# Subcells
# ------------------------------------------------------------------------------

# A cell built earlier in the run, its ports reached on metal3 just under
# its top edge, where their metal4 trunks drop to metal3. Its own trunks
# keep the parent's metal4 away.
proc coa::block_element {device layout} {
    variable pad
    set name [dict get $device name]
    lassign [dict get $layout bbox] bx0 by0 bx1 by1
    set straps {}
    set ops [list [list cell [dict get $layout cell] $name 0 0]]
    foreach net [dict get $device nets] port [dict get $layout ports] {
        lassign [dict get $layout pins $port] x y
        set sx [expr {$x - $bx0}]
        set sy [expr {$y - $by0 - 2 * $pad}]
        lappend straps [list $net $sx $sy]
    }
    set blocked {}
    foreach x [dict get $layout trunks] {
        lappend blocked [list [expr {$x - $bx0 - $pad}] [expr {$x - $bx0 + $pad}]]
    }
    return [dict create kind block name $name width [expr {$bx1 - $bx0}] \
        low 0 high [expr {$by1 - $by0}] straps $straps ops $ops blocked $blocked]
}
