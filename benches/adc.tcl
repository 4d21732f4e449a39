#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# adc.tcl   Whole converter on transistors with sar_ctrl in d_cosim
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts adcmeas.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts transition.tcl]
source [file join $root scripts modelparams.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "adc: $name is not set"
        exit 2
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set folder  $::env(SIGNOFF_DIR)
set vdd     $::env(SIGNOFF_VDD)

#------------------------------------------------------------------------------
# bench settings
#------------------------------------------------------------------------------
set period     125e-9
set vrefp_in   1.2
set vrefn_in   0.4
set full_scale [expr {2*($vrefp_in - $vrefn_in)}]
# nominal LSB of the transition runs' inputs
set nominal    $::transition::nominal
# The run starts from the enabled operating point, because the divider takes
# tens of microseconds to start and its start-up is not what this bench
# measures. Reset is released once the buffers have moved to the top code.
set release    1.5e-6
# sar_ctrl finishes calibrating within 256 clocks of reset release, and
# takes 255 along its longest search. The input windows start twelve clocks
# after that limit, so that each window of one conversion holds exactly one
# sampling instant, 0.45 us after the window opens after the longest search
# and 1.45 us after a search of four steps (215 clocks). The windows of the
# edge points follow a pause of one conversion and keep that phase.
set calibrated [expr {$release + 268*$period}]
set window     2e-6
set fractions  {-0.75 -0.5 -0.25 0.03 0.25 0.5 0.75}
set guard      0.25e-6
# A conversion's code is valid 12.5 clocks (1.56 us) after its sampling
# instant, and the last instant of a window lies at least the guard before
# its end, so the codes of a group of windows are complete 1.31 us after its
# end. One whole conversion is allowed, which keeps the sampling phase of
# the edge windows equal to that of the DC windows.
set readout    2e-6
set logic_high [expr {0.5*$vdd}]
set cosim      [file join $root build cosim sar_ctrl_cosim]

# points beside the code 256 and 768 edges, in LSB from each edge
set edge_codes   {256 768}
set edge_spacing 1.5

# transition runs
set margin     1.5
set charge_tolerance 0.01
set trim_step_limit  0.1

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "adc: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc stamp {name} {
    puts stderr "adc: [clock format [clock seconds] -format %T] $name"
}

# a deck of benches/ with this corner's models and cells and its fields filled
proc deck_text {name {fields {}}} {
    global root header netlist vdd
    set text [read_file [file join $root benches $name.sp]]
    set map [list {$ROOT} $root]
    dict for {key value} $fields {
        lappend map "@$key@" $value
    }
    set text [string map $map $text]
    set lines [split $text \n]
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n.param vdd=$vdd\n[join [lrange $lines 1 end] \n]"
}

proc check_filled {name text} {
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text field]} {
        fail "$name: field $field is not filled"
    }
}

proc check_log {name log text} {
    foreach pattern {{\merror\M} {timestep too small} {singular matrix} {meas.*failed}} {
        if {[regexp -line -nocase "^.*$pattern.*$" $text line]} {
            fail "$name: $line (see $log)"
        }
    }
}

# Starts a deck in the bench folder beside the others, at most three at a
# time, and finish_deck waits for its log. A deck given a store is shared
# with the other benches of the run through it.
proc start_deck {name text {store ""}} {
    global folder
    stamp "start $name"
    check_filled $name $text
    if {$store eq ""} {
        set command [list ::modelparams::launch $folder $name $text]
    } else {
        set command [list ::modelparams::launch_shared $folder $name $text $store]
    }
    if {[catch $command message]} {
        fail $message
    }
}

proc finish_deck {name} {
    global folder
    if {[catch {::modelparams::collect $folder $name} text]} {
        fail $text
    }
    return $text
}

proc start_transition {name fields} {
    start_deck $name [deck_text adc_transition $fields]
}

# A part of the transistor sweep runs once in a sign-off run, by whichever
# of adc and model_settle reaches it first.
proc start_shared {name fields} {
    global folder
    start_deck $name [deck_text adc_transition $fields] [::modelparams::store $folder]
}

proc run_deck {name text} {
    start_deck $name $text
    return [finish_deck $name]
}

proc run_plain {name} {
    return [run_deck $name [deck_text $name]]
}

