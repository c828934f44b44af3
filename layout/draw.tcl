# ------------------------------------------------------------------
# draw.tcl  drawing rules and primitives for the layout scripts
# ------------------------------------------------------------------

# ==================================================================
# Rules and pitches
# ==================================================================
set column      0.29     ;# contacted source or drain
set tap         0.41
set gap         0.30     ;# diffusion to tap
set well        0.18     ;# well over diffusion or tap
set bus         0.6
set cut_pitch   2.0      ;# Magic reads a full stripe of cuts on every finger back from GDS far too slowly

# ==================================================================
# Primitives
# ==================================================================
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc cuts {contact x1 y1 x2 y2 vertical} {
    if {$vertical} {
        for {set y $y1} {$y + 0.17 <= $y2} {set y [expr {$y + $::cut_pitch}]} {
            rect $contact $x1 $y $x2 [expr {$y + 0.17}]
        }
    } else {
        for {set x $x1} {$x + 0.17 <= $x2} {set x [expr {$x + $::cut_pitch}]} {
            rect $contact $x $y1 [expr {$x + 0.17}] $y2
        }
    }
}

# contacted stripe of diffusion or tap, metal 1 from y1 to y2
proc stripe {diff contact x width y1 y2} {
    set center [expr {$x + $width / 2.0}]
    set left  [expr {$center - 0.085}]
    set right [expr {$center + 0.085}]
    rect $diff $x $y1 [expr {$x + $width}] $y2
    rect li $left [expr {$y1 - 0.02}] $right [expr {$y2 + 0.02}]
    cuts $contact $left [expr {$y1 + 0.06}] $right [expr {$y2 - 0.06}] 1
    cuts mcon $left [expr {$y1 + 0.06}] $right [expr {$y2 - 0.06}] 1
    rect m1 [expr {$center - 0.13}] $y1 [expr {$center + 0.13}] $y2
    return $center
}

proc drop {center y_from bus_y1 bus_y2} {
    set low  [expr {min($y_from, $bus_y1)}]
    set high [expr {max($y_from, $bus_y2)}]
    rect m1 [expr {$center - 0.13}] $low [expr {$center + 0.13}] $high
    rect via1 [expr {$center - 0.13}] [expr {$bus_y1 + 0.17}] [expr {$center + 0.13}] [expr {$bus_y2 - 0.17}]
}

# gate with its poly contact on the side dir (1 above, -1 below)
proc gate {type x len y1 y2 dir} {
    set center [expr {$x + $len / 2.0}]
    rect $type $x $y1 [expr {$x + $len}] $y2
    if {$dir > 0} {
        set edge $y2
        rect poly $x [expr {$y1 - 0.13}] [expr {$x + $len}] $y1
    } else {
        set edge $y1
        rect poly $x $y2 [expr {$x + $len}] [expr {$y2 + 0.13}]
    }
    rect poly $x $edge [expr {$x + $len}] [expr {$edge + $dir * 0.58}]
    rect li [expr {$center - 0.085}] [expr {$edge + $dir * 0.25}] [expr {$center + 0.085}] [expr {$edge + $dir * 0.60}]
    rect pc [expr {$center - 0.085}] [expr {$edge + $dir * 0.33}] [expr {$center + 0.085}] [expr {$edge + $dir * 0.50}]
    return $center
}

# Contacted source and drain stripes with nf gates between them, from
# x; returns the x after the last stripe and the stripe and gate centres
proc finger_row {type len nf x y1 y2} {
    set sources {}
    set drains {}
    set gates {}
    for {set index 0} {$index <= $nf} {incr index} {
        set center [stripe pdiff pdc $x $::column $y1 $y2]
        if {$index % 2} {
            lappend drains $center
        } else {
            lappend sources $center
        }
        set x [expr {$x + $::column}]
        if {$index < $nf} {
            lappend gates [gate $type $x $len $y1 $y2 -1]
            set x [expr {$x + $len}]
        }
    }
    return [list $x $sources $drains $gates]
}

# gate strip on local interconnect below a finger row, with its metal 1
# pad at x pad
proc gate_strip {pad y1 last_gate} {
    rect li [expr {$pad - 0.085}] [expr {$y1 - 0.60}] [expr {$last_gate + 0.085}] [expr {$y1 - 0.25}]
    rect mcon [expr {$pad - 0.085}] [expr {$y1 - 0.50}] [expr {$pad + 0.085}] [expr {$y1 - 0.33}]
    rect m1 [expr {$pad - 0.13}] [expr {$y1 - 0.64}] [expr {$pad + 0.13}] [expr {$y1 - 0.27}]
}

# area report and the written cell
proc finish {cell left bottom right top} {
    puts "$cell area: [format %.0f [expr {($right - $left) * ($top - $bottom)}]] um2"
    save $::out
    gds write $::out
    quit -noprompt
}

# dummy finger from x, its gate tied to the outer source stripe;
# returns the x after it and both source stripe centres
proc dummy_finger {type x len y2} {
    set outer [stripe pdiff pdc $x $::column 0 $y2]
    set x [expr {$x + $::column}]
    set dummy [gate $type $x $len 0 $y2 1]
    rect li [expr {$outer - 0.085}] [expr {$y2 - 0.1}] [expr {$dummy + 0.085}] [expr {$y2 + 0.60}]
    set x [expr {$x + $len}]
    set inner [stripe pdiff pdc $x $::column 0 $y2]
    return [list [expr {$x + $::column}] $outer $inner]
}
