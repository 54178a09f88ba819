# ==============================================================================
# floorplan.tcl       Well groups, rows, channel routing and output
# ==============================================================================

# A deep n-well keeps 4.5 um to other n-wells and 6.3 um to other deep
# n-wells. The gaps below count from the outer edge of its n-well ring, which
# is 0.4 um outside the deep n-well.
namespace eval coa {
    # wells
    variable ring_margin   120
    variable dnw_margin    280
    variable row_gap       280
    variable dnw_gap       860
    variable dnw_pair_gap  1120

    # channels
    variable track_pitch   112
    variable track_narrow  88
    variable track_half    20
    variable track_wide    60
    variable track_lift    160
}

# ------------------------------------------------------------------------------
# Well keys
# ------------------------------------------------------------------------------

# Every element gets a key {kind net}: psub (substrate tied to ground), nwell
# and dnw (isolated p-well in deep n-well) with their bulk net, cap and block.
proc coa::well_key {device circuits ground} {
    set model [dict get $device model]
    if {$model eq "array"} {return [list array [dict get $device name]]}
    set nets  [dict get $device nets]
    if {[dict exists $circuits $model]} {return [list block ""]}
    if {[string match *cap_mim* $model]} {return [list cap ""]}
    if {[string match *res_* $model]} {
        set body [expr {[llength $nets] > 2 ? [lindex $nets 2] : $ground}]
        if {$body ne $ground} {
            error "layout: resistor [dict get $device name] has its body on\
                   $body; only resistors over the $ground substrate are drawn"
        }
        return [list psub $ground]
    }
    if {[string match *nfet* $model]} {
        set bulk [lindex $nets 3]
        return [list [expr {$bulk eq $ground ? "psub" : "dnw"}] $bulk]
    }
    if {[string match *pfet* $model]} {
        return [list nwell [lindex $nets 3]]
    }
    error "layout: no drawing for model $model of [dict get $device name]"
}

# A well net that is not a supply must hold all its devices in one well.
# The parts of a split transistor are the exception and may each have a well
# of their own.
proc coa::shared_well {key supply ground} {
    lassign $key kind net
    if {$kind eq "dnw"} {return 1}
    if {$kind eq "nwell" && $net ne $supply} {return 1}
    return 0
}

proc coa::check_wells {cell rows supply ground} {
    set count [dict create]
    foreach row $rows {
        foreach key [dict get $row keys] parts [dict get $row parts] {
            if {$parts} continue
            if {[shared_well $key $supply $ground]} {dict incr count $key}
        }
    }
    dict for {key wells} $count {
        if {$wells > 1} {
            error "layout: the devices of $cell with bulk [lindex $key 1] fall in\
                   $wells wells; list them side by side in one row"
        }
    }
}

