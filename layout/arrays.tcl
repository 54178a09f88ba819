# ==============================================================================
# arrays.tcl          Common-centroid arrays of single-finger devices
# ==============================================================================

# A matched group is drawn finger by finger from the placement of the sizing,
# each finger a kit device of one finger on a diffusion of its own. Source
# and drain strips meet metal2 tracks that run over the channels of their
# row, one track for each net, and the gates join on a metal1 bar above the
# row, or below it for a second gate net. Every net of a well leaves on one
# metal3 column of its own, over all the rows.
namespace eval coa {
    variable unit_gap      54
    variable row_space     80
    variable tap_height    34
    variable tap_clear     70
    variable track_margin  50
    variable bar_height    52
}

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

# A finger of a model with its gate contact on the top or bottom side,
# measured about the centre of its channel: cell origin, diffusion, source
# (left) and drain (right) strips, gate pad, and the reach of every layer
# but the wells.
proc coa::finger {model width length side} {
    variable fingers
    set key [list $model $width $length $side]
    if {[info exists fingers($key)]} {return $fingers($key)}

    set top    [expr {$side eq "top"}]
    set cell [make_cell $model w $width l $length nf 1 m 1 guard 0 \
        topc $top botc [expr {!$top}]]
    load $cell
    set polarity [expr {[string match *pfet* $model] ? "p" : "n"}]
    set gate_type [expr {[string match *lvt* $model] ? "${polarity}moslvt" : "${polarity}mos"}]
    set all [find * -100000 -100000 100000 100000]
    lassign $all bx0 by0 bx1 by1
    set channel [find $gate_type {*}$all]
    if {$channel eq {}} {error "layout: no $gate_type gate in $cell"}
    lassign $channel gx0 gy0 gx1 gy1
    set cx [expr {($gx0 + $gx1) / 2}]
    set cy [expr {($gy0 + $gy1) / 2}]
    if {($gx0 + $gx1) % 2 || ($gy0 + $gy1) % 2} {
        error "layout: the channel of $cell has no centre on the grid"
    }
    lassign [find m1 $bx0 [expr {$gy0 + 2}] [expr {$gx0 - 1}] [expr {$gy1 - 2}]] lx0 - lx1 -
    lassign [find m1 [expr {$gx1 + 1}] [expr {$gy0 + 2}] $bx1 [expr {$gy1 - 2}]] rx0 - rx1 -
    lassign [find ${polarity}diff,${polarity}diffc {*}$all] dx0 - dx1 -
    if {$top} {
        lassign [find m1 $bx0 [expr {$gy1 + 1}] $bx1 $by1] px0 py0 px1 py1
    } else {
        lassign [find m1 $bx0 $by0 $bx1 [expr {$gy0 - 1}]] px0 py0 px1 py1
    }
    lassign [find m1 $rx0 $by0 $rx1 $by1] - sy0 - sy1
    lassign [find m1,li,poly,${polarity}diff,${polarity}diffc {*}$all] - ey0 - ey1

    set shape [dict create cell $cell polarity $polarity \
        origin [list [expr {$bx0 - $cx}] [expr {$by0 - $cy}]] \
        bbox   [list [expr {$bx0 - $cx}] [expr {$by0 - $cy}] [expr {$bx1 - $cx}] [expr {$by1 - $cy}]] \
        half   [expr {($gy1 - $gy0) / 2}] \
        diff   [list [expr {$dx0 - $cx}] [expr {$dx1 - $cx}]] \
        source [list [expr {$lx0 - $cx}] [expr {$lx1 - $cx}]] \
        drain  [list [expr {$rx0 - $cx}] [expr {$rx1 - $cx}]] \
        pad    [list [expr {$px0 - $cx}] [expr {$py0 - $cy}] [expr {$px1 - $cx}] [expr {$py1 - $cy}]] \
        strips [list [expr {$sy0 - $cy}] [expr {$sy1 - $cy}]] \
        reach  [list [expr {$ey0 - $cy}] [expr {$ey1 - $cy}]]]
    set fingers($key) $shape
    return $shape
}

