# ==============================================================================
# spice.tcl           Sizing reader for the layout scripts
# ==============================================================================

namespace eval coa {}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# Sizes are taken in microns. A value written with a SPICE scale suffix (2u,
# 500n) is brought back to microns, because the kit's models read bare numbers
# as microns.
proc coa::microns {text} {
    set value [expr {double([magic::spice2float $text])}]
    if {[regexp -nocase {[a-z]} $text] && abs($value) < 1e-3} {
        set value [expr {$value * 1e6}]
    }
    return $value
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The sizer's JSON (python -m recamp size) holds the ports of every cell, its
# elements, each with name, model, nets and lower-case parameters, and the
# placement of its matched groups, so the layout and the netlists come from
# one sizing.
proc coa::read_sizing {path cells} {
    package require json
    if {![file isfile $path]} {
        error "layout: missing sizing $path; run python -m recamp size"
    }
    set handle [open $path r]
    set document [json::json2dict [read $handle]]
    close $handle
    set circuits [dict create]
    foreach cell $cells {
        if {![dict exists $document cells $cell elements]} {
            error "layout: no cell $cell in $path"
        }
        set elements {}
        foreach element [dict get $document cells $cell elements] {
            lappend elements [dict remove $element section]
        }
        set groups {}
        if {[dict exists $document cells $cell groups]} {
            set groups [dict get $document cells $cell groups]
        }
        dict set circuits $cell [dict create ports [dict get $document cells $cell ports] \
            elements $elements groups $groups]
    }
    return $circuits
}