proc coa::spacing {kinds_a kinds_b} {
    variable row_gap
    variable dnw_gap
    variable dnw_pair_gap
    set deep_a [expr {[lsearch $kinds_a dnw] >= 0}]
    set deep_b [expr {[lsearch $kinds_b dnw] >= 0}]
    set open_a [expr {$deep_a || [lsearch $kinds_a block] >= 0}]
    set open_b [expr {$deep_b || [lsearch $kinds_b block] >= 0}]
    if {$deep_a && $deep_b} {return $dnw_pair_gap}
    if {$open_a || $open_b} {return $dnw_gap}
    return $row_gap
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

proc coa::short_name {name} {
    return [string toupper [regsub {^[xX]} $name ""]]
}

proc coa::finger_count {device} {
    set fingers 1
    if {[dict exists $device nf]} {set fingers [expr {int([dict get $device nf])}]}
    set copies 1
    if {[dict exists $device m]} {set copies [expr {int([dict get $device m])}]}
    return [expr {$fingers * $copies}]
}

# One part of a split transistor, drawn as a device of its own with a share
# of the fingers. Sign-off merges the parts back in parallel.
proc coa::device_part {device fingers number} {
    set name  [dict get $device name]
    set model [dict get $device model]
    if {![string match *fet* $model]} {
        error "layout: $name is a $model; only transistors are split into parts"
    }
    set per_copy 1
    if {[dict exists $device nf]} {set per_copy [expr {int([dict get $device nf])}]}
    if {$fingers < 1 || $fingers % $per_copy} {
        error "layout: a part of $name cannot hold $fingers fingers"
    }
    dict set device m    [expr {$fingers / $per_copy}]
    dict set device mult [expr {$fingers / $per_copy}]
    dict set device name ${name}_$number
    dict set device part 1
    return $device
}

proc coa::find_group {cell circuits name} {
    foreach group [dict get $circuits $cell groups] {
        if {[dict get $group name] eq $name} {return $group}
    }
    error "layout: the sizing of $cell has no matched group $name"
}

# Rows of devices, bottom to top, from the placement table. An entry @NAME
# is the matched group NAME of the sizing, drawn as one array. Devices missing
# from the table join the well they must share, or get rows of their own. A
# transistor listed as NAME:FINGERS is drawn in parts, one for each listing,
# whose fingers must add up to its own.
proc coa::arrange {cell circuits table supply ground} {
    set devices [dict get $circuits $cell elements]
    set index [dict create]
    foreach device $devices {
        dict set index [short_name [dict get $device name]] $device
    }

    # NAME:* shares the fingers evenly over the listings, the first taking
    # any remainder
    set listings [dict create]
    foreach names $table {
        foreach entry $names {
            lassign [split $entry :] name fingers
            if {$fingers eq "*"} {dict incr listings [short_name $name]}
        }
    }
    set shares [dict create]
    dict for {key count} $listings {
        if {![dict exists $index $key]} continue
        set total [finger_count [dict get $index $key]]
        set share [expr {$total / $count}]
        set counts [lrepeat $count $share]
        lset counts 0 [expr {$total - $share * ($count - 1)}]
        dict set shares $key $counts
    }

    set rows {}
    set placed [dict create]
    set parts  [dict create]
    foreach names $table {
        set row {}
        foreach entry $names {
            if {[string index $entry 0] eq "@"} {
                set group [find_group $cell $circuits [string range $entry 1 end]]
                foreach block [dict get $group blocks] {
                    foreach members [dict get $block rows] {
                        foreach name $members {
                            set key [short_name $name]
                            if {[dict exists $placed $key] && [dict get $placed $key] ne $entry} {
                                error "layout: $name of group $entry is placed twice in $cell"
                            }
                            dict set placed $key $entry
                        }
                    }
                }
                lappend row [dict create name [dict get $group name] model array cell $cell \
                    nets {} group $group]
                continue
            }
            lassign [split $entry :] name fingers
            set key [short_name $name]
            if {![dict exists $index $key]} {
                puts "layout: $name of the placement table is not in $cell, skipped"
                continue
            }
            set device [dict get $index $key]
            set is_part [expr {$fingers ne ""}]
            if {[dict exists $placed $key] && !($is_part && [dict exists $parts $key])} {
                error "layout: $name is placed twice in $cell"
            }
            dict set placed $key 1
            if {$fingers eq "*"} {
                set taken [expr {[dict exists $parts $key] ? \
                    [llength [dict get $parts $key]] : 0}]
                set fingers [lindex [dict get $shares $key] $taken]
            }
            if {$is_part} {
                if {![string is integer -strict $fingers]} {
                    error "layout: $entry of the placement table has no finger count"
                }
                set number [expr {[dict exists $parts $key] ? \
                    [llength [dict get $parts $key]] : 0}]
                set device [device_part $device $fingers $number]
                dict lappend parts $key $fingers
            }
            lappend row $device
        }
        if {[llength $row]} {lappend rows $row}
    }

    # split fingers
    dict for {key counts} $parts {
        set drawn [tcl::mathop::+ {*}$counts]
        set total [finger_count [dict get $index $key]]
        if {$drawn != $total} {
            error "layout: the parts of [dict get $index $key name] in $cell hold\
                   $drawn of its $total fingers"
        }
    }

    set extra [dict create]
    foreach device $devices {
        set key [short_name [dict get $device name]]
        if {[dict exists $placed $key]} continue
        set well [well_key $device $circuits $ground]
        set home -1
        if {[shared_well $well $supply $ground]} {
            for {set r 0} {$r < [llength $rows]} {incr r} {
                set row [lindex $rows $r]
                for {set k [expr {[llength $row] - 1}]} {$k >= 0} {incr k -1} {
                    if {[well_key [lindex $row $k] $circuits $ground] eq $well} {
                        set home $r
                        break
                    }
                }
                if {$home >= 0} break
            }
        }
        if {$home >= 0} {
            lset rows $home [linsert [lindex $rows $home] [expr {$k + 1}] $device]
            puts "layout: [dict get $device name] is not in the placement table,\
                  placed in the $well well"
        } else {
            dict lappend extra $well $device
            puts "layout: [dict get $device name] is not in the placement table,\
                  placed in an extra row"
        }
    }
    dict for {well group} $extra {lappend rows $group}
    return $rows
}

# ------------------------------------------------------------------------------
# Well groups
# ------------------------------------------------------------------------------

# Elements hang from the top of their group, and groups from the top of their
# row, so a short device beside a tall one keeps short columns to the channel.
proc coa::build_group {key elements supply} {
    variable strap_pitch
    variable ring_margin
    variable dnw_margin
    lassign $key kind net

    if {$kind eq "array"} {
        set element [lindex $elements 0]
        return [dict create kind array kinds [dict get $element kinds] blocked {} \
            ops [dict get $element ops] straps [dict get $element straps] \
            bbox [list 0 [dict get $element low] [dict get $element width] \
                [dict get $element high]] names [list [dict get $element name]]]
    }
    set columns [dict get {psub 1 nwell 1 dnw 2 cap 0 block 0} $kind]
    set x [expr {$columns ? $ring_margin + $columns * $strap_pitch : 0}]
    set ops {}
    set straps {}
    set blocked {}
    set low  1000000
    set high -1000000
    set names {}
    foreach element $elements {
        set high [expr {max($high, [dict get $element high])}]
    }
    foreach element $elements {
        set dy [expr {$high - [dict get $element high]}]
        lappend ops {*}[shift [dict get $element ops] $x $dy]
        lappend straps {*}[shift_straps [dict get $element straps] $x $dy]
        if {[dict exists $element blocked]} {
            foreach span [dict get $element blocked] {
                lassign $span b0 b1
                lappend blocked [list [expr {$b0 + $x}] [expr {$b1 + $x}]]
            }
        }
        set low [expr {min($low, [dict get $element low] + $dy)}]
        set x [expr {$x + [dict get $element width]}]
        lappend names [dict get $element name]
    }
    if {!$columns} {
        return [dict create kind $kind kinds [list $kind] ops $ops straps $straps \
            bbox [list 0 $low $x $high] names $names blocked $blocked]
    }

    set r0 0
    set r1 [expr {$low - $ring_margin}]
    set r2 [expr {$x + $ring_margin}]
    set r3 [expr {$high + $ring_margin}]
    set first [expr {$ring_margin + $strap_pitch / 2}]
    set ring_top $r3

    # rings, with the outer edge of tap, n-well or n-well ring in grow
    set wells {}
    switch $kind {
        psub {
            lappend wells [list kit coa::substrate_ring $r0 $r1 $r2 $r3]
            lappend straps [list $net $first $r3]
            set grow 40
        }
        nwell {
            lappend wells [list kit coa::well_ring $r0 $r1 $r2 $r3]
            lappend straps [list $net $first $r3]
            set grow 53
        }
        dnw {
            set d0 [expr {$r0 - $dnw_margin}]
            set d1 [expr {$r1 - $dnw_margin}]
            set d2 [expr {$r2 + $dnw_margin}]
            set d3 [expr {$r3 + $dnw_margin}]
            # p-well inside the n-well ring, which reaches 1.03 um in
            lappend wells [list paint pwell [expr {$d0 + 206}] [expr {$d1 + 206}] \
                [expr {$d2 - 206}] [expr {$d3 - 206}]]
            lappend wells [list kit coa::substrate_ring $r0 $r1 $r2 $r3]
            lappend wells [list kit coa::deep_ring $d0 $d1 $d2 $d3]
            lappend straps [list $net $first $ring_top]
            set second [expr {$first + $strap_pitch}]
            lappend straps [list $supply $second [expr {$d3 + 6}]]
            lappend ops {*}[stack $second [expr {$d3 + 6}] li]
            set r0 $d0
            set r1 $d1
            set r2 $d2
            set r3 $d3
            set grow 80
        }
    }
    lappend ops {*}[stack $first $ring_top li]
    return [dict create kind $kind kinds [list $kind] blocked $blocked \
        ops [concat $wells $ops] straps $straps \
        bbox [list [expr {$r0 - $grow}] [expr {$r1 - $grow}] \
            [expr {$r2 + $grow}] [expr {$r3 + $grow}]] names $names]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# A well group is marked as parts when it holds parts of split transistors
# and nothing else.
proc coa::build_row {devices circuits layouts supply ground} {
    set groups {}
    set current ""
    set elements {}
    set parts 1
    foreach device $devices {
        set key [well_key $device $circuits $ground]
        set model [dict get $device model]
        if {$key ne $current && [llength $elements]} {
            lappend groups [list $current $elements $parts]
            set elements {}
            set parts 1
        }
        set current $key
        if {![dict exists $device part]} {set parts 0}
        switch [lindex $key 0] {
            array {lappend elements [array_element [dict get $device group] $circuits \
                [dict get $device cell] $supply $ground]}
            block {lappend elements [block_element $device [dict get $layouts $model]]}
            cap   {lappend elements {*}[cap_elements $device]}
            default {
                if {[string match *res_* $model]} {
                    lappend elements {*}[res_elements $device]
                } else {
                    lappend elements [mos_element $device]
                }
            }
        }
    }
    if {[llength $elements]} {lappend groups [list $current $elements $parts]}

    set ops {}
    set straps {}
    set kinds {}
    set keys {}
    set marks {}
    set names {}
    set cursor 0
    set previous {}
    set blocked {}
    set low  1000000
    set high -1000000
    set built {}
    foreach entry $groups {
        lassign $entry key elements parts
        set group [build_group $key $elements $supply]
        set high [expr {max($high, [lindex [dict get $group bbox] 3])}]
        lappend built [list $key $parts $group]
    }
    foreach entry $built {
        lassign $entry key parts group
        set kind [dict get $group kind]
        set inner [dict get $group kinds]
        lassign [dict get $group bbox] g0 g1 g2 g3
        if {[llength $previous]} {
            set cursor [expr {$cursor + [spacing $previous $inner]}]
        }
        set dx [expr {$cursor - $g0}]
        set dy [expr {$high - $g3}]
        lappend ops {*}[shift [dict get $group ops] $dx $dy]
        lappend straps {*}[shift_straps [dict get $group straps] $dx $dy]
        if {$kind eq "cap"} {
            lappend blocked [list [expr {$g0 + $dx}] [expr {$g2 + $dx}]]
        }
        foreach span [dict get $group blocked] {
            lassign $span b0 b1
            lappend blocked [list [expr {$b0 + $dx}] [expr {$b1 + $dx}]]
        }
        set cursor [expr {$g2 + $dx}]
        set low [expr {min($low, $g1 + $dy)}]
        set previous $inner
        lappend kinds {*}$inner
        lappend keys $key
        lappend marks $parts
        lappend names {*}[dict get $group names]
    }
    return [dict create ops $ops straps $straps kinds $kinds keys $keys \
        parts $marks bbox [list 0 $low $cursor $high] names $names blocked $blocked]
}

# ------------------------------------------------------------------------------
# Net classes
# ------------------------------------------------------------------------------

# The class table names nets that must not lie beside nets of another class,
# and lists the classes in the order of their tracks, bottom to top, and of
# their trunks, left to right. The nets it does not name (supplies, biases)
# go to the class written as *, or to a first class of their own.
proc coa::net_groups {nets classes} {
    set common 0
    set k 1
    foreach {class members} $classes {
        if {$members eq "*"} {set common $k}
        incr k
    }
    set groups [lrepeat $k {}]
    foreach net $nets {
        set group $common
        set k 1
        foreach {class members} $classes {
            if {$members ne "*" && [lsearch -exact $members $net] >= 0} {
                set group $k
                break
            }
            incr k
        }
        lset groups $group [concat [lindex $groups $group] [list $net]]
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------

# Rows are stacked with a routing channel above each, and end flush at the
# right. Every terminal column rises on metal3 to a metal2 track of its net
# in the channel above its row. Nets that span channels, and all ports, meet
# on metal4 trunks, each placed near the middle of its own columns where no
# column of its channels, no other trunk and no capacitor or subcell is in
# the way; the ports run on to the top edge. In a channel the tracks of one
# net class share levels where they do not overlap, the classes keep the
# order of the class table from the bottom up, and a ground shield runs
# between two classes wherever both have tracks.
proc coa::route {rows ports classes ground wide} {
    variable pad
    variable strap_pitch
    variable track_pitch
    variable track_narrow
    variable track_half
    variable track_wide
    variable track_lift

    set width 0
    foreach row $rows {
        set width [expr {max($width, [lindex [dict get $row bbox] 2])}]
    }

    # columns of every channel, rows still at their own height
    set count [llength $rows]
    set channels {}
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        set dx [expr {$width - [lindex [dict get $row bbox] 2]}]
        set columns [dict create]
        foreach strap [shift_straps [dict get $row straps] $dx 0] {
            lassign $strap net x y
            dict lappend columns $net $x
        }
        set blocked {}
        foreach span [dict get $row blocked] {
            lassign $span b0 b1
            lappend blocked [list [expr {$b0 + $dx}] [expr {$b1 + $dx}]]
        }
        lappend channels [dict create dx $dx columns $columns blocked $blocked]
    }

    # trunk nets and their channels
    set found [dict create]
    for {set c 0} {$c < $count} {incr c} {
        foreach net [dict keys [dict get [lindex $channels $c] columns]] {
            dict lappend found $net $c
        }
    }
    set trunks [dict create]
    dict for {net list} $found {
        if {[llength $list] > 1 || [lsearch -exact $ports $net] >= 0} {
            dict set trunks $net $list
        }
    }
    foreach net $ports {
        if {![dict exists $trunks $net]} {error "layout: port $net reaches no row"}
    }
    set trunk_x [place_trunks $trunks $channels $ports $classes $ground $width]

    # tracks of every channel packed into levels, and the rows stacked
    set ops {}
    set cursor 0
    set depths {}
    set stacks [dict create]
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        set channel [lindex $channels $r]
        lassign [dict get $row bbox] x0 y0 x1 y1
        set dx [dict get $channel dx]
        set dy [expr {$cursor - $y0}]
        lappend ops {*}[shift [dict get $row ops] $dx $dy]
        set straps [shift_straps [dict get $row straps] $dx $dy]
        set top [expr {$y1 + $dy}]

        set spans [dict create]
        dict for {net xs} [dict get $channel columns] {
            if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
            set left  [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
            set right [expr {max([tcl::mathfunc::max {*}$xs] + $pad, $left + 200)}]
            dict set spans $net [list $left $right]
        }
        lassign [pack_channel $spans $classes] levels shields
        set ground_x [expr {[dict exists $trunk_x $ground] ? [dict get $trunk_x $ground] : ""}]

        # level heights: narrow tracks at the narrow pitch, a wide one far
        # enough from the via pads of its neighbours
        set used [expr {[llength $shields] + [llength [lsort -unique [dict values $levels]]]}]
        set broad [lrepeat $used 0]
        dict for {net level} $levels {
            if {[lsearch -exact $wide $net] >= 0} {lset broad $level 1}
        }
        set heights {}
        set ty [expr {$top + $track_lift}]
        for {set k 0} {$k < $used} {incr k} {
            if {$k > 0} {
                set wides [expr {[lindex $broad $k] + [lindex $broad [expr {$k - 1}]]}]
                incr ty [lindex [list $track_narrow [expr {$track_wide + $pad + 30}] \
                    [expr {2 * $track_wide + 30}]] $wides]
            }
            lappend heights $ty
        }

        set tracks [dict create]
        dict for {net level} $levels {
            set ty [lindex $heights $level]
            dict set tracks $net $ty
            set half [expr {[lsearch -exact $wide $net] >= 0 ? $track_wide : $track_half}]
            lassign [dict get $spans $net] left right
            lappend ops [list paint m2 $left [expr {$ty - $half}] $right [expr {$ty + $half}]]
            lappend ops [list label $net m2 [expr {$left + $half}] $ty]
            if {[dict exists $trunk_x $net]} {
                lappend ops {*}[trunk_stack [dict get $trunk_x $net] $ty]
                dict lappend stacks $net $ty
            }
        }
        foreach shield $shields {
            lassign $shield level left right
            if {$ground_x eq ""} {error "layout: a shield needs a trunk of $ground"}
            set ty [lindex $heights $level]
            set left  [expr {min($left, $ground_x - $pad)}]
            set right [expr {max($right, $ground_x + $pad)}]
            lappend ops [list paint m2 $left [expr {$ty - $track_half}] $right \
                [expr {$ty + $track_half}]]
            lappend ops {*}[trunk_stack $ground_x $ty]
            dict lappend stacks $ground $ty
        }
        # a trunk that lands on several levels of one channel, as the ground
        # trunk does at its shields, joins them on metal3
        set landed [dict create]
        dict for {net ys} $stacks {
            set here [lmap y $ys {expr {$y > $top ? $y : [continue]}}]
            if {[llength $here] > 1} {
                set tx [dict get $trunk_x $net]
                lappend ops [list paint m3 [expr {$tx - $pad}] [tcl::mathfunc::min {*}$here] \
                    [expr {$tx + $pad}] [tcl::mathfunc::max {*}$here]]
            }
        }

        foreach strap $straps {
            lassign $strap net x y
            set ty [dict get $tracks $net]
            lappend ops [list paint m3 [expr {$x - $pad}] [expr {$y - $pad}] \
                [expr {$x + $pad}] [expr {$ty + $pad}]]
            lappend ops [rect via2 $x $ty 28] [rect m2 $x $ty $pad]
        }

        lappend depths $used
        set ceiling [expr {$used ? [lindex $heights end] + $pad + 100 : $top}]
        if {$r < $count - 1} {
            set next [lindex $rows [expr {$r + 1}]]
            set ceiling [expr {max($ceiling, $top + [spacing [dict get $row kinds] \
                [dict get $next kinds]])}]
        }
        set cursor $ceiling
    }
    set height $cursor

    # trunks, the ports up to the top edge
    set pins [dict create]
    dict for {net tx} $trunk_x {
        set ys [dict get $stacks $net]
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - $pad}]
        set is_port [expr {[lsearch -exact $ports $net] >= 0}]
        set upper [expr {$is_port ? $height : [tcl::mathfunc::max {*}$ys] + $pad}]
        lappend ops [list paint m4 [expr {$tx - $pad}] $bottom [expr {$tx + $pad}] $upper]
        if {$is_port} {
            # the pin drops to metal3 just under the top edge, joined to the
            # trunk's own landing in the top channel
            set py [expr {$height - 2 * $pad}]
            set last [tcl::mathfunc::max {*}$ys]
            set from [expr {$last > $top ? min($last, $py - 92) : $py - 92}]
            lappend ops [rect via3 $tx $py 32] \
                [list paint m3 [expr {$tx - $pad}] $from [expr {$tx + $pad}] [expr {$py + $pad}]]
            dict set pins $net [list $tx $height]
        }
    }
    return [dict create ops $ops pins $pins depths $depths trunks [dict values $trunk_x]]
}

# Metal2 track to metal4 trunk at one point, the metal3 between them long
# enough for the minimum area of metal3
proc coa::trunk_stack {x y} {
    variable pad
    return [list [rect m2 $x $y $pad] [rect via2 $x $y 28] [rect via3 $x $y 32] \
        [rect m4 $x $y $pad] \
        [list paint m3 [expr {$x - $pad}] [expr {$y - 66}] [expr {$x + $pad}] [expr {$y + 66}]]]
}

# Levels of the tracks of one channel, from a span {left right} of every
# net: each class packed from the left edge into levels of its own, the
# classes in the order of the table, and a shield level between two
# classes over the stretch where both have tracks. Returns the level of
# every net and the shields as {level left right}.
proc coa::pack_channel {spans classes} {
    set gap 60
    set levels [dict create]
    set shields {}
    set base 0
    set previous {}
    foreach group [net_groups [dict keys $spans] $classes] {
        if {![llength $group]} continue
        set order [lsort -command [list coa::by_left $spans] $group]
        set ends {}
        set low 1000000
        set high -1000000
        foreach net $order {
            lassign [dict get $spans $net] left right
            set low  [expr {min($low, $left)}]
            set high [expr {max($high, $right)}]
            set level -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + $gap <= $left} {set level $k; break}
            }
            if {$level < 0} {
                set level [llength $ends]
                lappend ends $right
            } else {
                lset ends $level $right
            }
            dict set levels $net [expr {$base + $level}]
        }
        if {[llength $previous]} {
            lassign $previous before_low before_high
            set left  [expr {max($low, $before_low)}]
            set right [expr {min($high, $before_high)}]
            if {$left < $right} {
                foreach net $group {dict incr levels $net}
                lappend shields [list $base $left $right]
                incr base
            }
        }
        incr base [llength $ends]
        set previous [list $low $high]
    }
    return [list $levels $shields]
}

