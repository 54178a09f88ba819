# ==============================================================================
# coa.tcl             Magic layout of the current-mode op amp
# ==============================================================================

set here [file dirname [file normalize [info script]]]
foreach part {spice devices floorplan coa_place} {
    source [file join $here $part.tcl]
}

set design_dir  design/coa
set gds_dir     build/gds
set mag_dir     build/layout
set cells       {coa_gm coa}

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

snap internal
drc off
file mkdir $gds_dir $mag_dir
set circuits [coa::read_spice [lmap cell $cells {file join $design_dir $cell.spice}]]

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

set layouts [dict create]
set failed [catch {foreach cell $cells {
    if {![dict exists $circuits $cell]} {
        error "layout: no subcircuit $cell in $design_dir"
    }
    set ports [dict get $circuits $cell ports]
    set table {}
    if {[info exists placement($cell)]} {set table $placement($cell)}

    set rows {}
    foreach devices [coa::arrange $cell $circuits $table $supply_net $ground_net] {
        lappend rows [coa::build_row $devices $circuits $layouts $supply_net $ground_net]
    }
    coa::check_wells $cell $rows $supply_net $ground_net
    set routed [coa::route $rows $ports]
    set bbox [coa::emit $cell [dict get $routed ops] [dict get $routed pins] $ports]
    dict set layouts $cell [dict create cell $cell bbox $bbox ports $ports \
        pins [dict get $routed pins]]

    set rownumber 0
    foreach row $rows {
        incr rownumber
        puts "layout: $cell row $rownumber [dict get $row keys]"
    }
}} message]
if {$failed} {
    puts stderr $message
    exit 1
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
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    lassign [dict get $layouts $cell bbox] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]
    puts [format "layout: %-8s %8.1f um x %6.1f um  %9.0f um2  drc %s" $cell \
        [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}] $area $errors]
}

quit -noprompt
