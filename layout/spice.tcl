# ==============================================================================
# spice.tcl           Subcircuit reader for the layout scripts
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
# Reader
# ------------------------------------------------------------------------------

# Returns a dict from subcircuit name to {ports {...} elements {...}}. Each
# element is a dict with name, model and nets, plus its lower-case parameters.
proc coa::read_spice {paths} {
    set lines {}
    foreach path $paths {
        set handle [open $path r]
        foreach line [split [read $handle] "\n"] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            regsub {\s;.*$} $line "" line
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} continue
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
    }

    set circuits [dict create]
    set current  ""
    foreach line $lines {
        regsub -all {\s*=\s*} $line "=" line
        set words [regexp -all -inline {\S+} $line]
        set head  [string tolower [lindex $words 0]]

        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] < 0} {lappend ports $word}
            }
            dict set circuits $current [dict create ports $ports elements {}]
            continue
        }
        if {$head eq ".ends"} {
            set current ""
            continue
        }
        if {[string index $head 0] eq "."} continue
        if {$current eq ""} continue
        if {[string index $head 0] ne "x"} {
            error "layout: element [lindex $words 0] in $current is not a\
                   subcircuit call; only X lines are drawn"
        }

        set nodes {}
        set element [dict create name [lindex $words 0]]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set element [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set element model [lindex $nodes end]
        dict set element nets  [lrange $nodes 0 end-1]
        set elements [dict get $circuits $current elements]
        lappend elements $element
        dict set circuits $current elements $elements
    }
    return $circuits
}
