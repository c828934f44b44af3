#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# merge.tcl  parallel fingers of an extracted netlist as one device
# ------------------------------------------------------------------
# Magic writes every finger of the drawn core as its own transistor,
# 379 in all, and the operating points of the whole circuit then take
# about 2.5 times as long as with one device per finger group.  The
# fingers of one device have the same nodes, model, W and L, so they
# are written as one device with nf fingers and their junction areas
# and perimeters summed.  Drain and source are taken in the order that
# puts the source on the body where one of them is, so fingers drawn
# in both orientations join.

namespace eval merge {}

proc merge::number {text} {
    set scale {T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.eE]+)(T|G|meg|k|m|u|n|p|f)?$} $text -> value unit]} {
        if {![string is double -strict $value]} {
            error "not a number: $text"
        }
        if {$unit eq ""} {
            return [expr {double($value)}]
        }
        return [expr {$value * [dict get $scale [string tolower $unit]]}]
    }
    error "not a number: $text"
}

# Lines of a netlist as text, with continuation lines joined
proc merge::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# The merged netlist of one extracted subcircuit
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    set inside 0
    foreach line [merge::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside 1
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            foreach key $order {
                lassign $key drain gate source body model width length
                set group [dict get $groups $key]
                set fingers [dict get $group fingers]
                lappend out [format "XM%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                    [lsearch -exact $order $key] $drain $gate $source $body $model \
                    [expr {$width * $fingers}] $length $fingers \
                    [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
            }
            set inside 0
            lappend out $line
            continue
        }
        if {!$inside || ![string match -nocase x* $first]} {
            lappend out $line
            continue
        }

        # one finger: X d g s b model key=value ...
        if {[llength $words] < 6} {
            error "a device needs four nodes and a model: $line"
        }
        lassign [lrange $words 1 5] drain gate source body model
        set values [dict create]
        foreach pair [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                error "not a parameter '$pair' in: $line"
            }
            dict set values [string tolower $name] $value
        }
        foreach name {w l ad as pd ps} {
            if {![dict exists $values $name]} {
                error "no $name in: $line"
            }
        }
        if {[dict exists $values nf] && [merge::number [dict get $values nf]] != 1} {
            error "a finger with nf other than 1: $line"
        }
        set drain_area [merge::number [dict get $values ad]]
        set source_area [merge::number [dict get $values as]]
        set drain_edge [merge::number [dict get $values pd]]
        set source_edge [merge::number [dict get $values ps]]
        if {$drain eq $body || ($source ne $body && [string compare $drain $source] > 0)} {
            lassign [list $source $drain] drain source
            lassign [list $source_area $drain_area] drain_area source_area
            lassign [list $source_edge $drain_edge] drain_edge source_edge
        }
        set width [merge::number [dict get $values w]]
        set key [list $drain $gate $source $body $model $width [dict get $values l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create fingers 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend order $key
        }
        dict with groups $key {
            incr fingers
            set ad [expr {$ad + $drain_area}]
            set as [expr {$as + $source_area}]
            set pd [expr {$pd + $drain_edge}]
            set ps [expr {$ps + $source_edge}]
        }
    }
    if {$inside} {
        error "no .ends"
    }
    return [join $out \n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv source target
    set handle [open $source r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt } $text]} {
        puts stderr "merge.tcl: no .subckt in $source"
        exit 1
    }
    set merged [merge::netlist $text]
    set handle [open $target w]
    puts $handle "* generated by layout/merge.tcl (make merged) from $source; do not edit"
    puts $handle $merged
    close $handle
}
