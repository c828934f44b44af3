#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# model.tcl  model parameters from transistors, and its agreement
# ------------------------------------------------------------------
source [file join [file dirname [info script]] post measure.tcl]
source [file join [file dirname [info script]] sweep.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model.tcl: $name is not set"
        exit 2
    }
}
set folder  $env(SIGNOFF_DIR)
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set osdi    [file join $root build model chunorm.osdi]
if {![file readable $osdi]} {
    puts stderr "model.tcl: no compiled model $osdi (make model)"
    exit 2
}

proc emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ==================================================================
# Patterns
# ==================================================================
# The share bench's own patterns, so that every one is compared
proc share_patterns {path} {
    set handle [open $path r]
    set levels {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*compose\s+level([1-4])\s+values\s+(.*)$} $line -> channel values]} {
            dict set levels $channel $values
        }
    }
    close $handle
    if {[dict size $levels] != 4} {
        error "$path: expected compose level1 to level4"
    }
    set count [llength [dict get $levels 1]]
    foreach channel {2 3 4} {
        if {[llength [dict get $levels $channel]] != $count} {
            error "$path: level$channel has a different length"
        }
    }
    return $levels
}
set shares [share_patterns [file join $root benches share.sp]]

# Parameter points, off the share grid: four equal inputs for the
# offsets, the settled point of the settling step for the time
# constant, and spreads at low and high sums for the pair law
set points {
    1 {1e-7 2.5e-7 1.5e-7 1e-6 1e-6   1.5e-8 1e-6   1.5e-7 1.5e-8 1.5e-9}
    2 {1e-7 2.5e-8 1.5e-9 1e-6 1e-6   1.5e-9 1.5e-9 1.5e-7 1.5e-8 1e-6}
    3 {1e-7 2.5e-8 1.5e-9 1.5e-9 1.5e-8 1.5e-9 1.5e-7 1e-6 1.5e-7 1e-6}
    4 {1e-7 2.5e-8 1.5e-9 1e-6 1e-6   1.5e-8 1.5e-8 1.5e-9 1.5e-9 1.5e-9}
}
set equal 0
set step  1

# ==================================================================
# Decks
# ==================================================================
proc deck {path title body} {
    set handle [open $path w]
    puts $handle "* $title"
    puts $handle $body
    puts $handle ".end"
    close $handle
}

set transistor_control "set num_threads=1\n"
append transistor_control [sweep $points param params.dat 1]

# small-signal transfer of channel 1 at the settled step
append transistor_control [format {
alter idet1 dc = %s
alter idet2 dc = %s
alter idet3 dc = %s
alter idet4 dc = %s
alter idet1 acmag = 1
ac dec 20 10 100meg
let gain = mag(i(vout1))
wrdata transfer.dat gain
destroy
alter idet1 acmag = 0
} {*}[lmap channel {1 2 3 4} {lindex [dict get $points $channel] $step}]]
append transistor_control [sweep $shares point share.dat]

deck [file join $folder transistors.sp] "model bench, transistors" [join [list \
    ".include $header" \
    ".include $netlist" \
    ".include [file join $root netlist chunorm.spice]" \
    ".include [file join $root benches fixture.spice]" \
    "vdd   vdd   0  {vdd}" \
    "vnext vnext 0  {vdd}" \
    "xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm" \
    ".control" $transistor_control ".endc"] \n]

proc simulate {folder name outputs} {
    set log [file join $folder $name.log]
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1} message]} {
        error "$name: ngspice failed: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{(?n)^Error} {could not be simulated} {Transient op} {source stepping} {(?n)^ERROR}} {
        if {[regexp $pattern $text]} {
            error "$name: simulation trouble ($pattern) in $log"
        }
    }
}

cd $folder
simulate $folder transistors {params.dat transfer.dat share.dat}

# ==================================================================
# Parameters
# ==================================================================
set rows [measure::read_rows [file join $folder params.dat] param 9]
set count [llength [dict get $points 1]]
if {[llength $rows] != $count} {
    error "params.dat: expected $count operating points, found [llength $rows]"
}
set offsets [measure::offsets [lindex $rows $equal]]
set itot    [lindex $offsets 0]
set deltas  [lrange $offsets 1 end]

set spreads [lmap row [lrange $rows 1 end] {lrange $row 0 7}]
lassign [measure::fit_pair_law $spreads $itot $deltas] offset alpha0 alpha1

set thermal [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]
set xs {}
set ys {}
foreach row $rows {
    lappend xs [expr {log([::tcl::mathop::+ {*}[lrange $row 0 3]] / $itot)}]
    lappend ys [lindex $row 8]
}
lassign [measure::fit_line $xs $ys] slope vr0
set slope_factor [expr {-$slope / $thermal}]

lassign [measure::read_wrdata [file join $folder transfer.dat] 1] frequencies gains
set tau [measure::time_constant $frequencies [lindex $gains 0]]

# ==================================================================
# Model over the share patterns
# ==================================================================
set card [format "itot=%.6g delta1=%.6g delta2=%.6g delta3=%.6g delta4=%.6g ioff=%.6g alpha0=%.6g alpha1=%.6g n=%.6g vr0=%.6g tau=%.6g" \
    $itot {*}$deltas $offset $alpha0 $alpha1 $slope_factor $vr0 $tau]
deck [file join $folder model.sp] "model bench, Verilog-A model" [join [list \
    ".include $header" \
    ".include [file join $root benches fixture.spice]" \
    "vdd   vdd   0  {vdd}" \
    "vnext vnext 0  {vdd}" \
    "nmodel vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm_va" \
    ".model chunorm_va chunorm_model $card" \
    ".control" "pre_osdi $osdi" "set num_threads=1" [sweep $shares point model.dat] ".endc"] \n]
simulate $folder model {model.dat}

set transistors [measure::read_rows [file join $folder share.dat] point 8]
set model [measure::read_rows [file join $folder model.dat] point 8]
set count [llength [dict get $shares 1]]
if {[llength $transistors] != $count} {
    error "share.dat: expected $count patterns, found [llength $transistors]"
}

emit gap_pct        [measure::share_gap $model $transistors]
emit tran_err_pct   [measure::share_error $transistors]
emit model_err_pct  [measure::share_error $model]
emit itot_na        [expr {1e9 * $itot}]
foreach delta $deltas channel {1 2 3 4} {
    emit delta${channel}_pct [expr {100.0 * $delta}]
}
emit ioff_pa        [expr {1e12 * $offset}]
emit alpha0         $alpha0
emit alpha1         $alpha1
emit n              $slope_factor
emit vr0_v          $vr0
emit tau_us         [expr {1e6 * $tau}]