# Gate bar of a finger shape, low and high edge: over the gate pad, and far
# enough from the strip ends that a via stack on it keeps its spacing.
proc coa::bar_span {shape side} {
    variable bar_height
    variable pad
    lassign [dict get $shape pad] - py0 - py1
    lassign [dict get $shape strips] sy0 sy1
    set clear [expr {28 + $pad - $bar_height / 2}]
    if {$side eq "top"} {
        set low [expr {max($py0, $sy1 + $clear)}]
        set high [expr {$low + $bar_height}]
    } else {
        set high [expr {min($py1, $sy0 - $clear)}]
        set low [expr {$high - $bar_height}]
    }
    if {$low >= $py1 || $high <= $py0} {error "layout: a gate bar misses its pad"}
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Group geometry
# ------------------------------------------------------------------------------

proc coa::is_dummy {device} {
    lassign [dict get $device nets] drain gate source
    return [expr {$drain eq $gate && $gate eq $source}]
}

# Gate nets of the working fingers of a group, in order of appearance: the
# first is contacted on top, the second below.
proc coa::gate_sides {blocks index} {
    set nets {}
    foreach block $blocks {
        foreach row [dict get $block rows] {
            foreach name $row {
                set device [dict get $index $name]
                if {[is_dummy $device]} continue
                set gate [lindex [dict get $device nets] 1]
                if {[lsearch -exact $nets $gate] < 0} {lappend nets $gate}
            }
        }
    }
    if {[llength $nets] > 2} {
        error "layout: a matched group has the gate nets $nets; two at most are drawn"
    }
    set sides [dict create]
    foreach net $nets side {top bottom} {
        if {$net ne ""} {dict set sides $net $side}
    }
    return $sides
}

# Finger pitch and row pitch of a group, from every shape it uses
proc coa::group_pitch {device sides} {
    variable unit_gap
    variable row_space
    variable tap_height
    variable tap_clear
    variable pad
    set model  [dict get $device model]
    set width  [format %.3f [coa::microns [dict get $device w]]]
    set length [format %.3f [coa::microns [dict get $device l]]]
    set pitch 0
    set above 0
    set below 0
    foreach side {top bottom} {
        set shape [finger $model $width $length $side]
        lassign [dict get $shape diff] dx0 dx1
        lassign [dict get $shape reach] ey0 ey1
        lassign [bar_span $shape $side] low high
        set middle [expr {($low + $high) / 2}]
        set pitch [expr {max($pitch, $dx1 - $dx0 + $unit_gap)}]
        if {$side eq "top"} {
            set above [expr {max($above, $ey1, $high, $middle + $pad)}]
        } else {
            set below [expr {max($below, -$ey0, -$low, -$middle + $pad)}]
        }
    }
    set pitch [expr {$pitch + $pitch % 2}]
    set rows [expr {$above + $below + max($row_space, 2 * $tap_clear + $tap_height)}]
    return [list $pitch [expr {$rows + $rows % 2}] $width $length]
}

# ------------------------------------------------------------------------------
# One well of a group
# ------------------------------------------------------------------------------

# Fingers, tracks and gate bars of one well, with the rows at y = 0, pitch,
# and so on, and the first finger centre at x = 0. Returns the operations,
# the metal2 and metal1 runs of every net that a column must reach, and the
# bounding box of the drawn fingers.
proc coa::well_rows {rows index sides pitch row_pitch width length} {
    variable track_margin
    variable track_pitch
    variable bar_height
    variable pad

    set ops {}
    set runs {}
    set x0 1000000
    set y0 1000000
    set x1 -1000000
    set y1 -1000000
    set gaps {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set y [expr {$r * $row_pitch}]
        set row_top -1000000

        # fingers and their strips
        set strips {}
        set bars [dict create]
        for {set c 0} {$c < [llength $row]} {incr c} {
            set name [lindex $row $c]
            set device [dict get $index $name]
            lassign [dict get $device nets] drain gate source
            set x [expr {$c * $pitch}]
            set dummy [is_dummy $device]
            set side [expr {$dummy ? "top" : [dict get $sides $gate]}]
            set shape [finger [dict get $device model] $width $length $side]
            lassign [dict get $shape origin] ox oy
            lappend ops [list cell [dict get $shape cell] ${name}_${r}_$c \
                [expr {$x + $ox}] [expr {$y + $oy}]]
            lassign [dict get $shape bbox] bx0 by0 bx1 by1
            set x0 [expr {min($x0, $x + $bx0)}]
            set x1 [expr {max($x1, $x + $bx1)}]
            set y0 [expr {min($y0, $y + $by0)}]
            set y1 [expr {max($y1, $y + $by1)}]
            set row_top [expr {max($row_top, $y + [lindex [dict get $shape reach] 1])}]
            set half [dict get $shape half]
            lassign [dict get $shape source] sx0 sx1
            lassign [dict get $shape drain] rx0 rx1
            lappend strips [list $source [expr {$x + ($sx0 + $sx1) / 2}]]
            lappend strips [list $drain [expr {$x + ($rx0 + $rx1) / 2}]]
            lassign [dict get $shape pad] px0 py0 px1 py1
            if {$dummy} {
                # gate tied to both strips over the top of the channel
                lappend ops [list paint m1 [expr {$x + $sx0}] [expr {$y + $half - 20}] \
                    [expr {$x + $rx1}] [expr {$y + $py1}]]
            } else {
                lassign [bar_span $shape $side] low high
                dict lappend bars $side [list [expr {$x + $px0}] [expr {$x + $px1}] \
                    [expr {$y + $low}] [expr {$y + $high}] $gate]
            }
        }

        # gate bars
        dict for {side pads} $bars {
            set left  [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 0}]]
            set right [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 1}]]
            lassign [lindex $pads 0] - - low high net
            lappend ops [list paint m1 $left $low $right $high]
            dict lappend runs $net [list bar $left $right [expr {($low + $high) / 2}]]
            if {$side eq "top"} {
                set row_top [expr {max($row_top, ($low + $high) / 2 + $pad)}]
            }
        }
        lappend gaps $row_top

        # source and drain tracks over the channels
        set nets [lsort -unique [lmap strip $strips {lindex $strip 0}]]
        set count [llength $nets]
        set span [expr {2 * ($half - $track_margin)}]
        set step [expr {$count > 1 ? $span / ($count - 1) : 0}]
        if {$count > 1 && $step < $track_pitch} {
            error "layout: $count tracks do not fit over fingers [format %.2f \
                   [expr {$width}]] um wide"
        }
        set k 0
        foreach net $nets {
            set ty [expr {$y - $half + $track_margin + $k * $step}]
            if {$count == 1} {set ty $y}
            set xs {}
            foreach strip $strips {
                lassign $strip strip_net x
                if {$strip_net ne $net} continue
                lappend xs $x
                lappend ops [list paint m1 [expr {$x - 26}] [expr {$ty - $pad}] \
                    [expr {$x + 26}] [expr {$ty + $pad}]]
                lappend ops [rect via1 $x $ty 26]
            }
            dict lappend runs $net [list track [expr {[tcl::mathfunc::min {*}$xs] - $pad}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $pad}] $ty]
            incr k
        }
    }
    return [dict create ops $ops runs $runs bbox [list $x0 $y0 $x1 $y1] \
        gaps [lrange $gaps 0 end-1]]
}

