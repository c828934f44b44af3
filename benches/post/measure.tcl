# ------------------------------------------------------------------
# measure.tcl  figures from the data files that the benches write
# ------------------------------------------------------------------
package require Tcl 8.6
namespace eval measure {}

# A finite number as ngspice prints it (Tcl alone takes nan and inf)
proc measure::is_number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# ==================================================================
# Reading
# ==================================================================

# Rows of numbers from every line that starts with the tag
proc measure::read_rows {path tag width} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [lindex $line 0] ne $tag} {
            continue
        }
        set values [lrange $line 1 end]
        if {[llength $values] != $width} {
            close $handle
            error "$path: expected $width values after '$tag': $line"
        }
        foreach value $values {
            if {![measure::is_number $value]} {
                close $handle
                error "$path: not a number '$value' in: $line"
            }
        }
        lappend rows $values
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$path: no '$tag' rows"
    }
    return $rows
}

# Columns of a wrdata file, which repeats the scale before each vector
proc measure::read_wrdata {path count} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set scale {}
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 * $count} {
            close $handle
            error "$path: expected [expr {2 * $count}] columns: $line"
        }
        foreach value $line {
            if {![measure::is_number $value]} {
                close $handle
                error "$path: not a number '$value'"
            }
        }
        lappend scale [lindex $line 0]
        for {set index 0} {$index < $count} {incr index} {
            lappend column($index) [lindex $line [expr {2 * $index + 1}]]
        }
    }
    close $handle
    set columns {}
    for {set index 0} {$index < $count} {incr index} {
        lappend columns $column($index)
    }
    if {[llength $scale] < 2} {
        error "$path: fewer than two points"
    }
    return [list $scale $columns]
}

# ==================================================================
# Share error
# ==================================================================

# Worst relative departure of any output from itot * in_i / sum(in), in %
proc measure::share_error {rows {itot 1e-6}} {
    set worst 0.0
    foreach row $rows {
        set inputs [lrange $row 0 3]
        set outputs [lrange $row 4 7]
        set sum 0.0
        foreach input $inputs {
            if {$input <= 0} {
                error "input current must be positive: $row"
            }
            set sum [expr {$sum + $input}]
        }
        foreach input $inputs output $outputs {
            set ideal [expr {$itot * $input / $sum}]
            set error [expr {100.0 * ($output / $ideal - 1.0)}]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
    }
    return [expr {abs($worst)}]
}

# Worst share error and the operating point that gives it
proc measure::worst_share {rows {itot 1e-6}} {
    set worst -1.0
    set where {}
    foreach row $rows {
        foreach error [measure::share_errors $row $itot] {
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
                set where $row
            }
        }
    }
    if {$where eq {}} {
        error "no operating points"
    }
    return [list $worst $where]
}

# Signed share error of each output at one operating point, in %
proc measure::share_errors {row {itot 1e-6}} {
    set inputs [lrange $row 0 3]
    set sum [expr {[::tcl::mathop::+ {*}$inputs]}]
    set errors {}
    foreach input $inputs output [lrange $row 4 7] {
        lappend errors [expr {100.0 * ($output / ($itot * $input / $sum) - 1.0)}]
    }
    return $errors
}

# ==================================================================
# RSSI straight-line fit
# ==================================================================

# Least-squares line of volts against dB of total current over [low, high];
# returns the worst departure in dB and the slope in mV per decade
proc measure::rssi_line {rows low high} {
    set xs {}
    set ys {}
    foreach row $rows {
        lassign $row total volts
        if {$total <= 0} {
            error "total current must be positive: $row"
        }
        if {$total < $low * 0.999 || $total > $high * 1.001} {
            continue
        }
        lappend xs [expr {20.0 * log10($total)}]
        lappend ys $volts
    }
    if {[llength $xs] < 3} {
        error "fewer than three RSSI points between $low and $high"
    }
    lassign [measure::fit_line $xs $ys] slope intercept
    if {$slope == 0} {
        error "RSSI does not move with the input"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set fit [expr {$intercept + $slope * $x}]
        set departure [expr {abs(($y - $fit) / $slope)}]
        if {$departure > $worst} {
            set worst $departure
        }
    }
    return [list $worst [expr {1000.0 * 20.0 * $slope}]]
}

