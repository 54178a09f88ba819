# ==============================================================================
# coa.tcl             Magic layout of the current-mode op amp
# ==============================================================================

set here [file dirname [file normalize [info script]]]
foreach part {spice devices floorplan coa_place} {
    source [file join $here $part.tcl]
}

set sizing      build/sizing/coa.json
set gds_dir     build/gds
set mag_dir     build/layout
set cells       {coa_gm coa}

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

snap internal
drc off
file mkdir $gds_dir $mag_dir
if {[catch {coa::read_sizing $sizing $cells} circuits]} {
    puts stderr $circuits
    exit 1
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

set layouts [dict create]
foreach cell $cells {
    set table   {}
    set classes {}
    if {[info exists placement($cell)]} {set table $placement($cell)}
    if {[info exists net_classes($cell)]} {set classes $net_classes($cell)}
    if {[catch {coa::build_cell $cell $circuits $layouts $table $classes \
            $supply_net $ground_net} layout]} {
        puts stderr $layout
        exit 1
    }
    dict set layouts $cell $layout
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set root [pwd]
cd $mag_dir
writeall force
cd $root

foreach cell $cells {
    load $cell
    gds write [file join $gds_dir $cell.gds]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

drc style drc(full)
drc on
foreach cell $cells {
    load $cell
    box values {*}[dict get $layouts $cell bbox]
    drc check
    drc catchup
    set errors [drc list count total]
    lassign [dict get $layouts $cell bbox] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]
    puts [format "layout: %-8s %8.1f um x %6.1f um  %9.0f um2  drc %s" $cell \
        [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}] $area $errors]
}

quit -noprompt