# Columns of the nets of one well, spread over its width inside the ring.
# A wide net takes a column at either end, so that its current leaves the
# well on the side nearest its source.
proc coa::columns {nets wide left right} {
    variable strap_pitch
    variable pad
    set outer [lmap net $nets {expr {[lsearch -exact $wide $net] >= 0 ? $net : [continue]}}]
    set inner [lmap net $nets {expr {[lsearch -exact $wide $net] >= 0 ? [continue] : $net}}]
    set order [concat $outer $inner [lreverse $outer]]
    set count [llength $order]
    set need [expr {($count - 1) * $strap_pitch}]
    if {$need > $right - $left - 2 * $pad} {
        error "layout: $count columns do not fit over a well [expr {($right - $left) / 200.0}] um wide"
    }
    set start [expr {$left + $pad}]
    set step [expr {$count > 1 ? ($right - $left - 2 * $pad) / ($count - 1) : 0}]
    if {[llength $outer] == 0} {
        set start [expr {($left + $right - $need) / 2}]
        set step $strap_pitch
    }
    set placed [dict create]
    set k 0
    foreach net $order {
        set x [expr {$start + $k * $step}]
        dict lappend placed $net [expr {$x - $x % 2}]
        incr k
    }
    return $placed
}

# A well ring about a box, in the manner of build_group, and the ring's
# nets with their strap points on its top edge
proc coa::ring {kind box supply gaps} {
    variable ring_margin
    variable dnw_margin
    variable tap_height
    variable tap_clear
    lassign $box x0 y0 x1 y1
    set r0 [expr {$x0 - $ring_margin}]
    set r1 [expr {$y0 - $ring_margin}]
    set r2 [expr {$x1 + $ring_margin}]
    set r3 [expr {$y1 + $ring_margin}]
    set ops {}
    set taps [list [list tap $r3]]
    switch $kind {
        psub {
            lappend ops [list kit coa::substrate_ring $r0 $r1 $r2 $r3]
            set grow 40
            set outer [list $r0 $r1 $r2 $r3]
        }
        nwell {
            lappend ops [list kit coa::well_ring $r0 $r1 $r2 $r3]
            set grow 53
            set outer [list $r0 $r1 $r2 $r3]
        }
        dnw {
            set d0 [expr {$r0 - $dnw_margin}]
            set d1 [expr {$r1 - $dnw_margin}]
            set d2 [expr {$r2 + $dnw_margin}]
            set d3 [expr {$r3 + $dnw_margin}]
            lappend ops [list paint pwell [expr {$d0 + 206}] [expr {$d1 + 206}] \
                [expr {$d2 - 206}] [expr {$d3 - 206}]]
            lappend ops [list kit coa::substrate_ring $r0 $r1 $r2 $r3]
            lappend ops [list kit coa::deep_ring $d0 $d1 $d2 $d3]
            lappend taps [list supply [expr {$d3 + 6}]]
            set grow 80
            set outer [list $d0 $d1 $d2 $d3]
        }
    }
    # taps between the rows, joined to the ring at both ends, so that no
    # diffusion lies more than 15 um from a tap of its well
    set contact [expr {$kind eq "nwell" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "nwell" ? "nsd" : "psd"}]
    foreach gap $gaps {
        set ty [expr {$gap + $tap_clear}]
        lappend ops [list tap $contact $diffusion [expr {$r0 - 17}] $ty \
            [expr {$r2 + 17}] [expr {$ty + $tap_height}]]
    }
    lassign $outer o0 o1 o2 o3
    return [dict create ops $ops taps $taps \
        bbox [list [expr {$o0 - $grow}] [expr {$o1 - $grow}] [expr {$o2 + $grow}] [expr {$o3 + $grow}]]]
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# A whole matched group as one element of a row: its wells side by side,
# each with its ring, spaced as build_row spaces well groups.
proc coa::array_element {group circuits cell supply ground} {
    variable pad
    set index [dict create]
    foreach device [dict get $circuits $cell elements] {
        dict set index [dict get $device name] $device
    }
    set blocks [dict get $group blocks]
    set sides [gate_sides $blocks $index]
    set first [dict get $index [lindex [dict get [lindex $blocks 0] rows] 0 1]]
    lassign [group_pitch $first $sides] pitch row_pitch width length

    # wells, each at its own origin
    set built {}
    foreach block $blocks {
        set rows [dict get $block rows]
        set device [dict get $index [lindex $rows 0 1]]
        set key [well_key $device $circuits $ground]
        lassign $key kind bulk
        foreach row $rows {
            foreach name $row {
                set other [dict get $index $name]
                if {[dict get $other w] ne [dict get $device w] || \
                    [dict get $other l] ne [dict get $device l] || \
                    [dict get $other model] ne [dict get $device model] || \
                    [well_key $other $circuits $ground] ne $key} {
                    error "layout: $name differs from the rest of group [dict get $group name]"
                }
            }
        }
        set drawn [well_rows $rows $index $sides $pitch $row_pitch $width $length]
        set wrapped [ring $kind [dict get $drawn bbox] $supply [dict get $drawn gaps]]

        # one column for each net of the well, the ring's nets first
        set runs [dict get $drawn runs]
        set nets {}
        foreach tap [dict get $wrapped taps] {
            lappend nets [expr {[lindex $tap 0] eq "tap" ? $bulk : $supply}]
        }
        foreach net [lsort [dict keys $runs]] {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        lassign [dict get $drawn bbox] bx0 - bx1 -
        variable wide_nets
        set placed [columns [lsort -unique $nets] $wide_nets $bx0 $bx1]

        set ops [concat [dict get $wrapped ops] [dict get $drawn ops]]
        set straps {}
        foreach tap [dict get $wrapped taps] {
            lassign $tap what ty
            set net [expr {$what eq "tap" ? $bulk : $supply}]
            foreach tx [dict get $placed $net] {
                lappend ops {*}[stack $tx $ty li]
                lappend straps [list $net $tx $ty]
            }
        }
        dict for {net pieces} $runs {
            foreach tx [dict get $placed $net] {
                foreach piece $pieces {
                    lassign $piece what left right ty
                    set left  [expr {min($left, $tx - $pad)}]
                    set right [expr {max($right, $tx + $pad)}]
                    if {$what eq "track"} {
                        lappend ops [list paint m2 $left [expr {$ty - $pad}] $right \
                            [expr {$ty + $pad}]]
                        lappend ops [list paint m3 [expr {$tx - $pad}] [expr {$ty - $pad}] \
                            [expr {$tx + $pad}] [expr {$ty + $pad}]]
                        lappend ops [rect via2 $tx $ty 28]
                    } else {
                        lappend ops [list paint m1 $left [expr {$ty - 26}] $right [expr {$ty + 26}]]
                        lappend ops {*}[stack $tx $ty m1]
                    }
                    lappend straps [list $net $tx $ty]
                }
            }
        }
        lappend built [dict create kind $kind ops $ops straps $straps \
            bbox [dict get $wrapped bbox]]
    }

    # wells left to right, the first at x = 0
    set ops {}
    set straps {}
    set kinds {}
    set cursor 0
    set previous {}
    set low 1000000
    set high -1000000
    foreach block $built {
        lassign [dict get $block bbox] g0 g1 g2 g3
        if {[llength $previous]} {
            set cursor [expr {$cursor + [spacing $previous [list [dict get $block kind]]]}]
        }
        set dx [expr {$cursor - $g0}]
        lappend ops {*}[shift [dict get $block ops] $dx 0]
        lappend straps {*}[shift_straps [dict get $block straps] $dx 0]
        set cursor [expr {$g2 + $dx}]
        set low  [expr {min($low, $g1)}]
        set high [expr {max($high, $g3)}]
        set previous [list [dict get $block kind]]
        lappend kinds [dict get $block kind]
    }
    puts [format "layout: group %-12s %6.1f um x %5.1f um, %d wells, finger pitch %.2f um,\
        row pitch %.2f um" [dict get $group name] [expr {$cursor / 200.0}] \
        [expr {($high - $low) / 200.0}] [llength $built] [expr {$pitch / 200.0}] \
        [expr {$row_pitch / 200.0}]]
    return [dict create kind array name [dict get $group name] width $cursor \
        low 0 high [expr {$high - $low}] kinds $kinds \
        ops [shift $ops 0 [expr {-$low}]] straps [shift_straps $straps 0 [expr {-$low}]]]
}