# ==================================================================
# Settling
# ==================================================================

# Time after start at which every wave is last outside its band, a
# fraction of its final value.  The final values come from the bench's
# operating point, because a weak-inversion node still drifts at the
# end of any practical run.  A wave outside its band at the end fails.
proc measure::settle_time {times waves start band finals} {
    if {[llength $finals] != [llength $waves]} {
        error "expected [llength $waves] final values, got [llength $finals]"
    }
    set latest $start
    foreach wave $waves final $finals {
        if {$final == 0} {
            error "final value is zero, band undefined"
        }
        set limit [expr {abs($final) * $band}]
        set last_out ""
        foreach time $times value $wave {
            if {$time < $start} {
                continue
            }
            if {abs($value - $final) > $limit} {
                set last_out $time
            }
        }
        if {$last_out ne "" && $last_out >= [lindex $times end]} {
            error "a wave is still outside its band at the end of the run"
        }
        if {$last_out ne "" && $last_out > $latest} {
            set latest $last_out
        }
    }
    return [expr {$latest - $start}]
}

# Largest distance of a wave from its final value after start
proc measure::departure {times wave start final} {
    set largest ""
    foreach time $times value $wave {
        if {$time < $start} {
            continue
        }
        set distance [expr {abs($value - $final)}]
        if {$largest eq "" || $distance > $largest} {
            set largest $distance
        }
    }
    if {$largest eq ""} {
        error "no samples after $start"
    }
    return $largest
}

# Largest magnitude over every value of every row
proc measure::largest_magnitude {rows} {
    set largest ""
    foreach row $rows {
        foreach value $row {
            if {$largest eq "" || abs($value) > $largest} {
                set largest [expr {abs($value)}]
            }
        }
    }
    if {$largest eq ""} {
        error "no values"
    }
    return $largest
}

# The last sample of a wave at or before a time inside the run
proc measure::value_at {times wave at} {
    if {[llength $times] != [llength $wave]} {
        error "[llength $wave] values for [llength $times] times"
    }
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at is outside the run"
    }
    return [lindex $wave [lsearch -bisect -real $times $at]]
}

# The last time between two times at which a wave is below a limit,
# or the first of the two times where it never is
proc measure::last_below {times wave limit from to} {
    if {[llength $times] != [llength $wave]} {
        error "[llength $wave] values for [llength $times] times"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from to $to is outside the run"
    }
    set latest $from
    foreach time $times value $wave {
        if {$time > $to} {
            break
        }
        if {$time >= $from && $value < $limit} {
            set latest $time
        }
    }
    return $latest
}

# The samples of every wave between two times
proc measure::window {times waves from to} {
    set first [lsearch -bisect -real $times $from]
    set last [lsearch -bisect -real $times $to]
    if {$first < 0 || $last <= $first} {
        error "window $from to $to is outside the run"
    }
    set pieces {}
    foreach wave $waves {
        lappend pieces [lrange $wave $first $last]
    }
    return [list [lrange $times $first $last] $pieces]
}