# Runs a deck in two parts split at its line '* @RESUME@'. ngspice runs the
# first part in pipe mode. Once it echoes the line given in paused, the
# procedure named in resume returns the fields of the second part, whose
# lines are then sent to the waiting ngspice. Its output is read from the
# event loop, so that decks started beside it keep running, and the caller
# holds a slot for it.
proc run_paused {name text paused resume} {
    global folder
    stamp $name
    set lines [split $text \n]
    set cut [lsearch -regexp $lines {^\* @RESUME@}]
    if {$cut < 0} {
        fail "$name: the deck has no @RESUME@ line"
    }
    set first "[join [lrange $lines 0 [expr {$cut - 1}]] \n]\n.endc\n.end"
    set rest [lrange $lines [expr {$cut + 1}] end]
    check_filled $name $first
    write_file [file join $folder $name.sp] $first
    set log [file join $folder $name.log]
    set output [open $log w]

    set channel [open "|ngspice -p $name.sp 2>@1" r+]
    fconfigure $channel -buffering line -blocking 0
    set ::paused_state running
    fileevent $channel readable [list relay_paused $channel $output $paused]
    while {$::paused_state eq "running"} {
        vwait ::paused_state
    }
    flush $output
    if {$::paused_state ne "paused"} {
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        catch {close $channel}
        close $output
        fail "$name: ngspice ended before '$paused', see $log"
    }
    check_log $name $log [read_file $log]

    # rest of the control section
    set map {}
    dict for {key value} [$resume] {
        lappend map "@$key@" $value
    }
    set sent {}
    foreach line $rest {
        set line [string trim [string map $map $line]]
        if {$line eq "" || [string index $line 0] eq "*" || $line in {.endc .end}} {
            continue
        }
        lappend sent $line
    }
    lappend sent quit
    check_filled $name [join $sent \n]
    write_file [file join $folder $name.resume] [join $sent \n]
    if {[catch {
        foreach line $sent {
            puts $channel $line
        }
        flush $channel
    } message]} {
        fail "$name: ngspice did not take the rest of the deck ($message), see $log"
    }
    while {$::paused_state ne "ended"} {
        vwait ::paused_state
    }
    fileevent $channel readable {}
    close $output
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $name ($message), see $log"
    }
    set text [read_file $log]
    check_log $name $log $text
    return $text
}

# Copies the paused deck's output to its log and marks the pause and the end.
proc relay_paused {channel output paused} {
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {$::paused_state eq "running" && [string trim $line] eq $paused} {
            set ::paused_state paused
        }
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ::paused_state [expr {$::paused_state eq "paused" ? "ended" : "stopped"}]
    }
}

# value of a 'name = number' line of a log
proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        fail "no value of $name in the log"
    }
    if {[catch {::adcmeas::Numbers $name [list $value]} message]} {
        fail $message
    }
    return $value
}

proc time_text {value} {
    return [format %.5e $value]
}

# PWL points of a level that steps at each start, 1 ns edges
proc steps {initial starts levels} {
    set points "0 $initial"
    set previous $initial
    foreach start $starts level $levels {
        append points " [time_text $start] $previous [time_text [expr {$start + 1e-9}]] $level"
        set previous $level
    }
    return $points
}

set data_columns [lmap bit {9 8 7 6 5 4 3 2 1 0} {set name v(data$bit)}]
set trim_columns {v(trim3) v(trim2) v(trim1) v(trim0)}

# calibration and the code of each input window of a conversion table
proc conversion_codes {table windows} {
    global release period logic_high data_columns trim_columns guard
    set done [::adcmeas::edges $table v(cal_done) $logic_high rise]
    if {[llength $done] != 1} {
        fail "cal_done rose [llength $done] times"
    }
    set done [lindex $done 0]
    set end [lindex [::adcmeas::column $table time] end]
    set result [dict create done $done \
        cycles [expr {round(($done - $release)/$period)}] \
        flag [expr {[::adcmeas::value_at $table v(cal_flag) $end] >= $logic_high}] \
        code [::adcmeas::word_at $table $trim_columns $end $logic_high]]

    # codes at each valid pulse, taken 20 ns after it rises
    set valid [::adcmeas::edges $table v(valid) $logic_high rise]
    set sampled [::adcmeas::edges $table v(smp) $logic_high fall]
    set samples {}
    set codes {}
    foreach time $valid {
        if {$time < $done || $time + 20e-9 > $end} { continue }
        set before [lmap edge $sampled {expr {$edge < $time ? $edge : [continue]}}]
        if {$before eq {}} { continue }
        lappend samples [lindex $before end]
        lappend codes [::adcmeas::word_at $table $data_columns [expr {$time + 20e-9}] $logic_high]
    }
    if {[catch {::adcmeas::codes_in_windows $samples $codes $windows $guard} chosen]} {
        fail $chosen
    }
    dict set result windows [lmap pair $chosen {expr {[lindex $pair 1] - 512}}]
    return $result
}

