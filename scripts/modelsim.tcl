#------------------------------------------------------------------------------
# modelsim.tcl   Build and run sar_ctrl with the real-number model
#------------------------------------------------------------------------------
package provide modelsim 1.0

namespace eval ::modelsim {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable sources   {rtl/sar_ctrl.sv rtl/tsar_model.sv}
    variable harnesses {
        model_tb        benches/model_tb.sv
        model_levels_tb benches/model_levels_tb.sv
    }
    variable modes     {calibrate ramp tone}
    variable required  {ramp {vstart vstop count} tone {amplitude frequency count}}
}

# Compile a harness into folder and return the executable.
proc ::modelsim::build {folder {harness model_tb}} {
    variable root
    variable sources
    variable harnesses
    if {![dict exists $harnesses $harness]} {
        error "modelsim: unknown harness '$harness'"
    }
    set paths {}
    foreach source [concat $sources [list [dict get $harnesses $harness]]] {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "modelsim: missing $path"
        }
        lappend paths $path
    }
    file mkdir $folder
    set binary [file join [file normalize $folder] $harness]
    if {[catch {exec iverilog -g2012 -o $binary {*}$paths 2>@1} log]} {
        error "modelsim: iverilog failed:\n$log"
    }
    if {![file exists $binary]} {
        error "modelsim: iverilog wrote no $binary"
    }
    return $binary
}

# Run one simulation. options is a dict of the mode's plusargs. Returns a
# dict {cycles flag trim} for calibrate and a list of codes otherwise.
proc ::modelsim::run {binary mode params seed {options {}}} {
    variable modes
    variable required
    if {$mode ni $modes} {
        error "modelsim: unknown mode '$mode'"
    }
    foreach path [list $binary $params] {
        if {![file readable $path]} {
            error "modelsim: missing $path"
        }
    }
    if {![string is integer -strict $seed]} {
        error "modelsim: seed '$seed' is not an integer"
    }
    set arguments [list +params=[file normalize $params] +seed=$seed +mode=$mode]
    set count 0
    if {[dict exists $required $mode]} {
        foreach name [dict get $required $mode] {
            if {![dict exists $options $name]} {
                error "modelsim: mode $mode needs option $name"
            }
        }
    }
    dict for {name value} $options {
        if {![string is double -strict $value]} {
            error "modelsim: option $name is not a number: '$value'"
        }
        lappend arguments +$name=$value
    }
    if {$mode ne "calibrate"} {
        set count [dict get $options count]
    }

    set output [file join [file dirname $binary] [format "%s_%s_%d.out" $mode $seed [pid]]]
    return [Parse $mode [Simulate $binary $arguments $output] $count $output]
}

# Runs vvp with arguments and an output file, and returns that file's text.
proc ::modelsim::Simulate {binary arguments output} {
    file delete $output
    lappend arguments +out=$output

    # vvp reports some runtime errors without a failing status
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} log]} {
        error "modelsim: vvp failed:\n$log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error|fatal|warning|tsar_model:|model_levels_tb:} $line]} {
            error "modelsim: vvp reported: $line"
        }
    }
    if {![file readable $output]} {
        error "modelsim: vvp wrote no $output"
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

# Transition levels of the model by bisection, with noise off after the
# calibration. reach is the largest input magnitude (V), resolution the
# widest bracket left (V) and limit the most conversions. Returns a dict of
# cycles flag trim conversions, brackets (a list of {low high} of levels 1
# to 1023) and hits (the conversions that gave each code, 0 to 1023).
proc ::modelsim::levels {binary params seed reach resolution limit} {
    foreach path [list $binary $params] {
        if {![file readable $path]} {
            error "modelsim: missing $path"
        }
    }
    if {![string is integer -strict $seed]} {
        error "modelsim: seed '$seed' is not an integer"
    }
    foreach name {reach resolution} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "modelsim: $name is '$value', not a positive number"
        }
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "modelsim: limit '$limit' is not a positive count"
    }
    set arguments [list +params=[file normalize $params] +seed=$seed \
        +reach=$reach +resolution=$resolution +limit=$limit]
    set output [file join [file dirname $binary] [format "levels_%s_%d.out" $seed [pid]]]
    return [ParseLevels [Simulate $binary $arguments $output] $output]
}

proc ::modelsim::ParseLevels {text output} {
    set top 1023
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(cycles|flag|trim|conversions) (\d+)$} $line -> name value]} {
            if {[dict exists $result $name]} {
                error "modelsim: $name twice in $output"
            }
            dict set result $name $value
        } elseif {[regexp {^level (\d+) (\S+) (\S+)$} $line -> index low high]} {
            if {[info exists low_of($index)] || $index < 1 || $index > $top} {
                error "modelsim: unexpected level $index in $output"
            }
            foreach value [list $low $high] {
                if {![string is double -strict $value]} {
                    error "modelsim: unparsed line in $output: '$line'"
                }
            }
            set low_of($index) $low
            set high_of($index) $high
        } elseif {[regexp {^hits (\d+) (\d+)$} $line -> code count]} {
            if {[info exists hits_of($code)] || $code > $top} {
                error "modelsim: unexpected hits of code $code in $output"
            }
            set hits_of($code) $count
        } else {
            error "modelsim: unparsed line in $output: '$line'"
        }
    }
    foreach name {cycles flag trim conversions} {
        if {![dict exists $result $name]} {
            error "modelsim: no $name in $output"
        }
    }
    set brackets {}
    for {set index 1} {$index <= $top} {incr index} {
        if {![info exists low_of($index)]} {
            error "modelsim: no level $index in $output"
        }
        lappend brackets [list $low_of($index) $high_of($index)]
    }
    set hits {}
    for {set code 0} {$code <= $top} {incr code} {
        if {![info exists hits_of($code)]} {
            error "modelsim: no hits of code $code in $output"
        }
        lappend hits $hits_of($code)
    }
    dict set result brackets $brackets
    dict set result hits $hits
    return $result
}

proc ::modelsim::Parse {mode text count output} {
    if {$mode eq "calibrate"} {
        set result [dict create]
        foreach line [split [string trim $text] \n] {
            if {![regexp {^(cycles|flag|trim) (\d+)$} $line -> name value]} {
                error "modelsim: unparsed line in $output: '$line'"
            }
            dict set result $name $value
        }
        foreach name {cycles flag trim} {
            if {![dict exists $result $name]} {
                error "modelsim: no $name in $output"
            }
        }
        return $result
    }

    set codes {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\d+$} $line] || $line > 1023} {
            error "modelsim: unparsed line in $output: '$line'"
        }
        lappend codes [scan $line %d]
    }
    if {[llength $codes] != $count} {
        error "modelsim: $output holds [llength $codes] codes, $count expected"
    }
    return $codes
}
