#------------------------------------------------------------------------------
# modelparams.tcl   Parameters of tsar_model from block benches
#------------------------------------------------------------------------------
package provide modelparams 1.0
source [file join [file dirname [info script]] adcmeas.tcl]
source [file join [file dirname [info script]] transition.tcl]

namespace eval ::modelparams {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable codes 16
    # runs of the rails deck below the top code, which has its own
    variable rail_runs 2

    # The step deck draws the charges of the first two switchings, each in
    # 1 ns with 0.1 ns edges and two clocks apart, the first at step_start.
    # The fit follows the rails up to fit_window after the first.
    variable step_start   10e-9
    variable step_width   1e-9
    variable step_spacing 250e-9
    variable step_stop    0.65e-6
    variable fit_window   590e-9
    variable fit_grid     1e-9
    variable fit_substeps 4
    # The comparator reads the rails 185 ns after the first and the second
    # switching (decisions 2 and 3) and 560 ns after the first (decision 4),
    # and the fit weighs the points within read_span of each read more.
    variable reads        {185e-9 435e-9 560e-9}
    variable read_span    25e-9
    variable read_weight  40.0
    # An overshoot beyond this fraction of the jump is taken as ringing.
    variable ring_fraction 0.05

    # sampling tone, -1 dBFS of the 1.6 V differential full scale
    variable tone_period    2e-6
    variable tone_track     375e-9
    variable tone_count     32
    variable tone_cycles    7
    variable tone_amplitude [expr {0.4*pow(10, -1/20.0)}]

    variable keys {
        temp_k vdd
        cap_p_8 cap_p_7 cap_p_6 cap_p_5 cap_p_4 cap_p_3 cap_p_2 cap_p_1 cap_p_0 cap_p_t
        cap_n_8 cap_n_7 cap_n_6 cap_n_5 cap_n_4 cap_n_3 cap_n_2 cap_n_1 cap_n_0 cap_n_t
        c_top_p c_top_n c_sample ron_msb comp_noise comp_offset_sigma
        dist_a2 dist_a3 cdec_p cdec_n
        cbot_p_8 cbot_p_7 cbot_p_6 cbot_p_5 cbot_p_4 cbot_p_3 cbot_p_2 cbot_p_1 cbot_p_0 cbot_p_t
        cbot_n_8 cbot_n_7 cbot_n_6 cbot_n_5 cbot_n_4 cbot_n_3 cbot_n_2 cbot_n_1 cbot_n_0 cbot_n_t
    }
    variable per_code {vrefp vrefn vcm rout_p rout_n lout_p lout_n islew_p islew_n}
}

#------------------------------------------------------------------------------
# model benches
#------------------------------------------------------------------------------
# Run folder and seed of a model bench, which stops on a missing folder or a
# garbled seed. A nominal run at a corner carries no seed, so its draws start
# from seed 1.
proc ::modelparams::bench_run {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "$name: SIGNOFF_DIR is not set"
        exit 2
    }
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        puts stderr "$name: SIGNOFF_SEED '$seed' is not a non-negative integer"
        exit 1
    }
    return [list $::env(SIGNOFF_DIR) $seed]
}

#------------------------------------------------------------------------------
# numbers and logs
#------------------------------------------------------------------------------
proc ::modelparams::Check {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "modelparams: $what is not a number: '$value'"
        }
    }
}

# value of exactly one 'name = number' line of a log
proc ::modelparams::figure {log name} {
    set lines [regexp -all -line -inline "^[string map {. \\.} $name]\\s*=.*$" $log]
    if {[llength $lines] != 1} {
        error "modelparams: [llength $lines] lines give $name"
    }
    if {![regexp "^\\S+\\s*=\\s*(\\S+)\\s*$" [lindex $lines 0] -> value]} {
        error "modelparams: unreadable line '[lindex $lines 0]'"
    }
    Check $name [list $value]
    return $value
}

proc ::modelparams::check_log {name text} {
    foreach pattern {{\merror\M} {timestep too small} {singular matrix} {meas.*failed}} {
        if {[regexp -line -nocase "^.*$pattern.*$" $text line]} {
            error "modelparams: $name: $line"
        }
    }
}

