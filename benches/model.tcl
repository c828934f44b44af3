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
# offsets, and spreads at low and high sums for the pair law
set points {
    1 {1e-7 2.5e-7 1.5e-7 1e-6 1e-6   1.5e-8 1e-6   1.5e-7 1.5e-8 1.5e-9}
    2 {1e-7 2.5e-8 1.5e-9 1e-6 1e-6   1.5e-9 1.5e-9 1.5e-7 1.5e-8 1e-6}
    3 {1e-7 2.5e-8 1.5e-9 1.5e-9 1.5e-8 1.5e-9 1.5e-7 1e-6 1.5e-7 1e-6}
    4 {1e-7 2.5e-8 1.5e-9 1e-6 1e-6   1.5e-8 1.5e-8 1.5e-9 1.5e-9 1.5e-9}
}
set equal 0

# The settle bench's step with shorter windows: IN4 goes from 25 to
# 250 nA at the first time and back at the second, and the run ends at
# the third.  The transistors settle in 16 to 22 us up and 48 to 68 us
# down over the three corners.
set quiet 25e-9
set high  250e-9
set edges {10e-6 70e-6 230e-6}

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

# Operating points at the two ends of the step, then the step itself,
# into STEM.final and STEM.dat
proc settle_control {stem quiet high end} {
    return [string map [list @STEM@ $stem @QUIET@ $quiet @HIGH@ $high @END@ $end] {
alter idet1 dc = @QUIET@
alter idet2 dc = @QUIET@
alter idet3 dc = @QUIET@
alter idet4 dc = 0
alter istep4 dc = @HIGH@
op
echo "up $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" > @STEM@.final
destroy
alter istep4 dc = @QUIET@
op
echo "down $&i(vout1) $&i(vout2) $&i(vout3) $&i(vout4)" >> @STEM@.final
destroy
alter istep4 dc = 0
save i(vout1) i(vout2) i(vout3) i(vout4)
tran 20n @END@
wrdata @STEM@.dat i(vout1) i(vout2) i(vout3) i(vout4)
destroy
}]
}

# The step source sits beside IN4's detector.  It is held at zero for
# the operating points and the detector is off during the step.
lassign $edges rise fall end
set step [format "istep4 in4 vref dc 0 pwl(0 %g %g %g %g %g %g %g %g %g)" \
    $quiet $rise $quiet [expr {$rise + 0.1e-6}] $high $fall $high [expr {$fall + 0.1e-6}] $quiet]

set transistor_control "set num_threads=1\n"
append transistor_control [sweep $points param params.dat 1]

# small-signal lags at both ends of the step: the gate line and the
# stepped output against IN4, then VC and two outputs against a
# current into VC
foreach {side level} [list up $high down $quiet] {
    append transistor_control [string map [list @SIDE@ $side @QUIET@ $quiet @LEVEL@ $level] {
alter idet1 dc = @QUIET@
alter idet2 dc = @QUIET@
alter idet3 dc = @QUIET@
alter idet4 dc = @LEVEL@
alter idet4 acmag = 1
ac dec 20 10 100meg
let gate = mag(v(xdut.g4))
let stepped = mag(i(vout4))
wrdata gate_@SIDE@.dat gate stepped
destroy
alter idet4 acmag = 0
alter iprobe acmag = 1
ac dec 20 10 100meg
let common = cph(v(xdut.xopen.vc))
let quiet = cph(i(vout1) / v(xdut.xopen.vc))
let stepped = cph(i(vout4) / v(xdut.xopen.vc))
wrdata common_@SIDE@.dat common quiet stepped
destroy
alter iprobe acmag = 0
}]
}
append transistor_control [sweep $shares point share.dat]
append transistor_control [settle_control settle_transistors $quiet $high $end]