if {![file executable $cosim] && ![file readable $cosim]} {
    fail "the cosimulated logic $cosim is missing; run make first"
}
file copy -force $cosim [file join $folder sar_ctrl_cosim]
# d_cosim loads the compiled logic from the folder it runs in.
cd $folder

#------------------------------------------------------------------------------
# 1. rails at the top code, for the input common mode
#------------------------------------------------------------------------------
set vcm_top [figure [run_plain adc_rails] vcm_v]

#------------------------------------------------------------------------------
# 2. sweep of the critical transition, comparator offset and bit weights
#------------------------------------------------------------------------------
# The conversion run below holds one slot from the start. The offset and
# weight decks and the parts of the sweep queue for the other two, and the
# sweep's parts take the third slot too once the conversion run has ended.
::modelparams::hold
start_deck comp_offset [deck_text comp_offset]
start_deck cdac_weights [deck_text cdac_weights]
if {[catch {
    set sweep_runs [::transition::sweep_runs $vcm_top $nominal]
    set sweep_parts [::transition::launch $sweep_runs $vcm_top $vdd adc_transition_sweep \
        $::transition::sweep_parts start_shared]
} message]} {
    fail $message
}

#------------------------------------------------------------------------------
# 3. calibration, seven DC inputs and the points beside two code edges
#------------------------------------------------------------------------------
set starts {}
set levels_p {}
set levels_n {}
set index 0
foreach fraction $fractions {
    lappend starts [expr {$calibrated + $index*$window}]
    set half [expr {0.25*$fraction*$full_scale}]
    lappend levels_p [expr {$vcm_top + $half}]
    lappend levels_n [expr {$vcm_top - $half}]
    incr index
}
set pause [expr {$calibrated + [llength $fractions]*$window + $readout}]
set edge_starts {}
for {set index 0} {$index < 2*[llength $edge_codes]} {incr index} {
    lappend edge_starts [expr {$pause + $index*$window}]
}
set stop [expr {[lindex $edge_starts end] + $window + $readout}]
set windows [lmap start [concat $starts $edge_starts] {list $start [expr {$start + $window}]}]

# Once the seven codes are read, the edges are found from their line and a
# point is placed on each side of each edge.
proc place_edges {} {
    global folder fractions full_scale windows edge_codes edge_spacing edge_starts
    global edge_inputs pause
    set log [read_file [file join $folder adc_convert.log]]
    # linearize fills its grid up to the stop of the whole run, so the rows
    # past the pause are dropped.
    set table [::adcmeas::rows_until \
        [::adcmeas::read_table [file join $folder convert_first.tab]] $pause]
    set first [conversion_codes $table [lrange $windows 0 [expr {[llength $fractions] - 1}]]]
    set lsb [expr {2*([figure $log vrefp_first] - [figure $log vrefn_first])/1024.0}]
    set ideal [lmap fraction $fractions {expr {0.5*$fraction*$full_scale/$lsb - 0.5}}]
    if {[catch {::fit::transfer $ideal [dict get $first windows]} fitted]} {
        puts "codes: [dict get $first windows]"
        fail $fitted
    }
    set edge_inputs {}
    foreach code $edge_codes {
        set edge [::adcmeas::edge_input [dict get $fitted gain] [dict get $fitted offset] $code]
        foreach side {-1 1} {
            lappend edge_inputs [expr {($edge + $side*$edge_spacing)*$lsb}]
        }
    }
    set halves [lmap difference $edge_inputs {expr {0.5*$difference}}]
    return [dict create \
        EDGE_P [steps 0 $edge_starts $halves] \
        EDGE_N [steps 0 $edge_starts [lmap half $halves {expr {-$half}}]]]
}

set text [deck_text adc_convert [dict create \
    PERIOD      $period \
    CLOCK_HIGH  [expr {$period/2 - 1e-9}] \
    RELEASE     $release \
    RELEASE_END [expr {$release + 1e-9}] \
    LOGIC_HIGH  $logic_high \
    VDD         $vdd \
    INPUT_P     [steps $vcm_top [concat $starts $pause] [concat $levels_p $vcm_top]] \
    INPUT_N     [steps $vcm_top [concat $starts $pause] [concat $levels_n $vcm_top]] \
    CALIBRATED  [time_text $calibrated] \
    PAUSE       [time_text $pause] \
    END         [time_text $stop]]]