proc ::modelparams::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A deck of benches/ with this run's models and cells, fields filled.
proc ::modelparams::deck_text {name fields {extra {}}} {
    variable root
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "modelparams: $variable is not set"
        }
    }
    set map [list {$ROOT} $root]
    dict for {key value} $fields {
        lappend map "@$key@" $value
    }
    set lines [split [string map $map [read_text [file join $root benches $name.sp]]] \n]
    set text "[lindex $lines 0]\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.param vdd=$::env(SIGNOFF_VDD)\n[join [concat $extra [lrange $lines 1 end]] \n]"
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text field]} {
        error "modelparams: $name: field $field is not filled"
    }
    return $text
}

#------------------------------------------------------------------------------
# decks in the background
#------------------------------------------------------------------------------
namespace eval ::modelparams {
    # ngspice processes of one bench at a time, each on one thread
    variable slots     3
    # Pooled decks run below the priority of a deck that a bench drives
    # itself, the convert deck of adc, which is the longest single process
    # of a sign-off run and would otherwise finish alone at its end.
    variable simulator {nice -n 10 ngspice -b}
    variable busy      0
    variable peak      0
    variable queue     {}
    variable finished  0
    variable polling   0
    variable jobs
    array set jobs {}
}

# Writes a filled deck to folder as name.sp and starts it once a slot is
# free. ngspice runs in the folder, so the tables a deck writes land there,
# and its log is name.log.
proc ::modelparams::launch {folder name text} {
    Enqueue $folder $name $text {}
}

# A deck that two benches of one sign-off run both simulate, such as the
# transistor sweep that adc and model_settle read, runs once. Its entry in
# the folder store is named by a digest of its text and of every file it
# includes, so a deck that differs in any model, cell or field gets its own.
# The first bench to find a slot for the deck claims the entry and runs it;
# the other copies the log once it is there, and starts other decks in the
# meantime. A claim whose bench has ended without a log is taken over, and
# a failure in either bench fails the deck in both. Only a deck whose log is
# all that it gives may be shared.
proc ::modelparams::launch_shared {folder name text store} {
    file mkdir $store
    Enqueue $folder $name $text [file join $store [Digest $text]]
}

# The store of shared decks lies beside the folders of every bench and
# corner of one run, which the sign-off command empties before each run.
proc ::modelparams::store {folder} {
    return [file join [file dirname [file dirname [file normalize $folder]]] shared_decks]
}

proc ::modelparams::Enqueue {folder name text entry} {
    variable jobs
    variable queue
    set log [file join $folder $name.log]
    if {[info exists jobs($log)]} {
        error "modelparams: $name is already started in $folder"
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set jobs($log) queued
    lappend queue [list $folder $name $entry]
    Dispatch
}

# digest of a deck's text with each included file's path replaced by the
# digest of its contents less its comment lines
proc ::modelparams::Digest {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            if {![file readable $path]} {
                error "modelparams: the deck includes $path, which cannot be read"
            }
            # Comment lines, such as the line that names the bench in the
            # cells that sign-off writes for it, change no simulation.
            set kept [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^\s*\*}]
            set line ".include [lindex [exec sha256sum << [join $kept \n]] 0]"
        }
        lappend lines $line
    }
    return [lindex [exec sha256sum << [join $lines \n]] 0]
}

# A slot for a process that the bench drives itself, such as a deck paused
# half-way, given back with release.
proc ::modelparams::hold {} {
    variable busy
    variable slots
    variable peak
    while {$busy >= $slots} {
        vwait ::modelparams::finished
    }
    incr busy
    set peak [expr {max($peak, $busy)}]
}

proc ::modelparams::release {} {
    variable busy
    incr busy -1
    Dispatch
}

