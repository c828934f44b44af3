# ------------------------------------------------------------------
# measure.test  known answers for the bench measurements
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post measure.tcl]
set cases [file join $here cases]
set figures [file join $here .. benches post figures.tcl]

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# ==================================================================
# Share error
# ==================================================================
test share-known {2% high on the large channel} -body {
    set row {1e-7 1e-9 1e-9 1e-9 0 0 0 0}
    set sum 1.03e-7
    lset row 4 [expr {1.02 * 1e-6 * 1e-7 / $sum}]
    lset row 5 [expr {1e-6 * 1e-9 / $sum}]
    lset row 6 [expr {1e-6 * 1e-9 / $sum}]
    lset row 7 [expr {1e-6 * 1e-9 / $sum}]
    near [measure::share_error [list $row]] 2.0 1e-6
} -result 1

test share-sign {a low output counts as much as a high one} -body {
    set row {1e-9 1e-9 1e-9 1e-9 2.5e-7 2.5e-7 2.5e-7 2.4e-7}
    near [measure::share_error [list $row]] 4.0 1e-6
} -result 1

test share-order {the worst row wins in either order} -body {
    set small {1e-9 1e-9 1e-9 1e-9 2.51e-7 2.5e-7 2.5e-7 2.5e-7}
    set large {1e-9 1e-9 1e-9 1e-9 2.5e-7 2.5e-7 2.5e-7 2.6e-7}
    list [near [measure::share_error [list $small $large]] 4.0 1e-6] \
         [near [measure::share_error [list $large $small]] 4.0 1e-6]
} -result {1 1}

test share-worst {the worst point is named, in either order} -body {
    set small {1e-9 1e-9 1e-9 1e-9 2.51e-7 2.5e-7 2.5e-7 2.5e-7}
    set large {1e-8 1e-9 1e-9 1e-9 7.6923e-7 7.6923e-8 7.6923e-8 7.4e-8}
    lassign [measure::worst_share [list $small $large]] first where_first
    lassign [measure::worst_share [list $large $small]] second where_second
    list [near $first 3.8 1e-3] [expr {$where_first eq $large}] [near $second 3.8 1e-3] [expr {$where_second eq $large}]
} -result {1 1 1 1}

test share-file {worst of the case file} -body {
    set rows [measure::read_rows [file join $cases share share.dat] point 8]
    near [measure::share_error $rows] 2.0 1e-4
} -result 1

test share-garbled {a non-number fails} -body {
    measure::read_rows [file join $cases garbled share.dat] point 8
} -returnCodes error -match glob -result {*not a number*}

test share-missing {a missing file fails} -body {
    measure::read_rows [file join $cases none share.dat] point 8
} -returnCodes error -match glob -result {no data file*}

test share-width {a short row fails} -body {
    set path [makeFile "point 1e-9 1e-9 1e-9\n" short.dat]
    measure::read_rows $path point 8
} -returnCodes error -match glob -result {*expected 8 values*}

test share-zero {a zero input fails} -body {
    measure::share_error {{0 1e-9 1e-9 1e-9 0 1e-7 1e-7 1e-7}}
} -returnCodes error -match glob -result {*positive*}

test share-signed {signed errors per output} -body {
    set errors [measure::share_errors {1e-7 1e-7 1e-7 1e-7 2.6e-7 2.4e-7 2.5e-7 2.5e-7}]
    list [near [lindex $errors 0] 4.0] [near [lindex $errors 1] -4.0]
} -result {1 1}

# ==================================================================
# RSSI line
# ==================================================================
proc rssi_rows {slope_per_db bump} {
    set rows {}
    foreach total {1.2e-9 4e-9 1e-8 4e-8 1e-7 4e-7 1e-6 4e-6} {
        set db [expr {20.0 * log10($total)}]
        set volts [expr {1.0 + $slope_per_db * $db}]
        if {$total == 1e-7} {
            set volts [expr {$volts + $bump * $slope_per_db}]
        }
        lappend rows [list $total $volts]
    }
    return $rows
}

test rssi-straight {a straight line departs by nothing} -body {
    lassign [measure::rssi_line [rssi_rows -0.003 0] 4e-9 4e-6] linearity slope
    list [near $linearity 0 1e-9] [near $slope -60.0 1e-6]
} -result {1 1}

test rssi-bump {a 2 dB bump reads about 2 dB less its share of the fit} -body {
    lassign [measure::rssi_line [rssi_rows -0.003 2.0] 4e-9 4e-6] linearity
    expr {$linearity > 1.5 && $linearity < 2.0}
} -result 1

test rssi-sign {the slope keeps its sign} -body {
    lassign [measure::rssi_line [rssi_rows 0.0015 0] 4e-9 4e-6] linearity slope
    near $slope 30.0 1e-6
} -result 1

test rssi-window {points outside the window are left out} -body {
    set rows [rssi_rows -0.003 0]
    lset rows 0 1 5.0
    lassign [measure::rssi_line $rows 4e-9 4e-6] linearity
    near $linearity 0 1e-9
} -result 1

