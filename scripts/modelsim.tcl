#------------------------------------------------------------------------------
# modelsim.tcl   Build and run sar_ctrl with the real-number model
#------------------------------------------------------------------------------
package provide modelsim 1.0

namespace eval ::modelsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/sar_ctrl.sv rtl/tsar_model.sv benches/model_tb.sv}
    variable modes   {calibrate ramp tone}
    variable required {ramp {vstart vstop count} tone {amplitude frequency count}}
}

# Compile the harness into folder and return the executable.
proc ::modelsim::build {folder} {
    variable root
    variable sources
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "modelsim: missing $path"
        }
        lappend paths $path
    }
    file mkdir $folder
    set binary [file join [file normalize $folder] model_tb]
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
    file delete $output
    lappend arguments +out=$output

    # vvp reports some runtime errors without a failing status
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} log]} {
        error "modelsim: vvp failed:\n$log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error|fatal|warning|tsar_model:} $line]} {
            error "modelsim: vvp reported: $line"
        }
    }
    if {![file readable $output]} {
        error "modelsim: vvp wrote no $output"
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return [Parse $mode $text $count $output]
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