proc ::modelparams::Dispatch {} {
    variable jobs
    variable queue
    variable busy
    variable slots
    variable finished
    variable polling
    set waiting {}
    set waits 0
    while {[llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job folder name entry
        set log [file join $folder $name.log]
        if {$entry ne ""} {
            set state [Entry $entry]
            if {$state eq "done"} {
                file copy -force [file join $entry log] $log
                set jobs($log) done
                incr finished
                continue
            }
            if {$state eq "failed"} {
                set jobs($log) [list failed "the other bench's run of the shared deck $name failed: [read_text [file join $entry failed]]"]
                incr finished
                continue
            }
            if {$state eq "claimed" || $busy >= $slots} {
                incr waits [expr {$state eq "claimed"}]
                lappend waiting $job
                continue
            }
            if {![Claim $entry]} {
                incr waits
                lappend waiting $job
                continue
            }
        } elseif {$busy >= $slots} {
            lappend waiting $job
            continue
        }
        Start $folder $name $entry
    }
    set queue $waiting
    # A deck that another bench runs is looked for again every few seconds.
    if {$waits > 0 && !$polling} {
        set polling 1
        after 2000 ::modelparams::Poll
    }
}

proc ::modelparams::Poll {} {
    variable polling
    set polling 0
    Dispatch
}

# state of a shared entry: done, failed, claimed by a running bench, or free
proc ::modelparams::Entry {entry} {
    if {[file exists [file join $entry log]]} {
        return done
    }
    if {[file exists [file join $entry failed]]} {
        return failed
    }
    set claim [file join $entry claim]
    if {![file exists $claim]} {
        return free
    }
    if {[catch {read_text $claim} owner] || ![string is integer -strict [string trim $owner]]} {
        # a claim being written
        return claimed
    }
    set owner [string trim $owner]
    if {$owner == [pid] || [file isdirectory /proc/$owner]} {
        return claimed
    }
    file delete -force $claim
    return free
}

# claims a free entry for this bench, 1 when it is this bench's to run
proc ::modelparams::Claim {entry} {
    file mkdir $entry
    if {[catch {open [file join $entry claim] {WRONLY CREAT EXCL}} channel]} {
        return 0
    }
    puts $channel [pid]
    close $channel
    return 1
}

proc ::modelparams::Start {folder name entry} {
    variable jobs
    variable busy
    variable peak
    variable simulator
    variable finished
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {open [list | {*}$simulator $name.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        set jobs($log) [list failed "ngspice did not run on $name: $channel"]
        Share $entry $log $jobs($log)
        incr finished
        return
    }
    set output [open $log w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $output -translation binary
    set jobs($log) running
    incr busy
    set peak [expr {max($peak, $busy)}]
    fileevent $channel readable [list ::modelparams::Drain $channel $output $log $name $entry]
}

# leaves the outcome of a claimed deck in its entry: the log when ngspice
# ended well and printed something, else the reason it failed
proc ::modelparams::Share {entry log state} {
    if {$entry eq ""} {
        return
    }
    if {$state eq "done" && [file size $log] > 0} {
        file copy -force $log [file join $entry log.part]
        file rename -force [file join $entry log.part] [file join $entry log]
    } else {
        set channel [open [file join $entry failed] w]
        puts $channel [expr {$state eq "done" ? "ngspice printed nothing" : [lindex $state 1]}]
        close $channel
    }
}

# Copies a running deck's output to its log. ngspice stops while its pipe is
# full, so the pipe is read whenever the bench waits.
proc ::modelparams::Drain {channel output log name entry} {
    variable jobs
    variable busy
    variable finished
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    close $output
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set jobs($log) [list failed "ngspice failed on $name, see $log"]
        } else {
            set jobs($log) [list failed "ngspice did not run on $name: $message"]
        }
    } else {
        set jobs($log) done
    }
    Share $entry $log $jobs($log)
    incr busy -1
    incr finished
    Dispatch
}

# Waits for a deck started with launch and returns its log.
proc ::modelparams::collect {folder name} {
    variable jobs
    set log [file join $folder $name.log]
    if {![info exists jobs($log)]} {
        error "modelparams: $name was not started in $folder"
    }
    while {$jobs($log) in {queued running}} {
        vwait ::modelparams::finished
    }
    set state $jobs($log)
    unset jobs($log)
    if {[lindex $state 0] eq "failed"} {
        error "modelparams: [lindex $state 1]"
    }
    set text [read_text $log]
    if {[string trim $text] eq ""} {
        error "modelparams: ngspice printed nothing on $name, see $log"
    }
    if {[catch {check_log $name $text} message]} {
        error "$message (see $log)"
    }
    return $text
}

# held values of the lines 'sample INDEX VALUE', in order
proc ::modelparams::samples {log count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set lines [regexp -all -line -inline "^sample $index\\s.*$" $log]
        if {[llength $lines] != 1} {
            error "modelparams: [llength $lines] lines give sample $index"
        }
        set words [regexp -all -inline {\S+} [lindex $lines 0]]
        if {[llength $words] != 3} {
            error "modelparams: unreadable line '[lindex $lines 0]'"
        }
        Check "sample $index" [lrange $words 2 2]
        lappend result [lindex $words 2]
    }
    if {[regexp -all -line {^sample } $log] != $count} {
        error "modelparams: the log holds more than $count samples"
    }
    return $result
}

