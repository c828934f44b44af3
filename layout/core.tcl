# ------------------------------------------------------------------
# core.tcl  translinear core, two wells in common centroid
# ------------------------------------------------------------------

# ==================================================================
# Sizes
# ==================================================================
set finger      750      ;# um, translinear finger width
set length      0.5
set in_units    10       ;# per Min, even, a unit is two fingers S D S
set out_units   12       ;# per Mout, even
set order       {1 2 3 4}
set cascode_w   50       ;# um per cascode finger
set cascode_l   0.35
set cascode_nf  4
set out         build/layout/core

source [file join [file dirname [info script]] draw.tcl]
set pitch       1.2      ;# bus rows

# ==================================================================
# Translinear well
# ==================================================================
# The well holds groups of eight units, each group a palindrome of a
# rotation of the order, so every device has the same centroid and
# takes each place in a group equally.  An n-tap column stands
# between groups to keep every diffusion within 15 um of a tap, and
# every group ends in a dummy finger on each side.
proc translinear {x0 units well_net drain_prefix bus_top} {
    global finger length column tap gap well order pitch bus
    set y2 $finger
    set source_bus [list [expr {$bus_top - 1.5}] $bus_top]
    set groups [expr {$units / 2}]
    set x $x0
    set sources {}
    set drains {}
    set gates {}

    for {set group 0} {$group < $groups} {incr group} {
        lappend sources [stripe nsd nsc $x $tap 0 $y2]
        set x [expr {$x + $tap + $gap}]
        set shift [expr {$group % [llength $order]}]
        set turn [concat [lrange $order $shift end] [lrange $order 0 [expr {$shift - 1}]]]
        set pattern [concat $turn [lreverse $turn]]

        lassign [dummy_finger pfethvt $x $length $y2] x outer inner
        lappend sources $outer $inner

        foreach device $pattern {
            lappend gates [list [gate pfethvt $x $length 0 $y2 1] $device]
            set x [expr {$x + $length}]
            lappend drains [list [stripe pdiff pdc $x $column 0 $y2] $device]
            set x [expr {$x + $column}]
            lappend gates [list [gate pfethvt $x $length 0 $y2 1] $device]
            set x [expr {$x + $length}]
            lappend sources [stripe pdiff pdc $x $column 0 $y2]
            set x [expr {$x + $column}]
        }

        set dummy [gate pfethvt $x $length 0 $y2 1]
        set x [expr {$x + $length}]
        set outer [stripe pdiff pdc $x $column 0 $y2]
        lappend sources $outer
        rect li [expr {$dummy - 0.085}] [expr {$y2 - 0.1}] [expr {$outer + 0.085}] [expr {$y2 + 0.60}]
        set x [expr {$x + $column + $gap}]
    }
    lappend sources [stripe nsd nsc $x $tap 0 $y2]
    set x [expr {$x + $tap}]
    rect nwell [expr {$x0 - $well}] [expr {-$well}] [expr {$x + $well}] [expr {$y2 + $well}]

    # source straps, symmetric for every unit
    rect m2 $x0 [lindex $source_bus 0] $x $bus_top
    foreach center $sources {
        drop $center 0 {*}$source_bus
    }
    pin $well_net m2 $x0 [lindex $source_bus 0] $x $bus_top

    # drain buses
    foreach device $order {
        set top [expr {$bus_top - 1.5 - $device * $pitch}]
        rect m2 $x0 [expr {$top - $bus}] $x $top
        pin $drain_prefix$device m2 $x0 [expr {$top - $bus}] $x $top
    }
    foreach item $drains {
        lassign $item center device
        set top [expr {$bus_top - 1.5 - $device * $pitch}]
        drop $center 0 [expr {$top - $bus}] $top
    }

    # gate stubs to the gate lines above
    foreach item $gates {
        lassign $item center device
        set bottom [expr {$y2 + 1.5 + ($device - 1) * $pitch}]
        rect mcon [expr {$center - 0.085}] [expr {$y2 + 0.33}] [expr {$center + 0.085}] [expr {$y2 + 0.50}]
        drop $center [expr {$y2 + 0.27}] $bottom [expr {$bottom + $bus}]
    }
    return $x
}