test rssi-few {too few points fail} -body {
    measure::rssi_line {{1e-9 1.0} {1e-8 0.9}} 1e-9 1e-6
} -returnCodes error -match glob -result {*fewer than three*}

# ==================================================================
# Settling and averages
# ==================================================================
proc exponential {tau rising} {
    set times {}
    set wave {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-8}]
        lappend times $time
        if {$time < 1e-5} {
            set value [expr {$rising ? 1e-7 : 2e-7}]
        } else {
            set decay [expr {exp(-($time - 1e-5) / $tau)}]
            set value [expr {$rising ? 2e-7 - 1e-7 * $decay : 1e-7 + 1e-7 * $decay}]
        }
        lappend wave $value
    }
    return [list $times $wave]
}

test settle-rising {rising edge, 5% of 200 nA is 0.1 of the step} -body {
    lassign [exponential 2e-6 1] times wave
    near [measure::settle_time $times [list $wave] 1e-5 0.05 {2e-7}] [expr {2e-6 * log(10.0)}] 1e-2
} -result 1

test settle-falling {falling edge, 5% of 100 nA is 0.05 of the step} -body {
    lassign [exponential 2e-6 0] times wave
    near [measure::settle_time $times [list $wave] 1e-5 0.05 {1e-7}] [expr {2e-6 * log(20.0)}] 1e-2
} -result 1

test settle-worst {the slower wave sets the time in either order} -body {
    lassign [exponential 1e-6 1] times fast
    lassign [exponential 3e-6 1] times slow
    set one [measure::settle_time $times [list $fast $slow] 1e-5 0.05 {2e-7 2e-7}]
    set two [measure::settle_time $times [list $slow $fast] 1e-5 0.05 {2e-7 2e-7}]
    list [near $one [expr {3e-6 * log(10.0)}] 1e-2] [expr {$one == $two}]
} -result {1 1}

test settle-unsettled {a wave still outside its band at the end fails} -body {
    lassign [exponential 1e-4 1] times wave
    measure::settle_time $times [list $wave] 1e-5 0.05 {2e-7}
} -returnCodes error -match glob -result {*still outside*}

test settle-finals {a missing final value fails} -body {
    lassign [exponential 1e-6 1] times wave
    measure::settle_time $times [list $wave $wave] 1e-5 0.05 {2e-7}
} -returnCodes error -match glob -result {*final values*}

# A wave that steps between two levels with its own time constant
proc step_value {time at from to tau} {
    if {$time < $at} {
        return $from
    }
    expr {$to + ($from - $to) * exp(-($time - $at) / $tau)}
}

test settle-figure {rising, falling and step-down figures from a bench folder} -setup {
    set folder [makeDirectory settle_case]
    set handle [open [file join $folder settle.dat] w]
    for {set step 0} {$step <= 11000} {incr step} {
        set time [expr {$step * 2e-8}]
        if {$time < 1.2e-4} {
            set low [step_value $time 2e-5 2e-7 1e-7 2e-6]
            set high [step_value $time 2e-5 1e-7 2e-7 4e-6]
        } else {
            set low [step_value $time 1.2e-4 1e-7 2e-7 1.5e-6]
            set high [step_value $time 1.2e-4 2e-7 1e-7 1e-6]
        }
        puts $handle "$time $low $time $low $time $low $time $high"
    }
    close $handle
    set handle [open [file join $folder settle.final] w]
    puts $handle "start 2e-5 1.2e-4\nfinal 1e-7 1e-7 1e-7 2e-7"
    puts $handle "down 1.2e-4 2.2e-4\nfinal_down 2e-7 2e-7 2e-7 1e-7"
    close $handle
} -body {
    set output [exec tclsh $figures settle $folder]
    foreach name {t_us t_fall_us t_step_us t_down_us} {
        regexp "$name = (\[0-9.e+-\]+)" $output -> figure($name)
    }
    list [near $figure(t_us) [expr {4.0 * log(10.0)}] 2e-2] \
         [near $figure(t_fall_us) [expr {2.0 * log(20.0)}] 2e-2] \
         [near $figure(t_step_us) [expr {4.0 * log(10.0)}] 2e-2] \
         [near $figure(t_down_us) [expr {1.5 * log(10.0)}] 2e-2]
} -result {1 1 1 1}