#------------------------------------------------------------------------------
# statistics and fits
#------------------------------------------------------------------------------
proc ::modelparams::sigma {values} {
    if {[llength $values] < 3} {
        error "modelparams: [llength $values] values are too few for a sigma"
    }
    Check "offset" $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum/[llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    return [expr {sqrt($squares/([llength $values] - 1))}]
}

proc ::modelparams::largest {values} {
    if {[llength $values] == 0} {
        error "modelparams: no values to take the largest of"
    }
    Check "value" $values
    set result [lindex $values 0]
    foreach value $values {
        set result [expr {max($result, $value)}]
    }
    return $result
}

# Least squares of ys on the columns of rows, by the normal equations.
proc ::modelparams::least_squares {rows ys} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $ys] || [llength $rows] < $size} {
        error "modelparams: [llength $rows] rows and [llength $ys] values for $size unknowns"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows y $ys {
        Check "fit input" [concat $row [list $y]]
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri*[lindex $row $j]}]
            }
            set a($i,$size) [expr {$a($i,$size) + $ri*$y}]
        }
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "modelparams: the fit is singular"
        }
        for {set j 0} {$j <= $size} {incr j} {
            lassign [list $a($k,$j) $a($pivot,$j)] a($pivot,$j) a($k,$j)
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$a($i,$k)/$a($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor*$a($k,$j)}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $a($i,$j)*[lindex $result $j]}]
        }
        lset result $i [expr {$sum/$a($i,$i)}]
    }
    return $result
}

# Sampling distortion from held values at known phases of the input. The
# cosine column takes up the sampling delay, so the polynomial sees only the
# input at the instant. Returns dist_a2 dist_a3 relative to the linear gain.
proc ::modelparams::distortion {inputs quadratures held} {
    if {[llength $inputs] != [llength $held] || [llength $quadratures] != [llength $held]} {
        error "modelparams: [llength $inputs] inputs for [llength $held] held values"
    }
    set rows {}
    foreach v $inputs q $quadratures {
        lappend rows [list 1.0 $v [expr {$v*$v}] [expr {$v*$v*$v}] $q]
    }
    lassign [least_squares $rows $held] c0 c1 c2 c3
    if {$c1 <= 0} {
        error "modelparams: the sampled tone has a gain of $c1"
    }
    return [list [expr {$c2/$c1}] [expr {$c3/$c1}]]
}

# Rail error at each multiple of grid after the first of a train of charge
# packets, each a list of its time from the first and its charge, lands on
# cdec. This is the rail model of tsar_model: the buffer's current through
# rout and lout replaces the charge and never exceeds islew, and with lout
# zero the current is min(e/rout, islew). The inductor's current is stepped
# implicitly, so a small lout stays stable.
proc ::modelparams::response {packets cdec rout lout islew grid count {substeps 4}} {
    set error [expr {double([lindex $packets 0 1])/$cdec}]
    set waiting [lrange $packets 1 end]
    set current 0.0
    set dt [expr {double($grid)/$substeps}]
    set decay [expr {exp(-$dt/($rout*$cdec))}]
    set result {}
    for {set point 0} {$point < $count} {incr point} {
        for {set step 0} {$step < $substeps} {incr step} {
            set now [expr {($point*$substeps + $step)*$dt}]
            while {[llength $waiting] > 0 && [lindex $waiting 0 0] <= $now + 0.5*$dt} {
                set error [expr {$error + [lindex $waiting 0 1]/$cdec}]
                set waiting [lrange $waiting 1 end]
            }
            if {$lout > 0} {
                set current [expr {($current + $dt*$error/$lout)/(1.0 + $dt*$rout/$lout)}]
                if {$current > $islew} {
                    set current $islew
                }
                set error [expr {$error - $dt*$current/$cdec}]
            } elseif {$error > $islew*$rout} {
                set error [expr {max($error - $islew*$dt/$cdec, $islew*$rout)}]
            } else {
                set error [expr {$error*$decay}]
            }
        }
        lappend result $error
    }
    return $result
}

# Weight of the point at time after the first switching in the rms misfit.
# An even weight fits the early droop and the slew and misses the rails at
# the comparator's reads.
proc ::modelparams::Weight {time} {
    variable reads
    variable read_span
    variable read_weight
    foreach read $reads {
        if {abs($time - $read) <= $read_span} {
            return $read_weight
        }
    }
    return 1.0
}