proc coa::by_left {spans a b} {
    set left_a [lindex [dict get $spans $a] 0]
    set left_b [lindex [dict get $spans $b] 0]
    if {$left_a != $left_b} {return [expr {$left_a < $left_b ? -1 : 1}]}
    return [string compare $a $b]
}

# A metal4 trunk for every net that spans channels: as near the middle of
# its columns as it can go, clear of the columns of the channels where it
# lands, of the capacitors and subcells it passes over, and of the other
# trunks, with three pitches between trunks of two classes. The ground
# trunk, which the shields reach in any channel, is placed first and kept
# clear of the columns of every channel.
proc coa::place_trunks {trunks channels ports classes ground width} {
    variable pad
    variable strap_pitch
    set count [llength $channels]
    set class_of [dict create]
    set k 0
    foreach group [net_groups [dict keys $trunks] $classes] {
        foreach net $group {dict set class_of $net $k}
        incr k
    }

    set order {}
    if {[dict exists $trunks $ground]} {lappend order $ground}
    foreach net [lsort [dict keys $trunks]] {
        if {$net ne $ground} {lappend order $net}
    }
    set placed [dict create]
    set reach [dict create]
    foreach net $order {
        set list [dict get $trunks $net]
        set low  [expr {$net eq $ground ? 0 : [tcl::mathfunc::min {*}$list]}]
        set high [expr {[lsearch -exact $ports $net] >= 0 ? $count : [tcl::mathfunc::max {*}$list]}]
        set landing [expr {$net eq $ground ? [lsearch -all [lrepeat $count x] x] : $list}]
        if {[lsearch -exact $ports $net] >= 0} {lappend landing [expr {$count - 1}]}
        set xs {}
        foreach c $list {lappend xs {*}[dict get [lindex $channels $c] columns $net]}
        set xs [lsort -integer $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]

        set found ""
        for {set step 0} {$step < 2 * $width / $strap_pitch + 2} {incr step} {
            set offset [expr {(($step + 1) / 2) * $strap_pitch * ($step % 2 ? 1 : -1)}]
            set x [expr {$middle + $offset}]
            set x [expr {$x - $x % 2}]
            if {$x < $pad || $x > $width - $pad} continue
            if {[trunk_clear $x $net $low $high $landing $channels $placed $reach $class_of]} {
                set found $x
                break
            }
        }
        if {$found eq ""} {error "layout: no room for a trunk of $net"}
        dict set placed $net $found
        dict set reach $net [list $low $high]
    }
    return $placed
}

