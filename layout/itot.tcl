# ------------------------------------------------------------------
# itot.tcl  cascoded 1:1 PMOS Itot mirror
# ------------------------------------------------------------------

# ==================================================================
# Sizes
# ==================================================================
set finger      20       ;# um, mirror finger width
set length      2.5
set pattern     {in out out in in out out in in out}   ;# units of two fingers S D S
set cascode_w   20
set cascode_l   0.6
set cascode_nf  5
set out         build/layout/itot

source [file join [file dirname [info script]] draw.tcl]

# tap row on local interconnect only, so metal 1 crosses it freely
proc tap_row {tap_type contact x1 x2 y {inset 0.12}} {
    rect $tap_type $x1 $y $x2 [expr {$y + $::tap}]
    rect li $x1 [expr {$y + 0.12}] $x2 [expr {$y + 0.29}]
    cuts $contact [expr {$x1 + $inset}] [expr {$y + 0.12}] [expr {$x2 - $inset}] [expr {$y + 0.29}] 0
}

proc riser {center y1 y2 via_y} {
    rect m3 [expr {$center - 0.21}] $y1 [expr {$center + 0.21}] $y2
    foreach y $via_y {
        rect via2 [expr {$center - 0.14}] $y [expr {$center + 0.14}] [expr {$y + 0.28}]
    }
}

load itot
snap internal

# ==================================================================
# Mirror row
# ==================================================================
# Five units per device cannot share one centroid on a line, so the
# pattern leaves the centroids a fifth of a unit apart.  Tap rows
# above and below keep every diffusion within 15 um of a tap, and
# every source stripe reaches both rows on local interconnect.
set y2 $finger
set vdd_bus  [list [expr {$y2 + 2.0}] [expr {$y2 + 3.0}]]
set iref_bus [list [expr {$y2 + 3.6}] [expr {$y2 + 4.2}]]
set in_bus   [list -2.1 -1.5]
set out_bus  [list -3.3 -2.7]
set x 0.0
set sources {}
set drains {}
set gates {}

lassign [dummy_finger pfet $x $length $y2] x outer inner
lappend sources $outer $inner
foreach device $pattern {
    lappend gates [gate pfet $x $length 0 $y2 1]
    set x [expr {$x + $length}]
    lappend drains [list [stripe pdiff pdc $x $column 0 $y2] $device]
    set x [expr {$x + $column}]
    lappend gates [gate pfet $x $length 0 $y2 1]
    set x [expr {$x + $length}]
    lappend sources [stripe pdiff pdc $x $column 0 $y2]
    set x [expr {$x + $column}]
}
set dummy [gate pfet $x $length 0 $y2 1]
set x [expr {$x + $length}]
set outer [stripe pdiff pdc $x $column 0 $y2]
lappend sources $outer
rect li [expr {$dummy - 0.085}] [expr {$y2 - 0.1}] [expr {$outer + 0.085}] [expr {$y2 + 0.60}]
set row_right [expr {$x + $column}]

# tap rows
tap_row nsd nsc 0 $row_right [expr {$y2 + 0.9}]
tap_row nsd nsc 0 $row_right -0.71
foreach center $sources {
    rect li [expr {$center - 0.085}] -0.59 [expr {$center + 0.085}] [expr {$y2 + 1.19}]
}

# buses
foreach {name span} [list VDD $vdd_bus IREF $iref_bus drain_in $in_bus drain_out $out_bus] {
    rect m2 0 [lindex $span 0] $row_right [lindex $span 1]
}
pin VDD m2 0 [lindex $vdd_bus 0] $row_right [lindex $vdd_bus 1]
pin IREF m2 0 [lindex $iref_bus 0] $row_right [lindex $iref_bus 1]
foreach center $sources {
    drop $center 0 {*}$vdd_bus
}
foreach center $gates {
    rect mcon [expr {$center - 0.085}] [expr {$y2 + 0.33}] [expr {$center + 0.085}] [expr {$y2 + 0.50}]
    drop $center [expr {$y2 + 0.27}] {*}$iref_bus
}
foreach item $drains {
    lassign $item center device
    if {$device eq "in"} {
        drop $center 0 {*}$in_bus
    } else {
        drop $center 0 {*}$out_bus
    }
}