test settle-core-figure {outputs, core currents and the gate-line kick} -setup {
    set folder [makeDirectory settle_core_case]
    set outputs [open [file join $folder settle.dat] w]
    set core [open [file join $folder settle.core] w]
    set gate [open [file join $folder settle.gate] w]
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 2e-8}]
        set low [step_value $time 2e-5 2e-7 1e-7 1e-6]
        set high [step_value $time 2e-5 1e-7 2e-7 3e-6]
        set core_low [step_value $time 2e-5 2e-7 1e-7 2e-6]
        set core_high [step_value $time 2e-5 1e-7 2e-7 5e-7]
        set kick [expr {$time < 2e-5 ? 0.0 : -0.015 * exp(-($time - 2e-5) / 4e-6)}]
        puts $outputs "$time $low $time $low $time $low $time $high"
        puts $core "$time $core_low $time $core_low $time $core_low $time $core_high"
        puts $gate "$time [expr {0.8 + $kick}] $time 0.8 $time [expr {0.8 - 0.5 * $kick}]"
    }
    close $outputs
    close $core
    close $gate
    set handle [open [file join $folder settle.final] w]
    puts $handle "start 2e-5 1e-4\nfinal 1e-7 1e-7 1e-7 2e-7"
    puts $handle "core 1e-7 1e-7 1e-7 2e-7\ngate 0.8 0.8 0.8"
    close $handle
} -body {
    set output [exec tclsh $figures settle_core $folder]
    foreach name {t_us t_fall_us t_step_us core_fall_us core_step_us gate_kick_mv gate_1mv_us} {
        regexp "$name = (\[0-9.e+-\]+)" $output -> figure($name)
    }
    list [near $figure(t_us) [expr {3.0 * log(10.0)}] 2e-2] \
         [near $figure(t_fall_us) [expr {1.0 * log(20.0)}] 2e-2] \
         [near $figure(t_step_us) [expr {3.0 * log(10.0)}] 2e-2] \
         [near $figure(core_fall_us) [expr {2.0 * log(20.0)}] 2e-2] \
         [near $figure(core_step_us) [expr {0.5 * log(10.0)}] 2e-2] \
         [near $figure(gate_kick_mv) 15.0 1e-2] \
         [near $figure(gate_1mv_us) [expr {4.0 * log(15.0)}] 2e-2]
} -result {1 1 1 1 1 1 1}

test settle-core-missing {an isolating bench without its gate lines fails} -setup {
    set folder [makeDirectory settle_core_short]
    set handle [open [file join $folder settle.dat] w]
    puts $handle "0 1e-7 0 1e-7 0 1e-7 0 1e-7\n1e-4 1e-7 1e-4 1e-7 1e-4 1e-7 1e-4 1e-7"
    close $handle
    file copy -force [file join $folder settle.dat] [file join $folder settle.core]
    set handle [open [file join $folder settle.final] w]
    puts $handle "start 2e-5 1e-4\nfinal 1e-7 1e-7 1e-7 1e-7\ncore 1e-7 1e-7 1e-7 1e-7\ngate 0.8 0.8 0.8"
    close $handle
} -body {
    catch {exec tclsh $figures settle_core $folder}
} -result 1

test departure-sign {a dip and a bump count alike, in either order} -body {
    set times {0 1 2 3 4}
    list [near [measure::departure $times {1.0 0.5 1.2 1.0 1.0} 1 1.0] 0.5 1e-9] \
         [near [measure::departure $times {1.0 1.2 0.5 1.0 1.0} 1 1.0] 0.5 1e-9] \
         [near [measure::departure $times {9.0 1.1 1.0 1.0 1.0} 1 1.0] 0.1 1e-9]
} -result {1 1 1}

test departure-empty {no samples after the start fails} -body {
    measure::departure {0 1 2} {1 1 1} 5 1.0
} -returnCodes error -match glob -result {no samples*}

test settle-figure-short {a final file without the step down fails} -setup {
    set folder [makeDirectory settle_short]
    set handle [open [file join $folder settle.dat] w]
    puts $handle "0 1e-7 0 1e-7 0 1e-7 0 1e-7\n1e-4 1e-7 1e-4 1e-7 1e-4 1e-7 1e-4 1e-7"
    close $handle
    set handle [open [file join $folder settle.final] w]
    puts $handle "start 2e-5 1e-4\nfinal 1e-7 1e-7 1e-7 1e-7"
    close $handle
} -body {
    catch {exec tclsh $figures settle $folder}
} -result 1

test largest-known {largest magnitude of either sign, in either order} -body {
    set low {{1e-13 -3e-13 0 0}}
    set high {{2e-13 0 0 1e-14}}
    list [near [measure::largest_magnitude [concat $low $high]] 3e-13 1e-9] \
         [near [measure::largest_magnitude [concat $high $low]] 3e-13 1e-9] \
         [near [measure::largest_magnitude $high] 2e-13 1e-9]
} -result {1 1 1}

test largest-empty {no values fails} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {no values*}

# A start from zero: every output rises to its final value
proc write_start {path slow} {
    set handle [open $path w]
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 2e-6}]
        set low [expr {1e-9 * (1.0 - exp(-$time / $slow))}]
        set high [expr {1e-6 * (1.0 - exp(-$time / 2e-4))}]
        puts $handle "$time $low $time $high $time $high $time $high"
    }
    close $handle
}

# Three ramps, one of them slow, with the finals of every pattern
proc write_startup {folder slow_case} {
    set handle [open [file join $folder startup.final] w]
    puts $handle "start 0"
    foreach case {spread one_low one_high} {
        puts $handle "$case 1e-9 1e-6 1e-6 1e-6"
        write_start [file join $folder startup_$case.dat] \
            [expr {$case eq $slow_case ? 1e-3 : 2e-4}]
    }
    close $handle
}