proc coa::trunk_clear {x net low high landing channels placed reach class_of} {
    variable strap_pitch
    foreach c $landing {
        dict for {other xs} [dict get [lindex $channels $c] columns] {
            foreach column $xs {
                if {$other eq $net && $column == $x} continue
                if {abs($column - $x) < $strap_pitch} {return 0}
            }
        }
    }
    for {set c [expr {$low + 1}]} {$c <= $high && $c < [llength $channels]} {incr c} {
        foreach span [dict get [lindex $channels $c] blocked] {
            lassign $span b0 b1
            if {$x > $b0 - $strap_pitch && $x < $b1 + $strap_pitch} {return 0}
        }
    }
    dict for {other tx} $placed {
        lassign [dict get $reach $other] other_low other_high
        if {$other_high < $low || $other_low > $high} continue
        set apart [expr {[dict get $class_of $other] == [dict get $class_of $net] ? 1 : 3}]
        if {abs($tx - $x) < $apart * $strap_pitch} {return 0}
    }
    return 1
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc coa::build_cell {cell circuits layouts table classes wide supply ground} {
    variable wide_nets
    if {![dict exists $circuits $cell]} {error "layout: no subcircuit $cell"}
    set wide_nets [concat $supply $ground $wide]
    set ports [dict get $circuits $cell ports]

    set rows {}
    foreach devices [arrange $cell $circuits $table $supply $ground] {
        lappend rows [build_row $devices $circuits $layouts $supply $ground]
    }
    check_wells $cell $rows $supply $ground
    set routed [route $rows $ports $classes $ground $wide_nets]
    set bbox [emit $cell [dict get $routed ops] [dict get $routed pins] $ports]

    set number 0
    foreach row $rows depth [dict get $routed depths] {
        incr number
        lassign [dict get $row bbox] x0 y0 x1 y1
        puts "layout: $cell row $number [format "%.1f x %.1f" [expr {($x1 - $x0) / 200.0}] \
              [expr {($y1 - $y0) / 200.0}]] um, $depth tracks, [dict get $row names]"
    }
    return [dict create cell $cell bbox $bbox ports $ports pins [dict get $routed pins] \
        trunks [dict get $routed trunks]]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# Taps are drawn as the kit's guard rings are, local interconnect over tap
# diffusion 0.17 um wide, but contacted only every 10 um: the resistance
# extraction makes a node of every contact, and a contact row along every
# ring gave the supplies some 13,000 resistors, whose operating point took
# minutes to solve.
namespace eval coa {
    variable tap_step 2000
}

# A straight tap over the box, contacted at both ends and every tap_step
proc coa::tap_line {contact diffusion x0 y0 x1 y1} {
    variable tap_step
    box values $x0 $y0 $x1 $y1
    paint li
    paint $diffusion
    set vertical [expr {$y1 - $y0 > $x1 - $x0}]
    set from [expr {($vertical ? $y0 : $x0) + 100}]
    set to   [expr {($vertical ? $y1 : $x1) - 100}]
    set count [expr {max(1, int(ceil(double($to - $from) / $tap_step)))}]
    for {set k 0} {$k <= $count} {incr k} {
        set at [expr {$from + ($to - $from) * $k / $count}]
        if {$vertical} {
            box values $x0 [expr {$at - 17}] $x1 [expr {$at + 17}]
        } else {
            box values [expr {$at - 17}] $y0 [expr {$at + 17}] $y1
        }
        paint $contact
    }
}

# A tap ring centred on the edges of the box
proc coa::tap_ring {contact diffusion} {
    lassign [box values] x0 y0 x1 y1
    tap_line $contact $diffusion [expr {$x0 - 17}] [expr {$y0 - 17}] [expr {$x1 + 17}] [expr {$y0 + 17}]
    tap_line $contact $diffusion [expr {$x0 - 17}] [expr {$y1 - 17}] [expr {$x1 + 17}] [expr {$y1 + 17}]
    tap_line $contact $diffusion [expr {$x0 - 17}] [expr {$y0 - 17}] [expr {$x0 + 17}] [expr {$y1 + 17}]
    tap_line $contact $diffusion [expr {$x1 - 17}] [expr {$y0 - 17}] [expr {$x1 + 17}] [expr {$y1 + 17}]
}

proc coa::substrate_ring {} {
    tap_ring psc psd
}

# An n-well grown 0.265 um beyond its tap ring, as the kit's nwell_draw
proc coa::well_ring {} {
    lassign [box values] x0 y0 x1 y1
    box values [expr {$x0 - 53}] [expr {$y0 - 53}] [expr {$x1 + 53}] [expr {$y1 + 53}]
    paint nwell
    box values $x0 $y0 $x1 $y1
    tap_ring nsc nsd
}

# A deep n-well with its n-well ring 1.43 um wide and a tap ring 0.03 um
# outside the deep n-well, as the kit's deep_nwell_draw
proc coa::deep_ring {} {
    lassign [box values] x0 y0 x1 y1
    paint dnwell
    set g0 [expr {$x0 - 80}]
    set h0 [expr {$y0 - 80}]
    set g1 [expr {$x1 + 80}]
    set h1 [expr {$y1 + 80}]
    foreach piece [list [list $g0 $h0 [expr {$g0 + 286}] $h1] \
                       [list $g0 $h0 $g1 [expr {$h0 + 286}]] \
                       [list $g0 [expr {$h1 - 286}] $g1 $h1] \
                       [list [expr {$g1 - 286}] $h0 $g1 $h1]] {
        box values {*}$piece
        paint nwell
    }
    box values [expr {$x0 - 6}] [expr {$y0 - 6}] [expr {$x1 + 6}] [expr {$y1 + 6}]
    tap_ring nsc nsd
}

# Paint goes down in passes: the p-well before the deep n-well ring that
# borders it, and every cut last, so that no later paint lands on a cut.
# Every channel track carries the name of its net.
proc coa::emit {cell operations pins ports} {
    variable pad
    load $cell
    set cuts {mcon via1 via2 via3}
    foreach pass {wells kits cells metals cuts labels} {
        foreach operation $operations {
            set verb [lindex $operation 0]
            set what [lindex $operation 1]
            set wanted [switch $pass {
                wells  {expr {$verb eq "paint" && $what eq "pwell"}}
                kits   {expr {$verb in {kit tap}}}
                cells  {expr {$verb eq "cell"}}
                metals {expr {$verb eq "paint" && $what ne "pwell" && [lsearch $cuts $what] < 0}}
                cuts   {expr {$verb eq "paint" && [lsearch $cuts $what] >= 0}}
                labels {expr {$verb eq "label"}}
            }]
            if {!$wanted} continue
            switch $verb {
                paint {
                    box values {*}[lrange $operation 2 5]
                    paint $what
                }
                kit {
                    box values {*}[lrange $operation 2 5]
                    if {[string match coa::* $what]} {$what} else {sky130::$what}
                }
                tap {
                    lassign $operation - contact diffusion x0 y0 x1 y1
                    tap_line $contact $diffusion $x0 $y0 $x1 $y1
                }
                label {
                    lassign $operation - name layer x y
                    box values $x $y $x $y
                    label $name c $layer
                }
                cell {
                    lassign $operation - name instance x y
                    box values $x $y $x $y
                    getcell $name
                    identify $instance
                }
            }
        }
    }

    set index 1
    foreach port $ports {
        if {![dict exists $pins $port]} {error "layout: port $port of $cell has no trunk"}
        lassign [dict get $pins $port] x y
        box values [expr {$x - $pad}] [expr {$y - 2 * $pad}] [expr {$x + $pad}] $y
        label $port c metal4
        port make $index
        incr index
    }
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}