proc ::modelparams::Misfit {measured packets cdec rout lout islew grid substeps} {
    set model [response $packets $cdec $rout $lout $islew $grid [llength $measured] $substeps]
    set sum 0.0
    set total 0.0
    set index 0
    foreach a $model b $measured {
        set weight [Weight [expr {($index + 1)*$grid}]]
        set sum [expr {$sum + $weight*($a - $b)**2}]
        set total [expr {$total + $weight}]
        incr index
    }
    return [expr {sqrt($sum/$total)}]
}

# Fits rout, lout and islew of one rail to its error after a train of
# charge packets. measured: error (droop positive) at 1, 2, ... grid after
# the first lands. The first guesses come from the response to the first.
# Returns a dict of rout lout islew misfit (rms, V) and rings.
proc ::modelparams::fit_rail {measured packets cdec grid} {
    variable ring_fraction
    variable fit_substeps
    if {[llength $measured] < 20} {
        error "modelparams: [llength $measured] points are too few for a rail fit"
    }
    Check "rail error" $measured
    if {[llength $packets] == 0} {
        error "modelparams: no charge packets"
    }
    foreach packet $packets {
        if {[llength $packet] != 2} {
            error "modelparams: a charge packet is '$packet', not a time and a charge"
        }
        Check "charge packet" $packet
    }
    set q [lindex $packets 0 1]
    Check "capacitance" [list $cdec]
    if {$q <= 0 || $cdec <= 0} {
        error "modelparams: charge $q and capacitance $cdec must be positive"
    }
    set first [llength $measured]
    if {[llength $packets] > 1} {
        set first [expr {min($first, int([lindex $packets 1 0]/$grid))}]
    }
    set jump [expr {$q/$cdec}]
    set peak [largest [lrange $measured 0 [expr {$first - 1}]]]
    if {$peak < 0.5*$jump} {
        error "modelparams: the rail drooped by $peak V, not the $jump V of the charge"
    }

    # largest recovery current over the first points
    set islew 0.0
    set early [expr {min($first - 2, 60)}]
    for {set index 0} {$index < $early} {incr index} {
        set slope [expr {([lindex $measured $index] - [lindex $measured [expr {$index + 2}]])/(2*$grid)}]
        set islew [expr {max($islew, $cdec*$slope)}]
    }
    if {$islew <= 0} {
        error "modelparams: the rail does not recover after the step"
    }

    # The linear part starts where the current falls below the slew current.
    set start 0
    for {set index 0} {$index < [llength $measured] - 2} {incr index} {
        set slope [expr {([lindex $measured $index] - [lindex $measured [expr {$index + 2}]])/(2*$grid)}]
        if {$index > 2 && $cdec*$slope < 0.8*$islew} {
            set start $index
            break
        }
    }
    set knee [expr {max([lindex $measured $start], 0.01*$jump)}]

    # ringing, and the tail's first guess
    set lowest 0.0
    set lowest_at 0
    set index 0
    foreach value [lrange $measured 0 [expr {$first - 1}]] {
        if {$value < $lowest} {
            set lowest $value
            set lowest_at $index
        }
        incr index
    }
    set rings [expr {-$lowest > $ring_fraction*$jump}]
    if {$rings} {
        set time [expr {max($lowest_at - $start, 1)*$grid}]
        set omega [expr {acos(-1)/$time}]
        set alpha [expr {max(log($knee/(-$lowest)), 0.1)*$omega/acos(-1)}]
        set lout [expr {1.0/($cdec*($omega*$omega + $alpha*$alpha))}]
        set rout [expr {2*$alpha*$lout}]
    } else {
        set lout 0.0
        set rout [expr {0.5*$first*$grid/$cdec}]
        for {set index $start} {$index < $first} {incr index} {
            set value [lindex $measured $index]
            if {$value < 0.5*$knee && $value > 0} {
                set rout [expr {($index - $start)*$grid/log($knee/$value)/$cdec}]
                break
            }
        }
    }

    # coarse grid about the first guess
    set best [Misfit $measured $packets $cdec $rout $lout $islew $grid $fit_substeps]
    set guess [list $rout $lout]
    set factors {0.037 0.111 0.333 1 3 9 27}
    foreach factor_r $factors {
        foreach factor_l [expr {$rings ? $factors : {1}}] {
            set trial_r [expr {[lindex $guess 0]*$factor_r}]
            set trial_l [expr {[lindex $guess 1]*$factor_l}]
            set misfit [Misfit $measured $packets $cdec $trial_r $trial_l $islew $grid $fit_substeps]
            if {$misfit < $best} {
                set best $misfit
                set rout $trial_r
                set lout $trial_l
            }
        }
    }

    # coordinate search in decades, bounded by count
    set names [expr {$rings ? {rout lout islew} : {rout islew}}]
    foreach size {0.3 0.15 0.08 0.04 0.02 0.01 0.005} {
        for {set pass 0} {$pass < 8} {incr pass} {
            set moved 0
            foreach name $names {
                foreach direction {1 -1} {
                    set trial [expr {[set $name]*pow(10, $direction*$size)}]
                    set values [dict create rout $rout lout $lout islew $islew]
                    dict set values $name $trial
                    set misfit [Misfit $measured $packets $cdec [dict get $values rout] \
                        [dict get $values lout] [dict get $values islew] $grid $fit_substeps]
                    if {$misfit < $best} {
                        set best $misfit
                        set $name $trial
                        set moved 1
                        break
                    }
                }
            }
            if {!$moved} {
                break
            }
        }
    }
    return [dict create rout $rout lout $lout islew $islew misfit $best rings $rings]
}