# Mean of a wave between two times, by trapezoids
proc measure::average {times wave from to} {
    if {$to <= $from} {
        error "empty averaging window"
    }
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $wave {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set middle [expr {($previous_value + $value) / 2.0}]
            set area [expr {$area + $middle * ($right - $left)}]
            set span [expr {$span + ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$span < 0.999 * ($to - $from)} {
        error "averaging window outside the run"
    }
    return [expr {$area / $span}]
}

# ==================================================================
# Loop gain
# ==================================================================

# A case name as ngspice wrote it (in1E-09) in engineering form (in_1n)
proc measure::case_name {text} {
    if {![regexp {^([a-z]+)([0-9.]+[eE][-+]?[0-9]+)$} $text -> prefix number]} {
        return $text
    }
    foreach {scale suffix} {1e-6 u 1e-9 n 1e-12 p} {
        if {$number >= $scale * 0.999} {
            return ${prefix}_[format %g [expr {$number / $scale}]]$suffix
        }
    }
    return ${prefix}_$number
}

# Phase margin at the first fall of the loop gain through 0 dB
proc measure::phase_margin {frequencies gains phases} {
    set previous ""
    foreach frequency $frequencies gain $gains phase $phases {
        if {$previous ne "" && [lindex $previous 1] > 0 && $gain <= 0} {
            lassign $previous f0 g0 p0
            set fraction [expr {$g0 / ($g0 - $gain)}]
            set log_crossing [expr {log10($f0) + $fraction * (log10($frequency) - log10($f0))}]
            set crossing_phase [expr {$p0 + $fraction * ($phase - $p0)}]
            return [list [expr {180.0 + $crossing_phase}] [expr {10.0 ** $log_crossing}]]
        }
        set previous [list $frequency $gain $phase]
    }
    error "loop gain never falls through 0 dB"
}

# ==================================================================
# Model parameters
# ==================================================================

# Least-squares line through points; returns slope and intercept
proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points, with one y for every x"
    }
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "a line needs two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Sum of the outputs and each output's offset from a quarter of it,
# from an operating point with four equal inputs
proc measure::offsets {row} {
    set inputs [lrange $row 0 3]
    if {[llength [lsort -unique -real $inputs]] != 1} {
        error "offsets need four equal inputs: $row"
    }
    set total [::tcl::mathop::+ {*}[lrange $row 4 7]]
    if {$total <= 0} {
        error "outputs must be positive: $row"
    }
    set result [list $total]
    foreach output [lrange $row 4 7] {
        lappend result [expr {4.0 * $output / $total - 1.0}]
    }
    return $result
}

# Exponent of the pair law, Iout proportional to (1+delta) I^alpha,
# fitted over the four channels of one operating point
proc measure::pair_exponent {row deltas} {
    set xs {}
    set ys {}
    foreach input [lrange $row 0 3] output [lrange $row 4 7] delta $deltas {
        if {$input <= 0 || $output <= 0} {
            error "currents must be positive: $row"
        }
        lappend xs [expr {log($input)}]
        lappend ys [expr {log($output / (1.0 + $delta))}]
    }
    return [lindex [measure::fit_line $xs $ys] 0]
}

# Time constant of a first-order lag with the same -3 dB frequency as
# a transfer magnitude, taken against its value at the first frequency
proc measure::time_constant {frequencies magnitudes} {
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "transfer magnitude must be positive"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set previous_f {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$magnitude < $target} {
            if {$previous_f eq {}} {
                error "transfer is below -3 dB at the first frequency"
            }
            set fraction [expr {log($previous_m / $target) / log($previous_m / $magnitude)}]
            set corner [expr {$previous_f * ($frequency / $previous_f) ** $fraction}]
            return [expr {1.0 / (2.0 * acos(-1) * $corner)}]
        }
        set previous_f $frequency
        set previous_m $magnitude
    }
    error "transfer never falls 3 dB"
}

# Group delay of a transfer at low frequency, read where its phase
# (radians, against the first frequency) first lags by least degrees
proc measure::delay {frequencies phases {least 1.0}} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $phases]} {
        error "a delay needs two or more frequencies, with one phase for every frequency"
    }
    set reference [lindex $phases 0]
    set limit [expr {$least * acos(-1) / 180.0}]
    foreach frequency $frequencies phase $phases {
        set lag [expr {$reference - $phase}]
        if {$lag < -$limit} {
            error "transfer leads by more than $least degrees at $frequency Hz"
        }
        if {$lag > $limit} {
            return [expr {tan($lag) / (2.0 * acos(-1) * $frequency)}]
        }
    }
    error "transfer never lags by $least degrees"
}