set convert_log [run_paused adc_convert $text "paused for the edge points" place_edges]
::modelparams::release

# comparator offset at this corner, no mismatch
set offset_mv [figure [finish_deck comp_offset] offset_mv]

# bit weights, since a multiplier that ngspice drops would halve a weight
# without an error
set log [finish_deck cdac_weights]
set failures {}
set weights {}
for {set bit 8} {$bit >= 0} {incr bit -1} {
    set weight [figure $log weight_b$bit]
    lappend weights $weight
    set ideal [expr {2**$bit}]
    if {abs($weight - $ideal) > max(0.02*$ideal, 0.1)} {
        lappend failures "weight of bit $bit is $weight units, not $ideal"
    }
}
set weight_h [figure $log weight_h]
if {abs($weight_h - 1.0) > 0.1} {
    lappend failures "weight of the terminating unit is $weight_h units, not 1"
}

set result [conversion_codes [::adcmeas::read_table [file join $folder convert.tab]] $windows]
set cal_code [dict get $result code]
set flag     [dict get $result flag]
set cycles   [dict get $result cycles]
if {[dict get $result done] > $calibrated} {
    fail "calibration ended after the conversions began ($cycles cycles)"
}
set all_codes [dict get $result windows]
set measured  [lrange $all_codes 0 [expr {[llength $fractions] - 1}]]
set edge_measured [lrange $all_codes [llength $fractions] end]

# ideal codes from the measured references
set vrefp_v [figure $convert_log vrefp_v]
set vrefn_v [figure $convert_log vrefn_v]
set vcm_v   [figure $convert_log vcm_v]
set lsb [expr {2*($vrefp_v - $vrefn_v)/1024.0}]
set ideal [lmap fraction $fractions {expr {0.5*$fraction*$full_scale/$lsb - 0.5}}]
if {[catch {::fit::transfer $ideal $measured} transfer]} {
    puts "codes: $measured"
    fail $transfer
}
set offset_lsb [dict get $transfer offset]
# The comparator deck gives the input at which the decision flips, which
# lowers every code by that input.
set expected_lsb [expr {-1e-3*$offset_mv/$lsb}]
# A constant code error, such as units still held after calibration, would
# hide in the line's offset, so the offset must match the comparator's own.
if {[catch {::fit::offset_check $offset_lsb $expected_lsb 2.0} message]} {
    lappend failures $message
}

# Each edge point must land on its side of the edge, and is held to the
# seven-point line like the other inputs.
set edge_ideal [lmap difference $edge_inputs {expr {$difference/$lsb - 0.5}}]
set error_lsb [dict get $transfer error_lsb]
set edge_report {}
# A point on the wrong side is a missing code beside the edge. Its residual
# already counts in error_lsb, so it fails the conversion rows by value and
# leaves the other figures of the run standing.
set edge_misses {}
foreach code $edge_codes {
    foreach side {below above} {
        set index [llength $edge_report]
        set got [expr {[lindex $edge_measured $index] + 512}]
        set x [lindex $edge_ideal $index]
        set residual [expr {$got - 512 - ([dict get $transfer gain]*$x + $offset_lsb)}]
        set error_lsb [expr {max($error_lsb, abs($residual))}]
        lappend edge_report [format "edge %d %s: input %.2f LSB, code %d, %.2f LSB from the line" \
            $code $side [expr {$x + 0.5}] $got $residual]
        if {![::adcmeas::beside_edge $code $got $side]} {
            lappend edge_misses "the point $side the code $code edge converts to $got"
        }
    }
}

# analog power delivered by the supply and both reference inputs
set power [expr {-($vdd*[figure $convert_log idd] \
    + $vrefp_in*[figure $convert_log irefp] + $vrefn_in*[figure $convert_log irefn])}]