# Error of each rail at the fit grid after the step, from a rails table.
# vrefp droops down and vrefn up, both positive here.
proc ::modelparams::step_errors {table} {
    variable step_start
    variable step_width
    variable fit_window
    variable fit_grid
    set landed [expr {$step_start + 0.5*$step_width + 0.05e-9}]
    set before [expr {$step_start - 1e-9}]
    set settled_p [::adcmeas::value_at $table v(vrefp) $before]
    set settled_n [::adcmeas::value_at $table v(vrefn) $before]
    set errors_p {}
    set errors_n {}
    set count [expr {int(round($fit_window/$fit_grid))}]
    for {set point 1} {$point <= $count} {incr point} {
        set time [expr {$landed + $point*$fit_grid}]
        lappend errors_p [expr {$settled_p - [::adcmeas::value_at $table v(vrefp) $time]}]
        lappend errors_n [expr {[::adcmeas::value_at $table v(vrefn) $time] - $settled_n}]
    }
    return [list $errors_p $errors_n]
}

# Charge each rail gives at the first two switchings of the critical
# transition, from one side's capacitors. The MSB bottom plate moves by half
# the span while its top plate follows by the side's divider. At the second
# switching the next bit does the same, and the MSB capacitor, already on
# the other rail, is recharged by the top plate's step.
proc ::modelparams::transition_charges {cap_msb cbot_msb cap_next cbot_next cap_side vrefp vrefn} {
    Check "capacitance or rail" [list $cap_msb $cbot_msb $cap_next $cbot_next $cap_side $vrefp $vrefn]
    if {$cap_msb <= 0 || $cap_next <= 0 || $cap_side <= $cap_msb + $cap_next || $vrefp <= $vrefn} {
        error "modelparams: no transition charge from $cap_msb and $cap_next F of $cap_side F between $vrefn and $vrefp V"
    }
    set half [expr {0.5*($vrefp - $vrefn)}]
    set first [expr {$cap_msb*$half*(1.0 - $cap_msb/$cap_side) + $cbot_msb*$half}]
    set second [expr {$cap_next*$half*(1.0 - $cap_next/$cap_side)
        + $cap_msb*$half*$cap_next/$cap_side + $cbot_next*$half}]
    return [list $first $second]
}

#------------------------------------------------------------------------------
# parameter file
#------------------------------------------------------------------------------
proc ::modelparams::all_keys {} {
    variable keys
    variable per_code
    variable codes
    set result $keys
    foreach name $per_code {
        for {set code 0} {$code < $codes} {incr code} {
            lappend result ${name}_$code
        }
    }
    return $result
}