# Charge of a lag that scales as charge / current, from lags measured
# at several currents (the geometric mean of current times lag)
proc measure::lag_charge {currents lags} {
    if {[llength $currents] < 1 || [llength $currents] != [llength $lags]} {
        error "a lag charge needs one lag for every current"
    }
    set sum 0.0
    foreach current $currents lag $lags {
        if {$current <= 0 || $lag <= 0} {
            error "currents and lags must be positive: $current A, $lag s"
        }
        set sum [expr {$sum + log($current * $lag)}]
    }
    return [expr {exp($sum / [llength $currents])}]
}

# Shares of the pair law, Iout_i = itot (1+delta_i) g_i / sum_j (1+delta_j) g_j
# with g = ((I + offset) / itot)^alpha and alpha = alpha0 + alpha1 ln(sum / itot)
proc measure::pair_shares {inputs itot deltas offset alpha0 alpha1} {
    set sum [::tcl::mathop::+ {*}$inputs]
    set alpha [expr {$alpha0 + $alpha1 * log($sum / $itot)}]
    set weights {}
    foreach input $inputs delta $deltas {
        lappend weights [expr {(1.0 + $delta) * exp($alpha * log(($input + $offset) / $itot))}]
    }
    set total [::tcl::mathop::+ {*}$weights]
    return [lmap weight $weights {expr {$itot * $weight / $total}}]
}

# Offset current and exponent line of the pair law that best fit a set
# of operating points with unequal inputs.  For each trial offset, the
# exponent of every point is fitted, and a line in ln(sum) through
# them; the offset with the least RMS share error is kept.
proc measure::fit_pair_law {rows itot deltas {offsets {}}} {
    if {[llength $rows] < 3} {
        error "the pair law needs three or more operating points"
    }
    if {$offsets eq {}} {
        for {set step 0} {$step <= 50} {incr step} {
            lappend offsets [expr {$step * 1e-12}]
        }
    }
    set best {}
    foreach offset $offsets {
        set sums {}
        set exponents {}
        foreach row $rows {
            set inputs [lrange $row 0 3]
            if {[llength [lsort -unique -real $inputs]] < 2} {
                error "the pair law needs unequal inputs: $row"
            }
            set shifted [lmap input $inputs {expr {$input + $offset}}]
            lappend sums [expr {log([::tcl::mathop::+ {*}$inputs] / $itot)}]
            lappend exponents [measure::pair_exponent [concat $shifted [lrange $row 4 7]] $deltas]
        }
        lassign [measure::fit_line $sums $exponents] alpha1 alpha0
        set squares 0.0
        foreach row $rows {
            set shares [measure::pair_shares [lrange $row 0 3] $itot $deltas $offset $alpha0 $alpha1]
            foreach a [measure::share_errors [concat [lrange $row 0 3] $shares]] \
                    b [measure::share_errors $row] {
                set squares [expr {$squares + ($a - $b) ** 2}]
            }
        }
        set rms [expr {sqrt($squares / (4.0 * [llength $rows]))}]
        if {$best eq {} || $rms < [lindex $best 0]} {
            set best [list $rms $offset $alpha0 $alpha1]
        }
    }
    return [lrange $best 1 end]
}

# Worst difference in share error between two runs of the same
# patterns, in points
proc measure::share_gap {model transistors {itot 1e-6}} {
    if {[llength $model] != [llength $transistors]} {
        error "model has [llength $model] patterns, transistors [llength $transistors]"
    }
    set worst 0.0
    foreach left $model right $transistors {
        foreach a [lrange $left 0 3] b [lrange $right 0 3] {
            if {abs($a - $b) > 1e-6 * abs($b)} {
                error "patterns differ: $left against $right"
            }
        }
        foreach a [measure::share_errors $left $itot] b [measure::share_errors $right $itot] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

# Worst relative difference between the model's and the transistors'
# times of the same events, in %
proc measure::time_gap {model transistors} {
    if {[llength $model] < 1 || [llength $model] != [llength $transistors]} {
        error "model has [llength $model] times, transistors [llength $transistors]"
    }
    set worst 0.0
    foreach left $model right $transistors {
        if {$right <= 0 || $left < 0} {
            error "times must be positive: model $left, transistors $right"
        }
        set worst [expr {max($worst, 100.0 * abs($left - $right) / $right)}]
    }
    return $worst
}
