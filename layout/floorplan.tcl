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
    variable track_lift    160
    variable trunk_gap     200
}

# ------------------------------------------------------------------------------
# Well keys
# ------------------------------------------------------------------------------

# Every element gets a key {kind net}: psub (substrate tied to ground), nwell
# and dnw (isolated p-well in deep n-well) with their bulk net, cap and block.
proc coa::well_key {device circuits ground} {
    set model [dict get $device model]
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

# Rows of devices, bottom to top, from the placement table. Devices missing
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

    set columns [dict get {psub 1 nwell 1 dnw 2 cap 0 block 0} $kind]
    set x [expr {$columns ? $ring_margin + $columns * $strap_pitch : 0}]
    set ops {}
    set straps {}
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
        set low [expr {min($low, [dict get $element low] + $dy)}]
        set x [expr {$x + [dict get $element width]}]
        lappend names [dict get $element name]
    }
    if {!$columns} {
        return [dict create kind $kind ops $ops straps $straps \
            bbox [list 0 $low $x $high] names $names]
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
            lappend wells [list kit subconn_guard_draw $r0 $r1 $r2 $r3]
            lappend straps [list $net $first $r3]
            set grow 40
        }
        nwell {
            lappend wells [list kit nwell_draw $r0 $r1 $r2 $r3]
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
            lappend wells [list kit subconn_guard_draw $r0 $r1 $r2 $r3]
            lappend wells [list kit deep_nwell_draw $d0 $d1 $d2 $d3]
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
    return [dict create kind $kind ops [concat $wells $ops] straps $straps \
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
        lassign [dict get $group bbox] g0 g1 g2 g3
        if {[llength $previous]} {
            set cursor [expr {$cursor + [spacing $previous [list $kind]]}]
        }
        set dx [expr {$cursor - $g0}]
        set dy [expr {$high - $g3}]
        lappend ops {*}[shift [dict get $group ops] $dx $dy]
        lappend straps {*}[shift_straps [dict get $group straps] $dx $dy]
        set cursor [expr {$g2 + $dx}]
        set low [expr {min($low, $g1 + $dy)}]
        set previous [list $kind]
        lappend kinds $kind
        lappend keys $key
        lappend marks $parts
        lappend names {*}[dict get $group names]
    }
    return [dict create ops $ops straps $straps kinds $kinds keys $keys \
        parts $marks bbox [list 0 $low $cursor $high] names $names]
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

# Groups laid side by side, with an empty name for the ground shield that
# goes between two groups.
proc coa::shielded {groups} {
    set order {}
    foreach group $groups {
        if {[llength $group] == 0} continue
        if {[llength $order]} {lappend order ""}
        lappend order {*}$group
    }
    return $order
}

# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------

# Rows are stacked with a routing channel above each, and end flush at the
# right. Every terminal column rises on metal3 to a metal2 track of its net
# in the channel above its row; nets that span channels, and all ports, meet
# on metal3 trunks at the right. Tracks and trunks are grouped by net class,
# with a ground shield between two groups: a track across the channel, or a
# trunk over the whole field, tied to the ground tracks it crosses.
proc coa::route {rows ports classes ground} {
    variable pad
    variable strap_pitch
    variable track_pitch
    variable track_lift
    variable trunk_gap

    set ops {}
    set channels {}
    set cursor 0
    set width 0
    foreach row $rows {
        set width [expr {max($width, [lindex [dict get $row bbox] 2])}]
    }
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        lassign [dict get $row bbox] x0 y0 x1 y1
        set dx [expr {$width - $x1}]
        set dy [expr {$cursor - $y0}]
        lappend ops {*}[shift [dict get $row ops] $dx $dy]
        set straps [shift_straps [dict get $row straps] $dx $dy]
        set top [expr {$y1 + $dy}]

        set nets [lsort -unique [lmap strap $straps {lindex $strap 0}]]
        set tracks [dict create]
        set shields {}
        set k 0
        foreach net [shielded [net_groups $nets $classes]] {
            set ty [expr {$top + $track_lift + $k * $track_pitch}]
            if {$net eq ""} {lappend shields $ty} else {dict set tracks $net $ty}
            incr k
        }
        set ceiling [expr {$top + $track_lift + max($k - 1, 0) * $track_pitch + $pad + 100}]
        if {$r < $count - 1} {
            set next [lindex $rows [expr {$r + 1}]]
            set ceiling [expr {max($ceiling, $top + [spacing [dict get $row kinds] \
                [dict get $next kinds]])}]
        }
        lappend channels [dict create straps $straps tracks $tracks shields $shields]
        set cursor $ceiling
    }
    set height $cursor

    # trunks
    set seen [dict create]
    foreach channel $channels {
        foreach net [dict keys [dict get $channel tracks]] {dict incr seen $net}
    }
    set trunks $ports
    foreach net [lsort [dict keys $seen]] {
        if {[dict get $seen $net] > 1 && [lsearch $trunks $net] < 0} {
            lappend trunks $net
        }
    }
    set trunk_x [dict create]
    set shield_x {}
    set k 0
    foreach net [shielded [net_groups $trunks $classes]] {
        set tx [expr {$width + $trunk_gap + $pad + $k * $strap_pitch}]
        if {$net eq ""} {lappend shield_x $tx} else {dict set trunk_x $net $tx}
        incr k
    }
    if {[llength $shield_x] && ![dict exists $trunk_x $ground]} {
        error "layout: shields need a trunk of $ground"
    }

    # straps, tracks and shields
    set spans [dict create]
    set grounded 0
    foreach channel $channels {
        set tracks [dict get $channel tracks]
        set columns [dict create]
        foreach strap [dict get $channel straps] {
            lassign $strap net x y
            set ty [dict get $tracks $net]
            lappend ops [list paint m3 [expr {$x - $pad}] [expr {$y - $pad}] \
                [expr {$x + $pad}] [expr {$ty + $pad}]]
            lappend ops [rect via2 $x $ty 28]
            dict lappend columns $net $x
        }
        set reach {}
        dict for {net ty} $tracks {
            set xs [dict get $columns $net]
            lappend reach {*}$xs
            set taps {}
            if {[dict exists $trunk_x $net]} {
                lappend taps [dict get $trunk_x $net]
                dict lappend spans $net $ty
            }
            if {$net eq $ground} {
                lappend taps {*}$shield_x
                incr grounded [llength $shield_x]
            }
            foreach tx $taps {
                lappend xs $tx
                lappend ops [rect via2 $tx $ty 28]
            }
            set left  [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
            set right [expr {max([tcl::mathfunc::max {*}$xs] + $pad, $left + 200)}]
            lappend ops [list paint m2 $left [expr {$ty - $pad}] $right [expr {$ty + $pad}]]
        }

        # shields run from the first column to the last trunk
        foreach ty [dict get $channel shields] {
            set taps [list [dict get $trunk_x $ground] {*}$shield_x]
            set left  [expr {[tcl::mathfunc::min {*}$reach] - $pad}]
            set right [expr {[tcl::mathfunc::max {*}[dict values $trunk_x] {*}$shield_x] + $pad}]
            lappend ops [list paint m2 $left [expr {$ty - $pad}] $right [expr {$ty + $pad}]]
            foreach tx $taps {lappend ops [rect via2 $tx $ty 28]}
            dict lappend spans $ground $ty
            incr grounded
        }
    }
    if {[llength $shield_x] && !$grounded} {
        error "layout: the shield trunks meet no track of $ground"
    }

    set pins [dict create]
    foreach net [dict keys $trunk_x] {
        set tx [dict get $trunk_x $net]
        set ys [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        set is_port [expr {[lsearch $ports $net] >= 0}]
        if {[llength $ys] == 0} {
            set bottom [expr {$height - 400}]
        } else {
            set bottom [expr {[tcl::mathfunc::min {*}$ys] - $pad}]
        }
        set upper [expr {$is_port ? $height : [tcl::mathfunc::max {*}$ys] + $pad}]
        lappend ops [list paint m3 [expr {$tx - $pad}] $bottom [expr {$tx + $pad}] $upper]
        if {$is_port} {dict set pins $net [list $tx $height]}
    }

    # shield trunks over the whole field of tracks
    set levels {}
    foreach channel $channels {
        lappend levels {*}[dict values [dict get $channel tracks]] \
            {*}[dict get $channel shields]
    }
    foreach tx $shield_x {
        lappend ops [list paint m3 [expr {$tx - $pad}] \
            [expr {[tcl::mathfunc::min {*}$levels] - $pad}] [expr {$tx + $pad}] \
            [expr {[tcl::mathfunc::max {*}$levels] + $pad}]]
    }
    return [dict create ops $ops pins $pins]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc coa::build_cell {cell circuits layouts table classes supply ground} {
    if {![dict exists $circuits $cell]} {error "layout: no subcircuit $cell"}
    set ports [dict get $circuits $cell ports]

    set rows {}
    foreach devices [arrange $cell $circuits $table $supply $ground] {
        lappend rows [build_row $devices $circuits $layouts $supply $ground]
    }
    check_wells $cell $rows $supply $ground
    set routed [route $rows $ports $classes $ground]
    set bbox [emit $cell [dict get $routed ops] [dict get $routed pins] $ports]

    set number 0
    foreach row $rows {
        incr number
        set width [expr {[lindex [dict get $row bbox] 2] / 200.0}]
        puts "layout: $cell row $number [format %.1f $width] um [dict get $row keys]\
              [dict get $row names]"
    }
    return [dict create cell $cell bbox $bbox ports $ports pins [dict get $routed pins]]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Paint goes down in passes: the p-well before the deep n-well ring that
# borders it, and every cut last, so that no later paint lands on a cut.
proc coa::emit {cell operations pins ports} {
    variable pad
    load $cell
    set cuts {mcon via1 via2 via3}
    foreach pass {wells kits cells metals cuts} {
        foreach operation $operations {
            set verb [lindex $operation 0]
            set what [lindex $operation 1]
            set wanted [switch $pass {
                wells  {expr {$verb eq "paint" && $what eq "pwell"}}
                kits   {expr {$verb eq "kit"}}
                cells  {expr {$verb eq "cell"}}
                metals {expr {$verb eq "paint" && $what ne "pwell" && [lsearch $cuts $what] < 0}}
                cuts   {expr {$verb eq "paint" && [lsearch $cuts $what] >= 0}}
            }]
            if {!$wanted} continue
            switch $verb {
                paint {
                    box values {*}[lrange $operation 2 5]
                    paint $what
                }
                kit {
                    box values {*}[lrange $operation 2 5]
                    sky130::$what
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
        label $port c metal3
        port make $index
        incr index
    }
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}