proc ::modelparams::write_params {path params notes} {
    set rule "#[string repeat - 78]"
    set lines [list $rule "# model.params   Parameters of tsar_model at one corner and sample" $rule \
        "# Generated by scripts/modelparams.tcl from the block benches of this run."]
    foreach note $notes {
        lappend lines "# $note"
    }
    foreach key [all_keys] {
        if {![dict exists $params $key]} {
            error "modelparams: no value of $key"
        }
        set value [dict get $params $key]
        Check $key [list $value]
        lappend lines [format "%-20s %.6e" $key $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# name-value pairs of a parameter file
proc ::modelparams::read_params {path} {
    set params [dict create]
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "modelparams: line $row of $path reads '$line'"
        }
        Check [lindex $words 0] [lrange $words 1 1]
        dict set params {*}$words
    }
    foreach key [all_keys] {
        if {![dict exists $params $key]} {
            error "modelparams: $path has no $key"
        }
    }
    return $params
}

#------------------------------------------------------------------------------
# measurement
#------------------------------------------------------------------------------
# Splits codes 0 to count-1 into parts contiguous runs of the rails deck, the
# larger parts first.
proc ::modelparams::rail_parts {count parts} {
    if {![string is integer -strict $count] || ![string is integer -strict $parts]
            || $parts < 1 || $count < $parts} {
        error "modelparams: cannot split $count codes into $parts parts"
    }
    set codes {}
    for {set code 0} {$code < $count} {incr code} {
        lappend codes $code
    }
    return [::transition::parts $codes $parts]
}

proc ::modelparams::measure {folder} {
    variable codes
    variable rail_runs
    variable step_start
    variable step_width
    variable step_spacing
    variable step_stop
    variable fit_grid
    variable tone_period
    variable tone_track
    variable tone_count
    variable tone_cycles
    variable tone_amplitude
    foreach variable {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($variable)] || ![string is double -strict $::env($variable)]} {
            error "modelparams: $variable is not set to a number"
        }
    }
    file mkdir $folder
    set vdd $::env(SIGNOFF_VDD)
    set params [dict create temp_k [expr {$::env(SIGNOFF_TEMP) + 273.15}] vdd $vdd]
    set notes {}

    # array at nominal rails, comparator noise beside it
    # In a mismatch sample the latch can leave its balanced bias at the
    # .noise operating point, so the noise is estimated without mismatch, as
    # row comp_noise is.
    launch $folder param_array [deck_text param_array [dict create VCM 0.8]]
    launch $folder comp_noise [deck_text comp_noise {} {{.param MC_MM_SWITCH=0}}]
    set log [collect $folder param_array]
    # A bottom plate's own parasitic loads its rail but not the top plate.
    foreach side {p n} {
        foreach bit {8 7 6 5 4 3 2 1 0 t} {
            set cap [figure $log cap_${side}_$bit]
            set whole [figure $log whole_$side[string map {t h} $bit]]
            dict set params cap_${side}_$bit $cap
            dict set params cbot_${side}_$bit [expr {$whole - $cap}]
            if {$whole - $cap < 0} {
                error "modelparams: bottom plate $side$bit has [expr {$whole - $cap}] F of parasitic"
            }
        }
        dict set params c_top_$side [figure $log c_top_$side]
    }
    dict set params c_sample [figure $log c_sample]
    # A bit without units reads a few zeptofarads either side of zero, and is
    # taken as empty. Any bit reading less is a failed measurement.
    foreach key [dict keys $params cap_*] {
        set value [dict get $params $key]
        if {$value < -1e-18} {
            error "modelparams: $key is $value F"
        }
        dict set params $key [expr {max($value, 0.0)}]
    }
    set side_p [expr {[dict get $params c_top_p] + [dict get $params c_sample]}]
    set side_n [expr {[dict get $params c_top_n] + [dict get $params c_sample]}]
    foreach bit {8 7 6 5 4 3 2 1 0 t} {
        set side_p [expr {$side_p + [dict get $params cap_p_$bit]}]
        set side_n [expr {$side_n + [dict get $params cap_n_$bit]}]
    }

    # rails, switch, decoupling and step response at each code
    set charges [transition_charges [dict get $params cap_p_8] [dict get $params cbot_p_8] \
        [dict get $params cap_p_7] [dict get $params cbot_p_7] $side_p 1.2 0.4]
    set packets [list [list 0.0 [lindex $charges 0]] [list $step_spacing [lindex $charges 1]]]
    set fields [dict create VDD $vdd CBOT [format %.6e [dict get $params cap_p_8]] CDEC_FREQ 1e9 \
        STEP 0.5e-9 STOP [format %.6e $step_stop]]
    foreach packet $packets suffix {1 2} {
        lassign $packet offset charge
        set start [expr {$step_start + $offset}]
        dict set fields START$suffix [format %.6e $start]
        dict set fields RISE$suffix  [format %.6e [expr {$start + 0.1e-9}]]
        dict set fields FALL$suffix  [format %.6e [expr {$start + $step_width}]]
        dict set fields END$suffix   [format %.6e [expr {$start + $step_width + 0.1e-9}]]
        dict set fields LEVEL$suffix [format %.6e [expr {$charge/$step_width}]]
    }
    # The top code runs alone and first, because its vcm sets the input of
    # the offset deck, the longest of the step.
    set top [expr {$codes - 1}]
    set parts [concat [list $top] [rail_parts $top $rail_runs]]
    set index 0
    foreach part $parts {
        incr index
        dict set fields CODES $part
        dict set fields ADMITTANCE [expr {$index == 2}]
        launch $folder param_rails_$index [deck_text param_rails $fields]
    }
    set logs(1) [collect $folder param_rails_1]
    set vcm [figure $logs(1) vcm_$top]
    launch $folder param_offset [deck_text param_offset [dict create VCM $vcm]]
    set frequency [expr {$tone_cycles/($tone_count*$tone_period)}]
    set read [expr {$tone_track + 0.25*($tone_period - $tone_track)}]
    launch $folder param_sample [deck_text param_sample [dict create \
        VCM       $vcm \
        AMPLITUDE [format %.6e $tone_amplitude] \
        FREQUENCY [format %.6e $frequency] \
        TRACK     [format %.6e $tone_track] \
        PERIOD    [format %.6e $tone_period] \
        LOAD_P    [format %.6e [expr {$side_p - [dict get $params c_sample]}]] \
        LOAD_N    [format %.6e [expr {$side_n - [dict get $params c_sample]}]] \
        STEP      1e-9 \
        STOP      [format %.6e [expr {$tone_count*$tone_period + $read}]] \
        COUNT     $tone_count \
        READ      [format %.6e $read]]]
    set index 0
    foreach part $parts {
        incr index
        if {$index > 1} {
            set logs($index) [collect $folder param_rails_$index]
        }
        foreach code $part {
            set rail_log($code) $logs($index)
        }
    }

    set ron_p [figure $logs(2) ron_p]
    set ron_n [figure $logs(2) ron_n]
    dict set params ron_msb [largest [list $ron_p $ron_n]]
    foreach rail {p n} {
        set value [figure $logs(2) cdec_$rail]
        if {$value <= 0} {
            error "modelparams: cdec_$rail is $value F"
        }
        dict set params cdec_$rail $value
    }
    lappend notes [format "charges of the step deck %.4e and %.4e C" {*}$charges]
    lappend notes "rms misfit of the rail fits in uV, code: p n"
    for {set code 0} {$code < $codes} {incr code} {
        set log $rail_log($code)
        foreach name {vrefp vrefn vcm} {
            dict set params ${name}_$code [figure $log ${name}_$code]
        }
        figure $log table_$code
        set table [::adcmeas::read_table [file join $folder rails_$code]]
        set misfits {}
        foreach rail {p n} errors [step_errors $table] {
            set fit [fit_rail $errors $packets [dict get $params cdec_$rail] $fit_grid]
            foreach name {rout lout islew} {
                dict set params ${name}_${rail}_$code [dict get $fit $name]
            }
            lappend misfits [format %.1f [expr {1e6*[dict get $fit misfit]}]]
        }
        lappend notes "  code $code: $misfits"
    }

    # comparator noise, estimated from .noise
    set log [collect $folder comp_noise]
    dict set params comp_noise [expr {1e-3*[figure $log noise_mv]}]

    # comparator offset of eight mismatch draws
    set log [collect $folder param_offset]
    set offsets {}
    for {set index 1} {$index <= 8} {incr index} {
        lappend offsets [figure $log offset_$index]
    }
    dict set params comp_offset_sigma [sigma $offsets]
    lappend notes "comparator offsets of the eight draws, V: $offsets"

    # sampling distortion from a coherent tone
    set held [samples [collect $folder param_sample] $tone_count]
    set inputs {}
    set quadratures {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < $tone_count} {incr index} {
        set phase [expr {2*$pi*$frequency*($tone_track + 0.5e-9 + $index*$tone_period)}]
        lappend inputs [expr {2*$tone_amplitude*sin($phase)}]
        lappend quadratures [expr {2*$tone_amplitude*cos($phase)}]
    }
    lassign [distortion $inputs $quadratures $held] a2 a3
    dict set params dist_a2 $a2
    dict set params dist_a3 $a3

    return [write_params [file join $folder model.params] $params $notes]
}