# ==================================================================
# Cascode in its own well
# ==================================================================
# Sources and taps join on metal 2 above the device and rise on metal 3
# to the drain bus of their translinear device.
proc cascode {x0 y_top source_y1 source_y2 source drain gate_net} {
    global cascode_w cascode_l cascode_nf column tap gap well
    set y1 [expr {$y_top - $cascode_w}]
    set x $x0
    set tap_left [stripe nsd nsc $x $tap $y1 $y_top]
    set x [expr {$x + $tap + $gap}]
    set first $x
    lassign [finger_row pfetlvt $cascode_l $cascode_nf $x $y1 $y_top] x sources drains gates
    set sources [concat [list $tap_left] $sources]
    set x [expr {$x + $gap}]
    lappend sources [stripe nsd nsc $x $tap $y1 $y_top]
    set x [expr {$x + $tap}]
    rect nwell [expr {$x0 - $well}] [expr {$y1 - $well}] [expr {$x + $well}] [expr {$y_top + $well}]

    # gate strip and its pad beside the first source
    set pad [expr {$first - 0.3}]
    gate_strip $pad $y1 [lindex $gates end]
    pin $gate_net m1 [expr {$pad - 0.13}] [expr {$y1 - 0.64}] [expr {$pad + 0.13}] [expr {$y1 - 0.27}]

    # drain strap below
    set low [expr {$y1 - 1.2}]
    rect m2 $first [expr {$low - $::bus}] [expr {$x - $tap - $gap}] $low
    foreach center $drains {
        drop $center $y1 [expr {$low - $::bus}] $low
    }
    pin $drain m2 $first [expr {$low - $::bus}] [expr {$x - $tap - $gap}] $low

    # source strap above, up on metal 3
    set high [expr {$y_top + 0.4}]
    rect m2 $x0 $high $x [expr {$high + $::bus}]
    foreach center $sources {
        drop $center $y_top $high [expr {$high + $::bus}]
    }
    set riser [expr {($x0 + $x) / 2.0}]
    rect m3 [expr {$riser - 0.21}] $high [expr {$riser + 0.21}] $source_y2
    rect via2 [expr {$riser - 0.14}] [expr {$high + 0.16}] [expr {$riser + 0.14}] [expr {$high + 0.44}]
    rect via2 [expr {$riser - 0.14}] [expr {$source_y1 + 0.16}] [expr {$riser + 0.14}] [expr {$source_y2 - 0.16}]
    return $x
}

# ==================================================================
# Core
# ==================================================================
load core
snap internal

set bus_top -1.0
set vr_right [translinear 0 $in_units VR XI $bus_top]
set vc_left  [expr {$vr_right + 2.0}]
set vc_right [translinear $vc_left $out_units VC XO $bus_top]

# gate lines across both wells
foreach device $order {
    set bottom [expr {$finger + 1.5 + ($device - 1) * $pitch}]
    rect m2 0 $bottom $vc_right [expr {$bottom + $bus}]
    pin G$device m2 0 $bottom $vc_right [expr {$bottom + $bus}]
}

# cascodes under their devices
set lowest [expr {$bus_top - 1.5 - [llength $order] * $pitch - $bus}]
set cascode_top [expr {$lowest - 1.4}]
foreach {left right inputs} [list 0 $vr_right 1 $vc_left $vc_right 0] {
    set span [expr {($right - $left) / [llength $order]}]
    foreach device $order {
        set x [expr {$left + ($device - 0.5) * $span - 2.3}]
        set top [expr {$bus_top - 1.5 - $device * $pitch}]
        if {$inputs} {
            cascode $x $cascode_top [expr {$top - $bus}] $top XI$device D$device CI$device
        } else {
            cascode $x $cascode_top [expr {$top - $bus}] $top XO$device Y$device CO$device
        }
    }
}

# substrate ring on VSS
set ring_left   -2.0
set ring_right  [expr {$vc_right + 2.0}]
set ring_bottom [expr {$cascode_top - $cascode_w - 3.5}]
set ring_top    [expr {$finger + 1.5 + [llength $order] * $pitch + 1.0}]
set ring_inner  [expr {$ring_right - $tap}]
stripe psd psc $ring_left $tap $ring_bottom $ring_top
stripe psd psc $ring_inner $tap $ring_bottom $ring_top
foreach y [list $ring_bottom [expr {$ring_top - $tap}]] {
    rect psd $ring_left $y $ring_right [expr {$y + $tap}]
    rect li $ring_left [expr {$y + 0.12}] $ring_right [expr {$y + 0.29}]
    for {set x [expr {$ring_left + 0.12}]} {$x + 0.29 <= $ring_right} {set x [expr {$x + $cut_pitch}]} {
        rect psc $x [expr {$y + 0.12}] [expr {$x + 0.17}] [expr {$y + 0.29}]
        rect mcon $x [expr {$y + 0.12}] [expr {$x + 0.17}] [expr {$y + 0.29}]
    }
    rect m1 $ring_left [expr {$y + 0.075}] $ring_right [expr {$y + 0.335}]
}
pin VSS m1 $ring_left $ring_bottom [expr {$ring_left + $tap}] $ring_top

# ==================================================================
# Output
# ==================================================================
finish core $ring_left $ring_bottom $ring_right $ring_top