test startup-figure {the slowest pattern is the row, wherever it stands} -body {
    set result {}
    foreach slow_case {spread one_low one_high} {
        set folder [makeDirectory startup_$slow_case]
        write_startup $folder $slow_case
        set output [exec tclsh $figures startup $folder]
        regexp {t_us = ([0-9.e+-]+)} $output -> row
        regexp "t_${slow_case}_us = (\[0-9.e+-\]+)" $output -> slow
        lappend result [near $row [expr {1e3 * log(20.0)}] 1e-2] [expr {$row == $slow}]
    }
    set result
} -result {1 1 1 1 1 1}

test startup-missing-pattern {a run without one pattern's ramp fails} -setup {
    set folder [makeDirectory startup_short]
    write_startup $folder spread
    file delete [file join $folder startup_one_high.dat]
} -body {
    catch {exec tclsh $figures startup $folder}
} -result 1

test startup-missing-final {a pattern without its final values fails} -setup {
    set folder [makeDirectory startup_no_final]
    write_startup $folder spread
    set handle [open [file join $folder startup.final] w]
    puts $handle "start 0\nspread 1e-9 1e-6 1e-6 1e-6\none_low 1e-9 1e-6 1e-6 1e-6"
    close $handle
} -body {
    catch {exec tclsh $figures startup $folder}
} -result 1

test startup-zero-figure {the slower of the two held-off starts, in either order} -setup {
    set first [makeDirectory startup_zero_case]
    write_start [file join $first startup_zero.dat] 1e-3
    write_start [file join $first startup_zero.low] 5e-4
    set second [makeDirectory startup_zero_swapped]
    write_start [file join $second startup_zero.dat] 5e-4
    write_start [file join $second startup_zero.low] 1e-3
    foreach folder [list $first $second] {
        set handle [open [file join $folder startup_zero.final] w]
        puts $handle "start 0\nfinal 1e-9 1e-6 1e-6 1e-6"
        close $handle
    }
} -body {
    set result {}
    foreach folder [list $first $second] {
        set output [exec tclsh $figures startup_zero $folder]
        foreach name {t_us t_every_us t_low_us} {
            regexp "$name = (\[0-9.e+-\]+)" $output -> figure($name)
        }
        lappend result [near $figure(t_us) [expr {1e3 * log(20.0)}] 1e-2]
    }
    lappend result [near $figure(t_every_us) [expr {5e2 * log(20.0)}] 1e-2] \
        [near $figure(t_low_us) [expr {1e3 * log(20.0)}] 1e-2]
} -result {1 1 1 1}

test startup-zero-stuck {a channel that never starts fails} -setup {
    set folder [makeDirectory startup_zero_stuck]
    write_start [file join $folder startup_zero.dat] 1e-3
    set handle [open [file join $folder startup_zero.low] w]
    foreach time {0 1e-3 2e-3} {
        puts $handle "$time 1e-11 $time 1e-6 $time 1e-6 $time 1e-6"
    }
    close $handle
    set handle [open [file join $folder startup_zero.final] w]
    puts $handle "start 0\nfinal 1e-9 1e-6 1e-6 1e-6"
    close $handle
} -body {
    catch {exec tclsh $figures startup_zero $folder}
} -result 1

test startup-zero-missing {a run without the second start fails} -setup {
    set folder [makeDirectory startup_zero_short]
    write_start [file join $folder startup_zero.dat] 1e-3
    set handle [open [file join $folder startup_zero.final] w]
    puts $handle "start 0\nfinal 1e-9 1e-6 1e-6 1e-6"
    close $handle
} -body {
    catch {exec tclsh $figures startup_zero $folder}
} -result 1

test power-figure {block powers add up to the total} -setup {
    set folder [makeDirectory power_case]
    set handle [open [file join $folder power.dat] w]
    foreach time {0 1e-4 2e-4} {
        puts $handle "$time -1e-6 $time -2e-5 $time -3e-6 $time -4e-6"
    }
    close $handle
    set handle [open [file join $folder power.dat.window] w]
    puts $handle "window 1e-4 2e-4 2.0"
    close $handle
} -body {
    set output [exec tclsh $figures power $folder]
    foreach name {p_bias_uw p_conveyor_uw p_mirror_uw p_buffer_uw p_uw} {
        regexp "$name = (\[0-9.e+-\]+)" $output -> figure($name)
    }
    list [near $figure(p_bias_uw) 2.0] [near $figure(p_conveyor_uw) 40.0] \
         [near $figure(p_mirror_uw) 6.0] [near $figure(p_buffer_uw) 8.0] \
         [near $figure(p_uw) 56.0]
} -result {1 1 1 1 1}

test power-columns {a data file with one supply column fails} -setup {
    set folder [makeDirectory power_short]
    set handle [open [file join $folder power.dat] w]
    puts $handle "0 -1e-6\n1e-4 -1e-6\n2e-4 -1e-6"
    close $handle
    set handle [open [file join $folder power.dat.window] w]
    puts $handle "window 1e-4 2e-4 2.0"
    close $handle
} -body {
    catch {exec tclsh $figures power $folder}
} -result 1