#------------------------------------------------------------------------------
# 4. critical transition of four paths at every trim code
#------------------------------------------------------------------------------
# The chosen code runs once more, for the repeatability of its charge, and
# then is reached from code 15 and from code 0 by a step 3.5 clocks before
# sampling, as sar_ctrl changes the code before a normal calibration
# conversion. The three runs go to three processes.
if {[catch {
    set chosen [list \
        [::transition::run $cal_code $cal_code 10 0 $vcm_top $nominal] \
        [::transition::run 15 $cal_code 10 0 $vcm_top $nominal] \
        [::transition::run 0 $cal_code 10 0 $vcm_top $nominal]]
    set chosen_parts [::transition::launch $chosen $vcm_top $vdd adc_transition_chosen 3 start_transition]
    set runs [::transition::collect [concat $sweep_parts $chosen_parts] finish_deck]
    set repeat_run [llength $sweep_runs]
    set step_runs [list [expr {$repeat_run + 1}] [expr {$repeat_run + 2}]]
    set result [::transition::errors $runs]
} message]} {
    fail $message
}
array set errors [dict get $result errors]
array set sweep  [dict get $result sweep]
array set rails  [dict get $result rails]
array set steps  [dict get $result steps]
array set supplies [dict get $result supplies]
set paths $::transition::paths

set settle [::transition::worst_at [dict get $result errors] 3 $cal_code]
set first_settle [::transition::worst_at [dict get $result errors] 2 $cal_code]

# differential full-scale input of the array step at the chosen code
set step_chosen [expr {[::tcl::mathop::+ {*}[lmap path $paths {set steps($path,$cal_code)}]]/[llength $paths]}]
set full_scale_v [expr {1024*$step_chosen}]

# sar_ctrl places its internal input at +56 to +71.5 LSB for any comparator
# offset it can absorb, so its calibration always takes path 10. A code
# passes when the fourth decision's error stays below the placement margin
# on the side that an unsettled reference pulls the residue across.
set lowest [::transition::lowest_code [dict get $result errors] $margin]
if {[catch {::adcmeas::lowest_distance $lowest $cal_code $flag} distance]} {
    lappend failures $distance
} elseif {$distance > 1} {
    lappend failures "the sweep's lowest passing code $lowest lies $distance codes from the logic's (cal_code $cal_code, flag $flag)"
}
if {[catch {::adcmeas::false_pass $lowest $cal_code $flag} false_pass]} {
    fail $false_pass
}

# quiescent supply current of the reference network in the held runs of
# path 10, at the step above the lowest passing code
set currents {}
for {set code 0} {$code < 16} {incr code} {
    lappend currents $supplies(10,$code)
}
if {[catch {::adcmeas::step_ratio $currents $lowest} step_ratio]} {
    puts stderr "adc: note: no step ratio, $step_ratio"
    set step_ratio ""
}

# charges at the chosen code, and once more from the repeated run
set chosen_charges [dict get $sweep(10,$cal_code) charges]
set repeat_charges [dict get [lindex $runs $repeat_run] charges]
if {[catch {::adcmeas::repeat_spread $chosen_charges $repeat_charges} spread]} {
    lappend failures "charge of the repeated code $cal_code: $spread"
} elseif {$spread > $charge_tolerance} {
    lappend failures [format "charge of the repeated code %d differs by %.2f percent" \
        $cal_code [expr {100*$spread}]]
}
lassign $chosen_charges charge_p1 charge_n1 charge_p charge_n

# trim step before sampling
# The held run of the chosen code gives the settled difference, so each
# step's error differs from the steady one by its own third-decision read.
set steady_read [lindex [dict get $sweep(10,$cal_code) tops] 1]
set stepped {}
foreach index $step_runs {
    set read [lindex [dict get [lindex $runs $index] tops] 1]
    lappend stepped [expr {$errors(10,3,$cal_code) + ($read - $steady_read)/$steps(10,$cal_code)}]
}
set trim_step [::adcmeas::trim_step $errors(10,3,$cal_code) $stepped]