deck [file join $folder transistors.sp] "model bench, transistors" [join [list \
    ".include $header" \
    ".include $netlist" \
    ".include [file join $root netlist chunorm.spice]" \
    ".include [file join $root benches fixture.spice]" \
    "vdd   vdd   0  {vdd}" \
    "vnext vnext 0  {vdd}" \
    "xdut vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm" \
    $step \
    "iprobe 0 xdut.xopen.vc dc 0 ac 0" \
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
simulate $folder transistors {params.dat gate_up.dat gate_down.dat common_up.dat common_down.dat
    share.dat settle_transistors.dat settle_transistors.final}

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

# The gate lines and the drain nodes lag by a charge over their own
# current.  The gate line's lag is read at -3 dB, because its loop
# peaks and its phase leads at low frequency.  The drain nodes' lag
# and VC's are read as group delays, because those transfers are not
# first order.
proc ends {path} {
    return [list [lindex [measure::read_rows $path up 4] 0] [lindex [measure::read_rows $path down 4] 0]]
}
lassign [ends [file join $folder settle_transistors.final]] up down

set gate_lags {}
foreach side {up down} {
    lassign [measure::read_wrdata [file join $folder gate_$side.dat] 2] frequencies columns
    lappend gate_lags [measure::time_constant $frequencies [lindex $columns 0]]
    if {$side eq "up"} {
        set tau [measure::time_constant $frequencies [lindex $columns 1]]
    }
}
set gate_charge [measure::lag_charge [list $high $quiet] $gate_lags]

set common_lags {}
set drain_lags {}
foreach side {up down} {
    lassign [measure::read_wrdata [file join $folder common_$side.dat] 3] frequencies columns
    lassign $columns common quiet_phase stepped_phase
    lappend common_lags [measure::delay $frequencies $common]
    lappend drain_lags [measure::delay $frequencies $quiet_phase]
    if {$side eq "up"} {
        lappend drain_lags [measure::delay $frequencies $stepped_phase]
    }
}
set common_lag [expr {[::tcl::mathop::+ {*}$common_lags] / [llength $common_lags]}]
set drain_charge [measure::lag_charge [list [lindex $up 0] [lindex $up 3] [lindex $down 0]] $drain_lags]

# ==================================================================
# Model over the share patterns and the step
# ==================================================================
set card [format "itot=%.6g delta1=%.6g delta2=%.6g delta3=%.6g delta4=%.6g ioff=%.6g alpha0=%.6g alpha1=%.6g n=%.6g vr0=%.6g qgate=%.6g tauvc=%.6g qdrain=%.6g" \
    $itot {*}$deltas $offset $alpha0 $alpha1 $slope_factor $vr0 $gate_charge $common_lag $drain_charge]
deck [file join $folder model.sp] "model bench, Verilog-A model" [join [list \
    ".include $header" \
    ".include [file join $root benches fixture.spice]" \
    "vdd   vdd   0  {vdd}" \
    "vnext vnext 0  {vdd}" \
    "nmodel vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm_va" \
    ".model chunorm_va chunorm_model $card" \
    $step \
    ".control" "pre_osdi $osdi" "set num_threads=1" [sweep $shares point model.dat] \
    [settle_control settle_model $quiet $high $end] ".endc"] \n]
simulate $folder model {model.dat settle_model.dat settle_model.final}

set transistors [measure::read_rows [file join $folder share.dat] point 8]
set model [measure::read_rows [file join $folder model.dat] point 8]
set count [llength [dict get $shares 1]]
if {[llength $transistors] != $count} {
    error "share.dat: expected $count patterns, found [llength $transistors]"
}

# ==================================================================
# Settling
# ==================================================================
# every output within 5% of its operating point, up and back down
proc settle_times {path edges finals} {
    lassign $edges rise fall end
    lassign [measure::read_wrdata $path 4] times waves
    lassign $finals up down
    lassign [measure::window $times $waves $rise $fall] up_times up_waves
    lassign [measure::window $times $waves $fall $end] down_times down_waves
    return [list [measure::settle_time $up_times $up_waves $rise 0.05 $up] \
                 [measure::settle_time $down_times $down_waves $fall 0.05 $down]]
}
set transistor_times [settle_times [file join $folder settle_transistors.dat] $edges [list $up $down]]
set model_times [settle_times [file join $folder settle_model.dat] $edges \
    [ends [file join $folder settle_model.final]]]

emit gap_pct          [measure::share_gap $model $transistors]
emit tran_err_pct     [measure::share_error $transistors]
emit model_err_pct    [measure::share_error $model]
emit settle_gap_pct   [measure::time_gap $model_times $transistor_times]
emit tran_up_us       [expr {1e6 * [lindex $transistor_times 0]}]
emit tran_down_us     [expr {1e6 * [lindex $transistor_times 1]}]
emit model_up_us      [expr {1e6 * [lindex $model_times 0]}]
emit model_down_us    [expr {1e6 * [lindex $model_times 1]}]
emit itot_na          [expr {1e9 * $itot}]
foreach delta $deltas channel {1 2 3 4} {
    emit delta${channel}_pct [expr {100.0 * $delta}]
}
emit ioff_pa          [expr {1e12 * $offset}]
emit alpha0           $alpha0
emit alpha1           $alpha1
emit n                $slope_factor
emit vr0_v            $vr0
emit qgate_pc         [expr {1e12 * $gate_charge}]
emit tauvc_us         [expr {1e6 * $common_lag}]
emit qdrain_pc        [expr {1e12 * $drain_charge}]

# small-signal lag of the stepped output at its settled point
emit tau_us           [expr {1e6 * $tau}]
