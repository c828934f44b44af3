#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# figures.tcl  prints a bench's figures from its data files
# ------------------------------------------------------------------
source [file join [file dirname [info script]] measure.tcl]

proc emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc usage {} {
    puts stderr "usage: figures.tcl share|share_low|core|mc|offsets|steps|rssi|settle|settle_core|settle_history|startup|startup_zero|power|loop \[folder\]"
    exit 2
}

if {[llength $argv] < 1} {
    usage
}
set bench [lindex $argv 0]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder .
}

proc data {name} {
    return [file join $::folder $name]
}

# ==================================================================
# Figures per bench
# ==================================================================
switch -- $bench {
    share - share_low - core {
        set rows [measure::read_rows [data share.dat] point 8]
        emit err_pct [measure::share_error $rows]
        if {$bench eq "share"} {
            # start-up path current of each channel at every pattern
            set paths [measure::read_rows [data share.dat] start 4]
            if {[llength $paths] != [llength $rows]} {
                error "share: [llength $paths] start-up rows for [llength $rows] patterns"
            }
            emit start_path_pa [expr {1e12 * [measure::largest_magnitude $paths]}]
        }
        if {$bench eq "share_low"} {
            set headroom [measure::read_rows [data share.dat] headroom 1]
            emit vdd_vc_min_v [tcl::mathfunc::min {*}[concat {*}$headroom]]
        }
    }
    mc {
        set rows [measure::read_rows [data mc.dat] point 8]
        if {[llength $rows] != 1} {
            error "mc: expected one operating point"
        }
        set channel 0
        foreach error [measure::share_errors [lindex $rows 0]] {
            emit err[incr channel]_pct $error
        }
    }
    offsets {
        set rows [measure::read_rows [data mc.dat] point 8]
        if {[llength $rows] != 1} {
            error "offsets: expected one operating point"
        }
        set offsets [lrange [measure::offsets [lindex $rows 0]] 1 end]
        set channel 0
        foreach offset $offsets {
            emit delta[incr channel]_pct [expr {100.0 * $offset}]
        }
        emit spread_pct [expr {100.0 * max(abs([tcl::mathfunc::min {*}$offsets]), [tcl::mathfunc::max {*}$offsets])}]
    }
    steps {
        set rows [measure::read_rows [data steps.dat] point 8]
        emit err_pct [measure::share_error $rows]

        # recovery: from each step until every output is within 5% of
        # the mean it settles to at the end of the phase
        lassign [measure::read_wrdata [data steps.wave] 4] times waves
        set slowest 0.0
        foreach phase [measure::read_rows [data steps.dat] phase 6] {
            set finals [lrange $phase 2 5]
            set window [measure::window $times $waves [lindex $phase 0] [lindex $phase 1]]
            lassign $window phase_times phase_waves
            set recovery [measure::settle_time $phase_times $phase_waves [lindex $phase 0] 0.05 $finals]
            set slowest [expr {max($slowest, $recovery)}]
        }
        emit recovery_ms [expr {1e3 * $slowest}]
    }
    rssi {
        set rows [measure::read_rows [data rssi.dat] point 2]
        lassign [measure::rssi_line $rows 4e-9 4e-6] linearity slope
        emit lin_db $linearity
        emit slope_mv_per_decade $slope
        lassign [measure::rssi_line $rows 1.2e-9 4e-6] linearity
        emit lin_wide_db $linearity
    }
    settle - settle_core - settle_history {
        # the step up is the row, the falling and the stepped outputs
        # and the step back down are figures of their own
        lassign [measure::read_wrdata [data settle.dat] 4] times waves
        lassign [lindex [measure::read_rows [data settle.final] start 2] 0] start end
        set finals [lindex [measure::read_rows [data settle.final] final 4] 0]
        lassign [measure::window $times $waves $start $end] up_times up_waves
        emit t_us [expr {1e6 * [measure::settle_time $up_times $up_waves $start 0.05 $finals]}]
        emit t_fall_us [expr {1e6 * [measure::settle_time $up_times [lrange $up_waves 0 2] $start 0.05 [lrange $finals 0 2]]}]
        emit t_step_us [expr {1e6 * [measure::settle_time $up_times [lrange $up_waves 3 3] $start 0.05 [lrange $finals 3 3]]}]

        if {$bench eq "settle_history"} {
            set channel 0
            foreach wave $up_waves final $finals {
                emit t_out[incr channel]_us [expr {1e6 * [measure::settle_time $up_times [list $wave] $start 0.05 [list $final]]}]
            }

            # each neutralizer's output against VDD and its tail node:
            # its margins just before the step, and when it last stood
            # less than 0.1 V inside them, which leaves each device of
            # the output stage saturated, before the inputs change
            lassign [lindex [measure::read_rows [data settle.final] ramp 2] 0] ramp_start ramp_end
            lassign [measure::read_wrdata [data settle.range] 9] times waves
            set supply [lindex $waves 0]
            set tops {}
            set bottoms {}
            set entered $ramp_start
            foreach {output tail} [lrange $waves 1 end] {
                set top {}
                set bottom {}
                foreach rail $supply level $output floor $tail {
                    lappend top [expr {$rail - $level}]
                    lappend bottom [expr {$level - $floor}]
                }
                lappend tops [measure::value_at $times $top $start]
                lappend bottoms [measure::value_at $times $bottom $start]
                foreach margin [list $top $bottom] {
                    set entered [expr {max($entered, [measure::last_below $times $margin 0.1 $ramp_start $ramp_end])}]
                }
            }
            emit n_top_v [tcl::mathfunc::min {*}$tops]
            emit n_bottom_v [tcl::mathfunc::min {*}$bottoms]
            emit n_margin_v [tcl::mathfunc::min {*}$tops {*}$bottoms]
            emit n_range_us [expr {1e6 * ($entered - $ramp_start)}]
        } elseif {$bench eq "settle"} {
            lassign [lindex [measure::read_rows [data settle.final] down 2] 0] start end
            set finals [lindex [measure::read_rows [data settle.final] final_down 4] 0]
            lassign [measure::window $times $waves $start $end] down_times down_waves
            emit t_down_us [expr {1e6 * [measure::settle_time $down_times $down_waves $start 0.05 $finals]}]
        } else {
            # core output currents before the mirror, and the kick
            # that the step puts on the quiet gate lines
            lassign [measure::read_wrdata [data settle.core] 4] times waves
            set finals [lindex [measure::read_rows [data settle.final] core 4] 0]
            lassign [measure::window $times $waves $start $end] up_times up_waves
            emit core_fall_us [expr {1e6 * [measure::settle_time $up_times [lrange $up_waves 0 2] $start 0.05 [lrange $finals 0 2]]}]
            emit core_step_us [expr {1e6 * [measure::settle_time $up_times [lrange $up_waves 3 3] $start 0.05 [lrange $finals 3 3]]}]

            lassign [measure::read_wrdata [data settle.gate] 3] times waves
            set finals [lindex [measure::read_rows [data settle.final] gate 3] 0]
            lassign [measure::window $times $waves $start $end] up_times up_waves
            set kick 0.0
            set recovery 0.0
            foreach wave $up_waves final $finals {
                set kick [expr {max($kick, [measure::departure $up_times $wave $start $final])}]
                set band [expr {1e-3 / abs($final)}]
                set recovery [expr {max($recovery, [measure::settle_time $up_times [list $wave] $start $band [list $final]])}]
            }
            emit gate_kick_mv [expr {1e3 * $kick}]
            emit gate_1mv_us [expr {1e6 * $recovery}]
        }
    }
    startup {
        # the slowest of the three input patterns is the row
        set start [lindex [measure::read_rows [data startup.final] start 1] 0 0]
        set slowest 0.0
        foreach case {spread one_low one_high} {
            set finals [lindex [measure::read_rows [data startup.final] $case 4] 0]
            lassign [measure::read_wrdata [data startup_$case.dat] 4] times waves
            set time [measure::settle_time $times $waves $start 0.05 $finals]
            emit t_${case}_us [expr {1e6 * $time}]
            set slowest [expr {max($slowest, $time)}]
        }
        emit t_us [expr {1e6 * $slowest}]
    }
    startup_zero {
        # every cascode held off, then the two smallest channels alone
        set start [lindex [measure::read_rows [data startup_zero.final] start 1] 0 0]
        set finals [lindex [measure::read_rows [data startup_zero.final] final 4] 0]
        set slowest 0.0
        foreach file {startup_zero.dat startup_zero.low} name {t_every_us t_low_us} {
            lassign [measure::read_wrdata [data $file] 4] times waves
            set time [measure::settle_time $times $waves $start 0.05 $finals]
            emit $name [expr {1e6 * $time}]
            set slowest [expr {max($slowest, $time)}]
        }
        emit t_us [expr {1e6 * $slowest}]
    }
    power {
        # one supply column per block group, the total is the row
        set blocks {bias conveyor mirror buffer}
        lassign [measure::read_wrdata [data power.dat] [llength $blocks]] times waves
        set window [lindex [measure::read_rows [data power.dat.window] window 3] 0]
        lassign $window from to supply
        set total 0.0
        foreach block $blocks wave $waves {
            set watts [expr {abs([measure::average $times $wave $from $to]) * $supply}]
            set total [expr {$total + $watts}]
            emit p_${block}_uw [expr {1e6 * $watts}]
        }
        emit p_uw [expr {1e6 * $total}]
    }
    loop {
        set worst ""
        foreach path [lsort [glob -nocomplain [data loop_*.dat]]] {
            lassign [measure::read_wrdata $path 2] frequencies columns
            lassign $columns gains phases
            lassign [measure::phase_margin $frequencies $gains $phases] margin
            set case [measure::case_name [string range [file rootname [file tail $path]] 5 end]]
            emit pm_deg_$case $margin
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        if {$worst eq ""} {
            error "loop: no loop_*.dat files in $folder"
        }
        emit pm_deg $worst
    }
    default {
        usage
    }
}