#------------------------------------------------------------------------------
# log
#------------------------------------------------------------------------------
puts "bit weights, b8 to b0 then the terminating unit: $weights $weight_h"
puts "codes: $measured"
puts "ideal: [lmap value $ideal {format %.2f $value}]"
foreach line $edge_report {
    puts $line
}
puts ""
puts "Signed settling error in LSB of the array step that each held run measures:"
puts "the top-plate difference at the strobe less the same difference after the"
puts "hold, times the sign of the input (+1 on paths 10 and 11, -1 on 01 and 00)."
puts "Positive means the rails have not yet recovered, negative that they have"
puts "overshot."
set header [format %4s code]
foreach path $paths {
    append header " "
    foreach decision {2 3 4 5} {
        append header [format " %6s" $path/d$decision]
    }
}
puts $header
for {set code 0} {$code < 16} {incr code} {
    set row [format %4d $code]
    foreach path $paths {
        append row " "
        foreach decision {2 3 4 5} {
            append row [format " %6.3f" $errors($path,$decision,$code)]
        }
    }
    puts $row
}
puts ""
puts "Array step at the top plates in mV a unit of the differential input, each"
puts "path's held run, against 2(Vrefp - Vrefn)/1024 of the same run, and the"
puts "supply current of the reference network in uA, held run of path 10."
puts [format "%4s  %7s %7s %7s %7s  %7s  %8s" code 10 01 11 00 nominal supply]
for {set code 0} {$code < 16} {incr code} {
    lassign $rails(10,$code) rail_p rail_n
    set row [format %4d $code]
    append row " "
    foreach path $paths {
        append row [format " %7.4f" [expr {1e3*$steps($path,$code)}]]
    }
    append row [format "  %7.4f  %8.3f" [expr {2e3*($rail_p - $rail_n)/1024}] [expr {1e6*$supplies(10,$code)}]]
    puts $row
}
puts ""
puts "Charge in pC at each code, path 10, drawn from vrefp and pushed into vrefn"
puts "by the first (MSB) and second switching, through the 0 V sources of each"
puts "rail and each MSB bottom plate."
puts [format "%4s  %9s %9s  %9s %9s" code 1st_vrefp 1st_vrefn 2nd_vrefp 2nd_vrefn]
for {set code 0} {$code < 16} {incr code} {
    puts [format "%4d  %9.4f %9.4f  %9.4f %9.4f" $code {*}[dict get $sweep(10,$code) charges]]
}
puts [format "repeat %2d %9.4f %9.4f  %9.4f %9.4f" $cal_code {*}$repeat_charges]
puts ""
foreach index $step_runs error $stepped {
    puts [format "trim step from %d to %d: third decision %.3f LSB, steady %.3f LSB" \
        [dict get [lindex $runs $index] from] $cal_code $error $errors(10,3,$cal_code)]
}
if {$trim_step > $trim_step_limit} {
    puts [format "note: a trim step moves the third decision by %.3f LSB, more than %.1f LSB" \
        $trim_step $trim_step_limit]
}
puts ""

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
puts [format "error_lsb = %.3f" $error_lsb]
puts [format "gain_error_pct = %.3f" [dict get $transfer gain_error_pct]]
puts [format "offset_lsb = %.3f" $offset_lsb]
puts [format "comparator_offset_lsb = %.3f" $expected_lsb]
puts [format "power_uw = %.3f" [expr {1e6*$power}]]
puts [format "cal_code = %d" $cal_code]
puts [format "cal_cycles = %d" $cycles]
puts [format "cal_flag = %d" $flag]
puts [format "settle_lsb = %.3f" $settle]
puts [format "first_settle_lsb = %.3f" $first_settle]
puts [format "lowest_code = %d" $lowest]
puts [format "false_pass = %d" $false_pass]
if {$step_ratio ne ""} {
    puts [format "step_ratio = %.3f" $step_ratio]
}
puts [format "full_scale_v = %.4f" $full_scale_v]
puts [format "trim_step_lsb = %.3f" $trim_step]
puts [format "vrefp_v = %.4f" $vrefp_v]
puts [format "vrefn_v = %.4f" $vrefn_v]
puts [format "vcm_v = %.4f" $vcm_v]
foreach code {0 15} {
    lassign $rails(10,$code) rail_p rail_n
    puts [format "vrefp_code${code}_v = %.4f" $rail_p]
    puts [format "vrefn_code${code}_v = %.4f" $rail_n]
}
puts [format "charge_vdda_nc = %.4f" [expr {-1e9*[figure $convert_log qdd]}]]
puts [format "charge_vrefp_in_nc = %.4f" [expr {-1e9*[figure $convert_log qrefp]}]]
puts [format "charge_vrefn_in_nc = %.4f" [expr {-1e9*[figure $convert_log qrefn]}]]
puts [format "charge_first_vrefp_pc = %.4f" $charge_p1]
puts [format "charge_first_vrefn_pc = %.4f" $charge_n1]
puts [format "charge_vrefp_pc = %.4f" $charge_p]
puts [format "charge_vrefn_pc = %.4f" $charge_n]

puts [format "edge_misses = %d" [llength $edge_misses]]
foreach message $edge_misses {
    puts stderr "adc: $message"
}
foreach message $failures {
    puts stderr "adc: $message"
}
if {[llength $failures] > 0} {
    exit 1
}