# ==================================================================
# Cascodes
# ==================================================================
# Sources join on metal 2 above each cascode and rise on metal 3 to
# their drain bus, and MCI's drain rises to IREF the same way.  The
# taps beside a cascode reach VDD through the shared well only.
proc cascode {x0 y_top source_bus drain_net} {
    global cascode_w cascode_l cascode_nf column tap gap well bus iref_bus
    set y1 [expr {$y_top - $cascode_w}]
    set x $x0
    stripe nsd nsc $x $tap $y1 $y_top
    set x [expr {$x + $tap + $gap}]
    set first $x
    lassign [finger_row pfet $cascode_l $cascode_nf $x $y1 $y_top] x sources drains gates
    set last $x
    set x [expr {$x + $gap}]
    stripe nsd nsc $x $tap $y1 $y_top
    set x [expr {$x + $tap}]

    # gate strip with its pad beside the first source
    set pad [expr {$first - 0.3}]
    gate_strip $pad $y1 [lindex $gates end]

    # drain strap below
    set low [expr {$y1 - 1.2}]
    rect m2 $first [expr {$low - $bus}] $last $low
    foreach center $drains {
        drop $center $y1 [expr {$low - $bus}] $low
    }

    # source strap above, up on metal 3
    set high [expr {$y_top + 0.4}]
    rect m2 $first $high $last [expr {$high + $bus}]
    foreach center $sources {
        drop $center $y_top $high [expr {$high + $bus}]
    }
    set middle [expr {($x0 + $x) / 2.0}]
    riser $middle $high [lindex $source_bus 1] \
        [list [expr {$high + 0.16}] [expr {[lindex $source_bus 0] + 0.16}]]
    if {$drain_net eq "IREF"} {
        set center [expr {$last - 0.3}]
        riser $center [expr {$low - $bus}] [lindex $iref_bus 1] \
            [list [expr {$low - $bus + 0.16}] [expr {[lindex $iref_bus 0] + 0.16}]]
    } else {
        pin $drain_net m2 $first [expr {$low - $bus}] $last $low
    }
    return [list $pad $y1 $x]
}

set cascode_top [expr {[lindex $out_bus 0] - 1.4}]
set middle [expr {$row_right / 2.0}]
lassign [cascode [expr {$middle - 12.0}] $cascode_top $in_bus IREF] pad_in y1
lassign [cascode [expr {$middle + 7.0}] $cascode_top $out_bus VC] pad_out y1 cascode_right

# both cascode gates on one strip
rect li [expr {$pad_in - 0.085}] [expr {$y1 - 0.60}] [expr {$pad_out + 0.085}] [expr {$y1 - 0.25}]
pin VBP m1 [expr {$pad_in - 0.13}] [expr {$y1 - 0.64}] [expr {$pad_in + 0.13}] [expr {$y1 - 0.27}]

# one well for the mirror and its cascodes
set well_bottom [expr {$y1 - 2.5}]
rect nwell [expr {-$well}] $well_bottom [expr {$row_right + $well}] [expr {$y2 + 1.31 + $well}]

# ==================================================================
# Substrate ring on VSS
# ==================================================================
set ring_left   -1.5
set ring_right  [expr {$row_right + 1.5}]
set ring_bottom [expr {$well_bottom - 1.5}]
set ring_top    [expr {[lindex $iref_bus 1] + 1.0}]
foreach x [list $ring_left [expr {$ring_right - $tap}]] {
    stripe psd psc $x $tap $ring_bottom $ring_top
}
foreach y [list $ring_bottom [expr {$ring_top - $tap}]] {
    tap_row psd psc $ring_left $ring_right $y 0.6
    cuts mcon [expr {$ring_left + 0.6}] [expr {$y + 0.12}] [expr {$ring_right - 0.6}] [expr {$y + 0.29}] 0
    rect m1 $ring_left [expr {$y + 0.075}] $ring_right [expr {$y + 0.335}]
}
pin VSS m1 $ring_left $ring_bottom [expr {$ring_left + $tap}] $ring_top

# ==================================================================
# Output
# ==================================================================
finish itot $ring_left $ring_bottom $ring_right $ring_top