test window-known {a window keeps the samples inside it} -body {
    lassign [measure::window {0 1 2 3 4} {{10 11 12 13 14}} 1 3] times waves
    list $times $waves
} -result {{1 2 3} {{11 12 13}}}

test window-outside {a window before the run fails} -body {
    measure::window {0 1 2} {{0 1 2}} -5 -1
} -returnCodes error -match glob -result {*outside the run*}

test average-known {mean of a ramp} -body {
    near [measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-9
} -result 1

test average-outside {a window past the run fails} -body {
    measure::average {0 1 2} {0 1 2} 1 5
} -returnCodes error -match glob -result {*outside the run*}

# ==================================================================
# Phase margin
# ==================================================================
proc two_pole {gain pole1 pole2} {
    set frequencies {}
    set gains {}
    set phases {}
    for {set step 0} {$step <= 800} {incr step} {
        set frequency [expr {10.0 ** (1 + $step / 100.0)}]
        set magnitude [expr {$gain / sqrt((1 + ($frequency / $pole1) ** 2) * (1 + ($frequency / $pole2) ** 2))}]
        lappend frequencies $frequency
        lappend gains [expr {20.0 * log10($magnitude)}]
        lappend phases [expr {-180.0 / acos(-1) * (atan($frequency / $pole1) + atan($frequency / $pole2))}]
    }
    return [list $frequencies $gains $phases]
}

test pm-known {two poles with the second at the crossover give about 45 degrees} -body {
    # gain 1e4, pole 100 Hz, so the crossover is near 1 MHz where pole2 sits
    lassign [two_pole 1.4142e4 100 1e6] frequencies gains phases
    lassign [measure::phase_margin $frequencies $gains $phases] margin crossing
    list [near $margin 45.0 1e-2] [near $crossing 1e6 2e-2]
} -result {1 1}

test pm-wide {a far second pole gives nearly 90 degrees} -body {
    lassign [two_pole 1e3 100 1e8] frequencies gains phases
    lassign [measure::phase_margin $frequencies $gains $phases] margin
    expr {$margin > 88 && $margin < 90.1}
} -result 1

test pm-none {a loop gain below 0 dB fails} -body {
    lassign [two_pole 0.5 100 1e6] frequencies gains phases
    measure::phase_margin $frequencies $gains $phases
} -returnCodes error -match glob -result {*never falls*}

test case-names {ngspice numbers become engineering names} -body {
    list [measure::case_name in1E-09] [measure::case_name d1E-06] [measure::case_name d1.0E-07] [measure::case_name sum4n]
} -result {in_1n d_1u d_100n sum4n}

# ==================================================================
# Model parameters
# ==================================================================
test line-known {slope and intercept of an exact line} -body {
    lassign [measure::fit_line {-1 0 2} {5 3 -1}] slope intercept
    list [near $slope -2.0 1e-9] [near $intercept 3.0 1e-9]
} -result {1 1}

test line-flat {one x value has no slope} -body {
    measure::fit_line {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*two different x*}

test line-short {one point is not a line} -body {
    measure::fit_line {1} {1}
} -returnCodes error -match glob -result {*two or more*}

test offsets-known {total and signed offsets at equal inputs} -body {
    lassign [measure::offsets {1e-7 1e-7 1e-7 1e-7 2.5e-7 2.6e-7 2.4e-7 2.5e-7}] total first second third
    list [near $total 1e-6 1e-9] [near $first 0.0 1e-9] [near $second 0.04 1e-9] [near $third -0.04 1e-9]
} -result {1 1 1 1}

test offsets-unequal {offsets need equal inputs} -body {
    measure::offsets {1e-7 1e-8 1e-7 1e-7 2.5e-7 2.5e-7 2.5e-7 2.5e-7}
} -returnCodes error -match glob -result {*equal inputs*}

proc pair_row {inputs exponent deltas} {
    set row $inputs
    foreach input $inputs delta $deltas {
        lappend row [expr {(1.0 + $delta) * $input ** $exponent}]
    }
    return $row
}

test exponent-known {exponent above and below 1, offsets removed} -body {
    set deltas {0.01 -0.02 0.0 0.03}
    list [near [measure::pair_exponent [pair_row {1e-6 1e-8 1e-8 3e-9} 1.01 $deltas] $deltas] 1.01 1e-9] \
         [near [measure::pair_exponent [pair_row {1e-6 1e-8 1e-8 3e-9} 0.99 $deltas] $deltas] 0.99 1e-9]
} -result {1 1}

test exponent-negative {a negative output fails} -body {
    measure::pair_exponent {1e-6 1e-8 1e-8 1e-8 1e-7 -1e-9 1e-9 1e-9} {0 0 0 0}
} -returnCodes error -match glob -result {*positive*}

test pair-shares {offsets and exponent move the shares} -body {
    set equal [measure::pair_shares {1e-7 1e-7 1e-7 1e-7} 1e-6 {0.02 0 0 0} 0 1 0]
    set spread [measure::pair_shares {1e-6 1e-8 1e-8 1e-8} 1e-6 {0 0 0 0} 0 1.01 0]
    list [near [lindex $equal 0] [expr {1e-6 * 1.02 / 4.02}] 1e-9] \
         [near [lindex $spread 1] [expr {1e-6 / (100 ** 1.01 + 3)}] 1e-9]
} -result {1 1}

proc law_rows {offset alpha0 alpha1 deltas} {
    set rows {}
    foreach inputs {{1.5e-7 1.5e-9 1.5e-9 1.5e-9} {1e-6 1e-6 1.5e-9 1e-6} {1.5e-8 1.5e-9 1.5e-9 1.5e-8}
                    {1e-6 1.5e-9 1.5e-7 1.5e-8} {1.5e-9 1e-6 1e-6 1.5e-9}} {
        lappend rows [concat $inputs [measure::pair_shares $inputs 1e-6 $deltas $offset $alpha0 $alpha1]]
    }
    return $rows
}

test pair-law-known {offset and exponent line recovered} -body {
    set deltas {0.01 0 -0.01 0}
    lassign [measure::fit_pair_law [law_rows 2e-11 1.001 0.0024 $deltas] 1e-6 $deltas] offset alpha0 alpha1
    list [near $offset 2e-11 0.05] [near $alpha0 1.001 1e-5] [near $alpha1 0.0024 0.02]
} -result {1 1 1}

test pair-law-sign {a falling exponent is recovered with its sign} -body {
    set deltas {0 0 0 0}
    lassign [measure::fit_pair_law [law_rows 0 0.999 -0.002 $deltas] 1e-6 $deltas] offset alpha0 alpha1
    list [near $offset 0 1e-15] [near $alpha0 0.999 1e-5] [near $alpha1 -0.002 0.02]
} -result {1 1 1}

test pair-law-equal {equal inputs give no exponent} -body {
    measure::fit_pair_law [list {1e-7 1e-7 1e-7 1e-7 2.5e-7 2.5e-7 2.5e-7 2.5e-7} \
        {1e-6 1e-8 1e-8 1e-8 9e-7 3e-8 3e-8 3e-8} {1e-6 1e-9 1e-8 1e-8 9e-7 1e-9 3e-8 3e-8}] 1e-6 {0 0 0 0}
} -returnCodes error -match glob -result {*unequal inputs*}

test pair-law-short {two points are too few} -body {
    measure::fit_pair_law [lrange [law_rows 0 1 0 {0 0 0 0}] 0 1] 1e-6 {0 0 0 0}
} -returnCodes error -match glob -result {*three or more*}

proc lag {tau} {
    set frequencies {}
    set magnitudes {}
    for {set k 0} {$k <= 100} {incr k} {
        set frequency [expr {10.0 ** (1 + $k / 20.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {1.0 / sqrt(1.0 + (2 * acos(-1) * $frequency * $tau) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

test tau-known {time constant of a first-order lag} -body {
    list [near [measure::time_constant {*}[lag 1e-6]] 1e-6 0.01] \
         [near [measure::time_constant {*}[lag 2e-6]] 2e-6 0.01]
} -result {1 1}

test tau-flat {a transfer that never falls fails} -body {
    measure::time_constant {10 100 1000} {1 1 1}
} -returnCodes error -match glob -result {*never falls*}

proc phases {taus} {
    set frequencies {}
    set phases {}
    for {set k 0} {$k <= 100} {incr k} {
        set frequency [expr {10.0 ** (1 + $k / 20.0)}]
        set phase 0.0
        foreach tau $taus {
            set phase [expr {$phase - atan(2 * acos(-1) * $frequency * $tau)}]
        }
        lappend frequencies $frequency
        lappend phases $phase
    }
    return [list $frequencies $phases]
}

test delay-known {one lag, and two lags that add} -body {
    list [near [measure::delay {*}[phases {2e-6}]] 2e-6 0.01] \
         [near [measure::delay {*}[phases {1e-6 2e-6}]] 3e-6 0.01]
} -result {1 1}

test delay-reference {the phase counts from the first frequency} -body {
    lassign [phases {2e-6}] frequencies lags
    near [measure::delay $frequencies [lmap phase $lags {expr {$phase + acos(-1)}}]] 2e-6 0.01
} -result 1

test delay-lead {a leading transfer fails} -body {
    lassign [phases {2e-6}] frequencies lags
    measure::delay $frequencies [lmap phase $lags {expr {-$phase}}]
} -returnCodes error -match glob -result {*leads*}

test delay-flat {a transfer that never lags fails} -body {
    measure::delay {10 100 1000} {0 0 0}
} -returnCodes error -match glob -result {*never lags*}

test delay-short {phases that do not match the frequencies fail} -body {
    measure::delay {10 100 1000} {0 0}
} -returnCodes error -match glob -result {*one phase for every*}

test charge-known {charge of lags that scale as 1 / I} -body {
    list [near [measure::lag_charge {2.5e-7 2.5e-8} {2e-6 2e-5}] 5e-13 1e-9] \
         [near [measure::lag_charge {2.5e-7 2.5e-8} {1.6e-6 2.4e-5}] [expr {sqrt(4e-13 * 6e-13)}] 1e-9]
} -result {1 1}

test charge-negative {a negative lag fails} -body {
    measure::lag_charge {2.5e-7 2.5e-8} {2e-6 -2e-5}
} -returnCodes error -match glob -result {*must be positive*}

test charge-missing {a current without its lag fails} -body {
    measure::lag_charge {2.5e-7 2.5e-8} {2e-6}
} -returnCodes error -match glob -result {*one lag for every*}

proc shares {inputs errors} {
    set row $inputs
    set sum [::tcl::mathop::+ {*}$inputs]
    foreach input $inputs error $errors {
        lappend row [expr {1e-6 * $input / $sum * (1.0 + $error / 100.0)}]
    }
    return $row
}

test gap-known {worst gap in points, either order} -body {
    set model [list [shares {1e-9 1e-8 1e-7 1e-6} {1 0 0 0}] [shares {1e-9 1e-9 1e-9 1e-9} {0 0 0 0}]]
    set transistors [list [shares {1e-9 1e-8 1e-7 1e-6} {-1 0 0 0}] [shares {1e-9 1e-9 1e-9 1e-9} {0 0.5 0 0}]]
    list [near [measure::share_gap $model $transistors] 2.0 1e-6] \
         [near [measure::share_gap $transistors $model] 2.0 1e-6]
} -result {1 1}

test gap-patterns {different patterns are not compared} -body {
    measure::share_gap [list [shares {1e-9 1e-8 1e-7 1e-6} {0 0 0 0}]] [list [shares {1e-8 1e-8 1e-7 1e-6} {0 0 0 0}]]
} -returnCodes error -match glob -result {*patterns differ*}

test gap-count {a missing pattern fails} -body {
    set row [shares {1e-9 1e-8 1e-7 1e-6} {0 0 0 0}]
    measure::share_gap [list $row $row] [list $row]
} -returnCodes error -match glob -result {*model has 2 patterns*}

test time-gap-known {a model 20% slow or 20% fast reads 20%} -body {
    list [near [measure::time_gap {18e-6 50e-6} {15e-6 50e-6}] 20.0 1e-9] \
         [near [measure::time_gap {12e-6 50e-6} {15e-6 50e-6}] 20.0 1e-9]
} -result {1 1}

test time-gap-order {the worst event wins in either order} -body {
    list [near [measure::time_gap {18e-6 55e-6} {15e-6 50e-6}] 20.0 1e-9] \
         [near [measure::time_gap {55e-6 18e-6} {50e-6 15e-6}] 20.0 1e-9]
} -result {1 1}

test time-gap-missing {a missing time fails} -body {
    measure::time_gap {18e-6 55e-6} {15e-6}
} -returnCodes error -match glob -result {*model has 2 times*}

test time-gap-zero {a zero transistor time fails} -body {
    measure::time_gap {18e-6} {0}
} -returnCodes error -match glob -result {*must be positive*}

# ==================================================================
# Command line
# ==================================================================
test figures-share {share figure from a case folder} -body {
    set output [exec tclsh $figures share [file join $cases share]]
    regexp {err_pct = ([0-9.e+-]+)} $output -> value
    near $value 2.0 1e-4
} -result 1

test figures-start-path {largest start-up path current in pA} -body {
    set output [exec tclsh $figures share [file join $cases share]]
    regexp {start_path_pa = ([0-9.e+-]+)} $output -> value
    near $value 0.4 1e-6
} -result 1

test figures-start-path-missing {a share file without start-up rows fails} -setup {
    set folder [makeDirectory share_without_start]
    set handle [open [file join $folder share.dat] w]
    puts $handle "point 1e-9 1e-9 1e-9 1e-9 2.5e-7 2.5e-7 2.5e-7 2.5e-7"
    close $handle
} -body {
    catch {exec tclsh $figures share $folder}
} -result 1

test figures-start-path-short {one start-up row for two patterns fails} -setup {
    set folder [makeDirectory share_short_start]
    set handle [open [file join $folder share.dat] w]
    puts $handle "point 1e-9 1e-9 1e-9 1e-9 2.5e-7 2.5e-7 2.5e-7 2.5e-7"
    puts $handle "start 0 0 0 1e-13"
    puts $handle "point 1e-9 1e-9 1e-9 1e-9 2.5e-7 2.5e-7 2.5e-7 2.5e-7"
    close $handle
} -body {
    catch {exec tclsh $figures share $folder}
} -result 1

test figures-offsets {largest offset of either sign} -body {
    set low [exec tclsh $figures offsets [file join $cases offsets]]
    set high [exec tclsh $figures offsets [file join $cases offsets_high]]
    regexp {spread_pct = ([0-9.e+-]+)} $low -> first
    regexp {spread_pct = ([0-9.e+-]+)} $high -> second
    regexp {delta2_pct = ([0-9.e+-]+)} $low -> channel
    list [near $first 8.0 1e-4] [near $second 6.0 1e-4] [near $channel -8.0 1e-4]
} -result {1 1 1}

# ==================================================================
# Values at a time, and a margin's last dip
# ==================================================================
test value-at-known {the sample at or before the time} -body {
    set times {0 1e-3 2e-3 3e-3}
    set wave {10 11 12 13}
    list [measure::value_at $times $wave 2.5e-3] [measure::value_at $times $wave 3e-3] \
         [measure::value_at $times $wave 0]
} -result {12 13 10}

test value-at-outside {a time outside the run fails} -body {
    measure::value_at {0 1e-3} {1 2} 2e-3
} -returnCodes error -match glob -result {*outside the run*}

test value-at-short {a wave shorter than its scale fails} -body {
    measure::value_at {0 1e-3 2e-3} {1 2} 1e-3
} -returnCodes error -match glob -result {*values for*}

test last-below-known {the last dip inside the window} -body {
    set times {0 1 2 3 4 5 6}
    set wave {0.05 0.2 0.05 0.3 0.3 0.02 0.3}
    list [measure::last_below $times $wave 0.1 0 4] [measure::last_below $times $wave 0.1 0 6] \
         [measure::last_below $times $wave 0.1 3 4]
} -result {2 5 3}

test last-below-window {a window outside the run fails} -body {
    measure::last_below {0 1 2} {1 1 1} 0.1 0 3
} -returnCodes error -match glob -result {*outside the run*}

# A settle-after-history run: outputs 1 to 3 fall with 1, 2 and 1.5 us,
# output 4 rises with 0.5 us, and the neutralizers stand 0.3, 0.2 (top)
# and 0.25 (bottom) inside their rails, one of them below 0.1 V until
# 3 ms.  The columns of two channels can be swapped.
proc history_case {folder swap} {
    file mkdir $folder
    set times {}
    for {set step 0} {$step < 6000} {incr step} {
        lappend times [expr {$step * 1e-6}]
    }
    for {set step 0} {$step <= 8000} {incr step} {
        lappend times [expr {6e-3 + $step * 1e-8}]
    }
    set taus {1e-6 2e-6 1.5e-6}
    set outputs [open [file join $folder settle.dat] w]
    set levels [open [file join $folder settle.range] w]
    foreach time $times {
        set line {}
        foreach tau $taus {
            set value 2e-7
            if {$time >= 6e-3} {
                set value [expr {1e-7 + 1e-7 * exp(-($time - 6e-3) / $tau)}]
            }
            lappend line $time $value
        }
        set value 5e-8
        if {$time >= 6e-3} {
            set value [expr {1e-7 - 5e-8 * exp(-($time - 6e-3) / 5e-7)}]
        }
        lappend line $time $value
        puts $outputs [join $line " "]

        set supply [expr {$time < 1e-5 ? 1.8 * $time / 1e-5 : 1.8}]
        set fourth [expr {$time < 3e-3 ? 1.75 : 1.0}]
        set channels [list {1.5 0.5} {0.8 0.55} {1.6 0.5} [list $fourth 0.5]]
        if {$swap} {
            set channels [lreverse $channels]
        }
        set line [list $time $supply]
        foreach channel $channels {
            foreach value $channel {
                lappend line $time $value
            }
        }
        puts $levels [join $line " "]
    }
    close $outputs
    close $levels
    set handle [open [file join $folder settle.final] w]
    puts $handle "start 6e-3 6.08e-3"
    puts $handle "ramp 0 5e-3"
    puts $handle "final 1e-7 1e-7 1e-7 1e-7"
    close $handle
}

proc figure {text name} {
    if {![regexp "$name = (\\S+)" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

test figures-history {settling, margins and the last dip of a known run} -body {
    set folder [file join [temporaryDirectory] history]
    history_case $folder 0
    set text [exec tclsh $figures settle_history $folder]
    list [near [figure $text t_us] [expr {2.0 * log(20.0)}] 1e-2] \
         [near [figure $text t_step_us] [expr {0.5 * log(10.0)}] 1e-2] \
         [near [figure $text t_out3_us] [expr {1.5 * log(20.0)}] 1e-2] \
         [near [figure $text n_top_v] 0.2 1e-6] [near [figure $text n_bottom_v] 0.25 1e-6] \
         [near [figure $text n_margin_v] 0.2 1e-6] [near [figure $text n_range_us] 2999 1e-6]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1 1}

test figures-history-order {the worst channel wins in either order} -body {
    set folder [file join [temporaryDirectory] history_swapped]
    history_case $folder 1
    set text [exec tclsh $figures settle_history $folder]
    list [near [figure $text n_top_v] 0.2 1e-6] [near [figure $text n_bottom_v] 0.25 1e-6] \
         [near [figure $text n_range_us] 2999 1e-6]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test figures-history-missing {a run without its range file fails} -body {
    set folder [file join [temporaryDirectory] history_bare]
    history_case $folder 0
    file delete [file join $folder settle.range]
    catch {exec tclsh $figures settle_history $folder}
} -cleanup {
    file delete -force $folder
} -result 1

test figures-garbled {a garbled data file exits with an error} -body {
    catch {exec tclsh $figures share [file join $cases garbled]}
} -result 1

test figures-missing {a missing data file exits with an error} -body {
    catch {exec tclsh $figures rssi [file join $cases share]}
} -result 1

cleanupTests
