#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sweep_long.tcl  dense share and RSSI sweeps of the model
# ------------------------------------------------------------------
source [file join [file dirname [info script]] post measure.tcl]
source [file join [file dirname [info script]] sweep.tcl]

set root    [pwd]
set config  signoff/chunorm.toml
set corners {tt ss_cold ff_hot}
set seed    7
set samples 50000
set osdi    [file join $root build model chunorm.osdi]
set work    [file join $root build sweep_long]
set records [file join $root doc records]

# ==================================================================
# Patterns
# ==================================================================
# Every channel at ten levels a decade from 1 nA to 1 uA is 31^4
# patterns, so a fixed-seed sample of them is run.
proc sample_patterns {seed samples} {
    expr {srand($seed)}
    set patterns {}
    for {set k 0} {$k < $samples} {incr k} {
        set pattern {}
        foreach channel {1 2 3 4} {
            lappend pattern [format %.4g [expr {10.0 ** (-9 + int(31 * rand()) / 10.0)}]]
        }
        lappend patterns $pattern
    }
    return $patterns
}

# equal inputs from 0.3 nA to 1 uA, a total of 1.2 nA to 4 uA
proc rssi_levels {} {
    set levels {}
    for {set k 0} {$k <= 35} {incr k} {
        lappend levels [format %.4g [expr {3e-10 * 10.0 ** ($k / 10.0)}]]
    }
    return $levels
}

# ==================================================================
# Model deck
# ==================================================================
proc chunk_loop {patterns} {
    set levels [dict create]
    foreach channel {1 2 3 4} {
        dict set levels $channel [lmap pattern $patterns {lindex $pattern [expr {$channel - 1}]}]
    }
    return [sweep $levels point share.dat]
}

proc model_deck {path card patterns levels} {
    global root osdi
    set handle [open $path w]
    puts $handle "* long sweep of the model"
    puts $handle ".include header.spice"
    puts $handle ".include [file join $root benches fixture.spice]"
    puts $handle "vdd   vdd   0  {vdd}"
    puts $handle "vnext vnext 0  {vdd}"
    puts $handle "nmodel vdd vss vref iref in1 in2 in3 in4 out1 out2 out3 out4 rssi chunorm_va"
    puts $handle $card
    puts $handle ".control"
    puts $handle "pre_osdi $osdi"
    puts $handle "set num_threads=1"
    for {set first 0} {$first < [llength $patterns]} {incr first 500} {
        puts $handle [chunk_loop [lrange $patterns $first [expr {$first + 499}]]]
    }
    puts $handle "compose level values $levels"
    puts $handle {let k = 0
while k < length(level)
  alter idet1 dc = level[k]
  alter idet2 dc = level[k]
  alter idet3 dc = level[k]
  alter idet4 dc = level[k]
  op
  let total = 4 * level[k]
  echo "rssi $&total $&v(rssi)" >> rssi.dat
  destroy
  let k = k + 1
end}
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# Figures that a command bench printed, name = number
proc read_figures {path} {
    set handle [open $path r]
    set figures {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![measure::is_number $value]} {
                close $handle
                error "$path: not a number in: $line"
            }
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# ==================================================================
# Corners
# ==================================================================
if {[info exists sweep_library]} {
    return
}
set patterns [sample_patterns $seed $samples]
set levels [rssi_levels]
if {![file readable $osdi]} {
    error "no compiled model $osdi (make model)"
}
file mkdir $work $records
set today [clock format [clock seconds] -format %Y-%m-%d]
set sweep_rows {}
set model_rows {}
set names {itot_na delta1_pct delta2_pct delta3_pct delta4_pct ioff_pa alpha0 alpha1 n vr0_v tau_us gap_pct}

foreach corner $corners {
    set start [clock seconds]
    set folder [file join $work $corner]
    file delete -force $folder
    file mkdir $folder

    # model parameters and agreement from the transistors
    set log [file join $folder signoff.log]
    if {[catch {exec signoff sim $config model --corner $corner > $log 2>@1} message]} {
        error "$corner: model bench failed: $message (see $log)"
    }
    set run [file join $root build signoff chunorm.sim.model spec model $corner]
    set figures [read_figures [file join $run command.log]]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$corner: the model bench printed no $name"
        }
    }
    file copy [file join $run header.spice] [file join $folder header.spice]
    set card [lsearch -inline -regexp [split [read [set handle [open [file join $run model.sp]]]] \n] {^\.model chunorm_va }]
    close $handle
    if {$card eq {}} {
        error "$corner: no model card in [file join $run model.sp]"
    }

    # dense sweep of the model
    model_deck [file join $folder sweep.sp] $card $patterns $levels
    cd $folder
    if {[catch {exec ngspice -b sweep.sp > sweep.log 2>@1} message]} {
        error "$corner: ngspice failed on the sweep: $message"
    }
    cd $root
    set rows [measure::read_rows [file join $folder share.dat] point 8]
    if {[llength $rows] != [llength $patterns]} {
        error "$corner: expected [llength $patterns] sweep points, found [llength $rows]"
    }
    lassign [measure::worst_share $rows] share worst
    set points [measure::read_rows [file join $folder rssi.dat] rssi 2]
    lassign [measure::rssi_line $points 1.2e-9 4e-6] linearity slope
    set seconds [expr {[clock seconds] - $start}]

    lappend sweep_rows [list $corner [llength $patterns] $seed [format %.4g $share] \
        [join [lmap value [lrange $worst 0 3] {format %.3g $value}] " "] \
        [format %.4g $linearity] [llength $points] $seconds $today]
    lappend model_rows [concat $corner [lmap name $names {dict get $figures $name}] $today]
    puts [format "%-8s share %.3f%% worst {%s}, RSSI %.3f dB, %.1f mV/decade, %d s" \
        $corner $share [lrange $worst 0 3] $linearity $slope $seconds]
}

# ==================================================================
# Records
# ==================================================================
proc write_record {path header rows} {
    set handle [open $path w]
    puts $handle "# generated by make sweep-long (benches/sweep_long.tcl); do not edit"
    puts $handle [join $header ,]
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
}
write_record [file join $records sweep_long.csv] \
    {corner patterns seed share_err_pct worst_pattern rssi_lin_db rssi_points seconds date} $sweep_rows
write_record [file join $records model_parameters.csv] [concat corner $names date] $model_rows
